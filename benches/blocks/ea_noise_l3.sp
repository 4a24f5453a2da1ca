ea load-length comparison: the loads' share of the 1/f power and offset against L3
* default solver, since KLU breaks .noise

* ib 1.6u at ss_cold, 2.6u at ff_hot
.param ib=2u
* chosen loads by default
.param l3=5 w3=12

* copy of spice/ea.spice with the loads as parameters, held equal by tests/test_ea_copy.py
.subckt ea_l3 VIN VSS FB REF NB PG
xm1a dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1b dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1c dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1d dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2a PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2b PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2c PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2d PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm3a dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3} ad={0.29*w3} as={0.29*w3} pd={2*w3+0.58} ps={2*w3+0.58}
xm3b dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3} ad={0.29*w3} as={0.29*w3} pd={2*w3+0.58} ps={2*w3+0.58}
xm3c dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3} ad={0.29*w3} as={0.29*w3} pd={2*w3+0.58} ps={2*w3+0.58}
xm3d dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3} ad={0.29*w3} as={0.29*w3} pd={2*w3+0.58} ps={2*w3+0.58}
xm4a PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3} ad={0.29*w3} as={0.29*w3} pd={2*w3+0.58} ps={2*w3+0.58}
xm4b PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3} ad={0.29*w3} as={0.29*w3} pd={2*w3+0.58} ps={2*w3+0.58}
xm4c PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3} ad={0.29*w3} as={0.29*w3} pd={2*w3+0.58} ps={2*w3+0.58}
xm4d PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={w3} l={l3} ad={0.29*w3} as={0.29*w3} pd={2*w3+0.58} ps={2*w3+0.58}
xm5a tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5c tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5d tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5e tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5f tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ea_l3

.include spice/pass.spice
vin vin 0 {vdd}
ibias vin nb {ib}
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vref refs 0 1.2
rref refs ref 10k
vfb fb 0 dc 1.2 ac 1
xea vin 0 fb ref nb pg ea_l3
xpass vin pg vout pass
vout vout 0 1.8
.control
set num_threads=1
dc vfb 1.195 1.207 0.00001
meas dc fb5 when i(vout)=5m
let fbset = fb5
alter vfb dc = fbset
op
let gm1 = 0
let gm3 = 0
let gm1 = gm1 + @m.xea.xm1a.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm3 = gm3 + @m.xea.xm3a.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm1 = gm1 + @m.xea.xm1b.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm3 = gm3 + @m.xea.xm3b.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm1 = gm1 + @m.xea.xm1c.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm3 = gm3 + @m.xea.xm3c.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm1 = gm1 + @m.xea.xm1d.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm3 = gm3 + @m.xea.xm3d.msky130_fd_pr__pfet_g5v0d10v5[gm]
let g31 = gm3/gm1
let vsg3 = v(vin) - v(xea.dn)
let a1 = 4*@m.xea.xm1a.msky130_fd_pr__nfet_g5v0d10v5[w]*@m.xea.xm1a.msky130_fd_pr__nfet_g5v0d10v5[l]*1e12
let a3 = 4*@m.xea.xm3a.msky130_fd_pr__pfet_g5v0d10v5[w]*@m.xea.xm3a.msky130_fd_pr__pfet_g5v0d10v5[l]*1e12
let sig_in = sqrt(2*8.2^2/a1)
let sig_ld = sqrt((gm3/gm1)^2*2*12^2/a3)
let sig_mv = sqrt(sig_in^2 + sig_ld^2)
let l3um = @m.xea.xm3a.msky130_fd_pr__pfet_g5v0d10v5[l]*1e6
echo RESULT l3_um $&l3um gm3_gm1 $&g31 vsg3_v $&vsg3
echo RESULT sigma_vos_mv_pelgrom $&sig_mv inputs $&sig_in loads $&sig_ld
ac dec 20 1e4 1e9
let hdn = mag(v(xea.dn))
let hdn3 = hdn[0]/sqrt(2)
meas ac f_dn when hdn=hdn3 fall=1
let fdn_mhz = f_dn/1e6
echo RESULT mirror_pole_mhz $&fdn_mhz
noise v(pg) vfb dec 20 10 1e6 1
setplot noise1
let tot2 = onoise_spectrum^2
let f_in = 0*tot2
let f_ld = 0*tot2
let f_tl = 0*tot2
let f_in = f_in + onoise.m.xea.xm1a.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_in = f_in + onoise.m.xea.xm1b.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_in = f_in + onoise.m.xea.xm1c.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_in = f_in + onoise.m.xea.xm1d.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_in = f_in + onoise.m.xea.xm2a.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_in = f_in + onoise.m.xea.xm2b.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_in = f_in + onoise.m.xea.xm2c.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_in = f_in + onoise.m.xea.xm2d.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_ld = f_ld + onoise.m.xea.xm3a.msky130_fd_pr__pfet_g5v0d10v5.1overf^2
let f_ld = f_ld + onoise.m.xea.xm3b.msky130_fd_pr__pfet_g5v0d10v5.1overf^2
let f_ld = f_ld + onoise.m.xea.xm3c.msky130_fd_pr__pfet_g5v0d10v5.1overf^2
let f_ld = f_ld + onoise.m.xea.xm3d.msky130_fd_pr__pfet_g5v0d10v5.1overf^2
let f_ld = f_ld + onoise.m.xea.xm4a.msky130_fd_pr__pfet_g5v0d10v5.1overf^2
let f_ld = f_ld + onoise.m.xea.xm4b.msky130_fd_pr__pfet_g5v0d10v5.1overf^2
let f_ld = f_ld + onoise.m.xea.xm4c.msky130_fd_pr__pfet_g5v0d10v5.1overf^2
let f_ld = f_ld + onoise.m.xea.xm4d.msky130_fd_pr__pfet_g5v0d10v5.1overf^2
let f_tl = f_tl + onoise.m.xea.xm5a.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_tl = f_tl + onoise.m.xea.xm5b.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_tl = f_tl + onoise.m.xea.xm5c.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_tl = f_tl + onoise.m.xea.xm5d.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_tl = f_tl + onoise.m.xea.xm5e.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_tl = f_tl + onoise.m.xea.xm5f.msky130_fd_pr__nfet_g5v0d10v5.1overf^2
let f_all = f_in + f_ld + f_tl
let s_in = 100*f_in[0]/f_all[0]
let s_ld = 100*f_ld[0]/f_all[0]
let s_tl = 100*f_tl[0]/f_all[0]
let n10 = inoise_spectrum[0]*1e9
echo RESULT flicker_share_pct_10hz m1m2 $&s_in m3m4 $&s_ld m5 $&s_tl in_nv_rthz_10hz $&n10
.endc
.end
