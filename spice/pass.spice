* pass: the PMOS common-source pass device of azocorereg.
* Ports: VIN (source and n-well), PG (gate, driven by ea), VOUT (drain).
*
* Sized for dropout (specification row 3: at most 250 mV at 10 mA, ss_cold): at ss_cold,
* VSD = 0.2 V, one W = 50 um, L = 0.5 um finger carries 0.29 mA at VSG = 1.5 V and 0.59 mA at
* VSG = 1.8 V (VIN - 0.5 V at VIN = 2.3 V), benches/blocks/pass_iv.sp at ss_cold. Sixty fingers
* (W = 3 mm) carry 17 mA at VSG = 1.5 V: 1.7x margin on 10 mA, so dropout is set here and not by
* the amplifier's swing (dropout 70.8 mV at 10 mA, ss_cold, in the regulator's dropout bench).
* L = 0.5 um, the kit's least for g5v0d10v5, keeps the gate capacitance (3.6 pF at 5 mA,
* benches/blocks/ea_ac.sp) least for that current.
* gmid ss_cold pfet L=0.5: gm/ID=8 -> ID/W=3.89 uA/um at |VDS| = 1 V; at 10 mA the 3 mm device
* runs at 3.3 uA/um, in strong inversion, where the VSG margin above sets its width.
* The fingers share one gate and one mismatch draw (m = 60): nothing here is matched. The kit's
* `mult` only scales mismatch and does not multiply current; `m` does.
* Junctions: 0.29 um source/drain extension each side of a finger (as = ad = 0.29 * W).
.subckt pass VIN PG VOUT
xmp VOUT PG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 m=60 ad=14.5 as=14.5 pd=100.58 ps=100.58
* estimated wire load until drawn: the gate strap over the VIN strap along 3 mm of fingers
cwpg PG VIN 50f
.ends pass
