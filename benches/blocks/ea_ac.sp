ea open-loop gain from FB to PG with the pass gate as load
* ib 1.6u at ss_cold, 2.6u at ff_hot
.param ib=2u
.include spice/ea.spice
.include spice/pass.spice
vin vin 0 {vdd}
ibias vin nb {ib}
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vref refs 0 1.2
rref refs ref 10k
vfb fb 0 dc 1.2 ac 1
xea vin 0 fb ref nb pg ea
xpass vin pg vout pass
vout vout 0 1.8
* Cc stand-in, no Miller gain with VOUT held
ccc pg vout 15p
.control
set num_threads=1
dc vfb 1.195 1.207 0.00001
meas dc fb5 when i(vout)=5m
let fbset = fb5
alter vfb dc = fbset
* pass gate alone
alter ccc capacitance = 1e-18
op
let ipass_ma = i(vout)*1e3
let gm1 = @m.xea.xm1a.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xea.xm1b.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xea.xm1c.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xea.xm1d.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm1_us = gm1*1e6
echo RESULT ipass_ma $&ipass_ma gm1_us $&gm1_us
set s_gm1 = "$&gm1"
ac dec 40 1 1e9
let h = mag(v(pg))
let ph = 180/pi*cph(v(pg))
let a0 = h[0]
let a0db = 20*log10(a0)
let h3 = a0/sqrt(2)
meas ac fp when h=h3 fall=1
meas ac fu when h=1 fall=1
meas ac phu find ph when h=1 fall=1
let cpg_pf = $s_gm1/(2*pi*a0*fp)*1e12
let fu_est = $s_gm1/(2*pi*cpg_pf*1e-12)
let r_fp = fp
let r_fu = fu
let r_phu = phu
let r_fue = fu_est
set s_cpg = "$&cpg_pf"
echo RESULT no_cc a0 $&a0 a0_db $&a0db fp_hz $&r_fp fu_hz $&r_fu phase_fu_deg $&r_phu c_pg_pf $&cpg_pf fu_gm1_cpg_hz $&r_fue
* with 15 pF from PG to VOUT
alter ccc capacitance = 15e-12
ac dec 40 1 1e9
let h = mag(v(pg))
let ph = 180/pi*cph(v(pg))
let a0 = h[0]
let h3 = a0/sqrt(2)
meas ac fp when h=h3 fall=1
meas ac fu when h=1 fall=1
meas ac phu find ph when h=1 fall=1
meas ac ph1m find ph at=1e6
let fu_est = $s_gm1/(2*pi*(15e-12 + $s_cpg*1e-12))
let ugf_loop = (2/3)*$s_gm1/(2*pi*15e-12)
let r_fp = fp
let r_fu = fu
let r_phu = phu
let r_ph1m = ph1m
echo RESULT cc15p fp_hz $&r_fp fu_hz $&r_fu phase_fu_deg $&r_phu phase_1mhz_deg $&r_ph1m fu_gm1_c_hz $&fu_est
echo RESULT loop_ugf_est_hz $&ugf_loop (beta = 2/3, gm1/(2 pi 15 pF))
.endc
.end
