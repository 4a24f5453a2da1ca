enable vin-good thresholds: VIN ramped slowly up and down, EN tied to VIN, the bias block on NB
.include spice/enable.spice
.include spice/bias.spice
vin vin 0 pwl(0 0 2m 2.6 4m 2.6 6m 1.2)
vmi vin vinb 0
ren vin en 1k
vref ref_src 0 1.2
rref ref_src vref 10k
xen vinb 0 en vref vinb nb enb run pg enable
xbias vin 0 enb nb bias
xtail vt nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
vt vt 0 0.3
* PG load
cpg pg vin 3p
isk 0 sk 5u
xsk sk sk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsko pg sk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
save vin xen.coa xen.cob xen.rdy run xen.vbad i(vmi)
tran 1u 6m 0 1u
let cod = v(xen.coa) - v(vin)/2
let cbd = v(xen.cob) - v(vin)/2
let rdd = v(xen.rdy) - v(vin)/2
let hgd = v(run) - v(vin)/2
meas tran vin_a_up find v(vin) when cod=0 rise=1
meas tran vin_b_dn find v(vin) when cbd=0 fall=last
meas tran vin_rdy_up find v(vin) when rdd=0 rise=1
meas tran vin_hold_off find v(vin) when hgd=0 rise=1
meas tran vin_hold_on find v(vin) when hgd=0 fall=last
meas tran i_enable avg i(vmi) from=3.5m to=4m
.endc
.end
