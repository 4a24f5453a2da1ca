ea operating point at the pass device's 5 mA point
* ib 1.6u at ss_cold, 2.6u at ff_hot
.param ib=2u
.include spice/ea.spice
.include spice/pass.spice
vin vin 0 {vdd}
ibias vin nb {ib}
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vref refs 0 1.2
rref refs ref 10k
vfb fb 0 1.2
xea vin 0 fb ref nb pg ea
xpass vin pg vout pass
vout vout 0 1.8
.control
set num_threads=1
* coarse sweep, for the swing
dc vfb 1.14 1.26 0.0002
let gdc = deriv(v(pg))
let gpk = vecmax(gdc)
let g10 = 0.1*gpk
meas dc pg_lo find v(pg) when gdc=g10 rise=1
meas dc pg_hi find v(pg) when gdc=g10 fall=1
meas dc pg_min min v(pg)
meas dc pg_max max v(pg)
set s_pglo = "$&pg_lo"
set s_pghi = "$&pg_hi"
set s_pgmin = "$&pg_min"
set s_pgmax = "$&pg_max"
* fine sweep at 5 mA
dc vfb 1.195 1.207 0.00001
let gf = deriv(v(pg))
meas dc fb5 when i(vout)=5m
meas dc pg5 find v(pg) when i(vout)=5m
meas dc gain find gf when i(vout)=5m
set s_fb5 = "$&fb5"
set s_pg5 = "$&pg5"
set s_gain = "$&gain"
let fbset = fb5
alter vfb dc = fbset
op
let ipass = i(vout)
let vos = v(fb) - v(ref)
let itail = 0
let gm1 = 0
let gm3 = 0
let gds24 = 0
let itail = itail + @m.xea.xm5a.msky130_fd_pr__nfet_g5v0d10v5[id]
let itail = itail + @m.xea.xm5b.msky130_fd_pr__nfet_g5v0d10v5[id]
let itail = itail + @m.xea.xm5c.msky130_fd_pr__nfet_g5v0d10v5[id]
let itail = itail + @m.xea.xm5d.msky130_fd_pr__nfet_g5v0d10v5[id]
let itail = itail + @m.xea.xm5e.msky130_fd_pr__nfet_g5v0d10v5[id]
let itail = itail + @m.xea.xm5f.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm1 = gm1 + @m.xea.xm1a.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm3 = gm3 + @m.xea.xm3a.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds24 = gds24 + @m.xea.xm2a.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xea.xm4a.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gm1 = gm1 + @m.xea.xm1b.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm3 = gm3 + @m.xea.xm3b.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds24 = gds24 + @m.xea.xm2b.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xea.xm4b.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gm1 = gm1 + @m.xea.xm1c.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm3 = gm3 + @m.xea.xm3c.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds24 = gds24 + @m.xea.xm2c.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xea.xm4c.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gm1 = gm1 + @m.xea.xm1d.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm3 = gm3 + @m.xea.xm3d.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds24 = gds24 + @m.xea.xm2d.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xea.xm4d.msky130_fd_pr__pfet_g5v0d10v5[gds]
let id1 = @m.xea.xm1a.msky130_fd_pr__nfet_g5v0d10v5[id]*4
let gmid1 = gm1/id1
let gmid3 = gm3/id1
let vsg3 = v(vin) - v(xea.dn)
let vds5 = v(xea.tail)
let vdsat5 = @m.xea.xm5a.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vgs1 = v(fb) - v(xea.tail)
let a0_est = gm1/gds24
* Pelgrom offset from the unit areas
let a1 = 4*@m.xea.xm1a.msky130_fd_pr__nfet_g5v0d10v5[w]*@m.xea.xm1a.msky130_fd_pr__nfet_g5v0d10v5[l]*1e12
let a3 = 4*@m.xea.xm3a.msky130_fd_pr__pfet_g5v0d10v5[w]*@m.xea.xm3a.msky130_fd_pr__pfet_g5v0d10v5[l]*1e12
let sig_mv = sqrt(2*8.2^2/a1 + (gm3/gm1)^2*2*12^2/a3)
let ipass_ma = ipass*1e3
let vos_mv = vos*1e3
let itail_ua = itail*1e6
let id1_ua = id1*1e6
let gm1_us = gm1*1e6
let gm3_us = gm3*1e6
let g31 = gm3/gm1
echo RESULT fb5_v $s_fb5 pg5_v $s_pg5 ipass_ma $&ipass_ma
echo RESULT vos_sys_mv $&vos_mv dc_gain $s_gain gain_gm_gds $&a0_est
echo RESULT itail_ua $&itail_ua id1_ua $&id1_ua gm1_us $&gm1_us gm_id1 $&gmid1
echo RESULT gm3_us $&gm3_us gm_id3 $&gmid3 gm3_gm1 $&g31
echo RESULT vsg3_v $&vsg3 vgs1_v $&vgs1 vds5_v $&vds5 vdsat5_v $&vdsat5
echo RESULT area1_um2 $&a1 area3_um2 $&a3 sigma_vos_pelgrom_mv $&sig_mv
echo RESULT pg_lo_v $s_pglo pg_hi_v $s_pghi pg_min_v $s_pgmin pg_max_v $s_pgmax vin_v $&v(vin)
.endc
.end
