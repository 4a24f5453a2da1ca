enable ready sequence: VIN ramp with EN low, EN rise, bias stand-in up, EN pulse, bias down
.include spice/enable.spice
vin vin 0 pwl(0 0 20u {vdd})
* i(vmi) is all the block draws, i(vpg) the part that flows to PG through the hold
vmi vin vinb 0
vpg pgb pg 0
ven enx 0 pwl(0 0 50u 0 51u {vdd} 110u {vdd} 111u 0 120u 0 121u {vdd})
ren enx en 1k
vref vref 0 1.2
xen vinb 0 en vref vinb nb enb run pgb enable
* stand-in bias
xu nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
ib 0 nb pwl(0 0 60u 0 80u 2u 150u 2u 170u 0)
xnbo nb enb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail vt nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
vt vt 0 0.3
* bias switch gates on ENB
cenb enb 0 30f
* stand-in PG load
cpg pg vin 3p
isk 0 sk 5u
xsk sk sk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsko pg sk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
tran 10n 200u
let vd = v(vin) - v(pg)
let hgd = v(run) - v(vin)/2
let iblk = i(vmi) - i(vpg)
* disabled
meas tran t15 when v(vin)=1.5 rise=1
meas tran vd_ramp_max max vd from=t15 to=20u
meas tran vd_dis_max max vd from=20u to=49u
meas tran pg_dis find v(pg) at=45u
meas tran enb_dis find v(enb) at=45u
meas tran nb_dis find v(nb) at=45u
meas tran iq_dis avg iblk from=30u to=49u
* enabled, bias still off
meas tran vd_en_max max vd from=50u to=60u
meas tran enb_en find v(enb) at=58u
meas tran iq_en_off avg iblk from=53u to=60u
* ready
meas tran t_hg_up when hgd=0 rise=1 from=55u
meas tran nb_up find v(nb) when hgd=0 rise=1 from=55u
meas tran t_pg_rel when vd=0.3 rise=1 td=55u
meas tran nb_top find v(nb) at=105u
meas tran iq_rdy avg iblk from=90u to=109u
* EN low pulse
meas tran t_hg_en when hgd=0 fall=1 from=100u
meas tran t_pg_back when vd=0.1 fall=1 td=110u
meas tran iq_pulse avg iblk from=113u to=119u
meas tran t_hg_up2 when hgd=0 rise=1 from=115u
* bias ramping down
meas tran t_hg_dn when hgd=0 fall=1 from=140u
meas tran nb_dn find v(nb) when hgd=0 fall=1 from=140u
meas tran vd_end find vd at=199u
meas tran iq_end avg iblk from=185u to=199u
let ibv = 2e-6
let iu_up = ibv*(t_hg_up - 60u)/20u
let iu_dn = ibv*(170u - t_hg_dn)/20u
let dt_rel_from_60u = t_pg_rel - 60u
let dt_hg_pg = t_pg_rel - t_hg_up
let dt_hold_en = t_hg_en - 110u
let dt_pg_back = t_pg_back - 110u
let dt_rel2 = t_hg_up2 - 120u
print vd_ramp_max vd_dis_max pg_dis enb_dis nb_dis iq_dis
print vd_en_max enb_en iq_en_off
print t_hg_up nb_up iu_up dt_rel_from_60u dt_hg_pg nb_top iq_rdy
print dt_hold_en dt_pg_back iq_pulse dt_rel2
print t_hg_dn nb_dn iu_dn vd_end iq_end
.endc
.end
