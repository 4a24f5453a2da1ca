enable with EN tied to VIN: 1 us VIN ramp, bias stand-in from 5 us
.include spice/enable.spice
vin vin 0 pwl(0 0 1u {vdd})
vmi vin vinb 0
vpg pgb pg 0
ren vin en 1k
vref vref 0 1.2
xen vinb 0 en vref vinb nb enb run pgb enable
* stand-in bias
xu nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
ib 0 nb pwl(0 0 5u 0 6u 2u)
xnbo nb enb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail vt nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
vt vt 0 0.3
cenb enb 0 30f
* PG load
cpg pg vin 3p
isk 0 sk 5u
xsk sk sk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsko pg sk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
tran 2n 12u
let vd = v(vin) - v(pg)
let hgd = v(run) - v(vin)/2
* PG during the ramp
meas tran vd_at_0v8 find vd when v(vin)=0.8 rise=1
meas tran vd_at_1v2 find vd when v(vin)=1.2 rise=1
meas tran vd_at_1v5 find vd when v(vin)=1.5 rise=1
meas tran vd_at_2v0 find vd when v(vin)=2.0 rise=1
meas tran vd_max_all max vd from=0 to=5u
meas tran t15 when v(vin)=1.5 rise=1
meas tran vd_max_15 max vd from=t15 to=5u
meas tran vd_4u9 find vd at=4.9u
* hold gate and ENB during the ramp
meas tran hg_max max v(run) from=0 to=5u
meas tran enb_4u9 find v(enb) at=4.9u
* ready
meas tran t_hg_up when hgd=0 rise=1
meas tran nb_up find v(nb) when hgd=0 rise=1
meas tran t_pg_rel when vd=0.3 rise=1 td=1u
let dt_rel_from_6u = t_pg_rel - 6u
print vd_at_0v8 vd_at_1v2 vd_at_1v5 vd_at_2v0 vd_max_all vd_max_15 vd_4u9 hg_max enb_4u9
print t_hg_up nb_up t_pg_rel dt_rel_from_6u
.endc
.end
