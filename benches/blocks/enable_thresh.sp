enable ready threshold: bias stand-in ramped slowly up and down, EN high
.include spice/enable.spice
vin vin 0 pwl(0 0 10u {vdd})
vmi vin vinb 0
vpg pgb pg 0
ren vin en 1k
vref vref 0 1.2
xen vinb 0 en vref vinb nb enb run pgb enable
* stand-in bias
xu nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* a slow ramp, not a DC sweep, which jumps between the hysteresis states
ib 0 nbs pwl(0 0 100u 0 30.1m 3u 60.1m 0)
vib nbs nb 0
xnbo nb enb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail vt nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
vt vt 0 0.3
cenb enb 0 30f
cpg pg vin 3p
isk 0 sk 5u
xsk sk sk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsko pg sk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
tran 5u 60.1m
let hgd = v(run) - v(vin)/2
let iblk = i(vmi) - i(vpg)
meas tran iu_up find i(vib) when hgd=0 rise=1 from=100u
meas tran nb_up find v(nb) when hgd=0 rise=1 from=100u
meas tran iu_dn find i(vib) when hgd=0 fall=1 from=100u
meas tran nb_dn find v(nb) when hgd=0 fall=1 from=100u
* supply current while ready
meas tran iq_rdy16 find iblk at=16.1m
meas tran iq_rdy20 find iblk at=20.1m
meas tran iq_rdy26 find iblk at=26.1m
meas tran iq_off avg iblk from=50u to=100u
print iu_up nb_up iu_dn nb_dn iq_rdy16 iq_rdy20 iq_rdy26 iq_off
.endc
.end
