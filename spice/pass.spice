.subckt pass VIN PG VOUT
* dropout: 60 fingers of 50 x 0.5 um, 1.7x on 10 mA at ss_cold
* strong inversion at 10 mA (gmid ss_cold pfet L=0.5: gm/ID=8 -> ID/W=3.89 uA/um)
* m=60, not mult, because the kit's mult scales only the mismatch
xmp VOUT PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 m=60 ad=14.5 as=14.5 pd=100.58 ps=100.58

* gate strap over the VIN strap, until drawn
cwpg PG VIN 50f
.ends pass
