ea input-referred noise at the pass device's 5 mA point
* default solver, since KLU breaks .noise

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
.control
set num_threads=1
dc vfb 1.195 1.207 0.00001
meas dc fb5 when i(vout)=5m
let fbset = fb5
alter vfb dc = fbset
op
let ipass_ma = i(vout)*1e3
echo RESULT fb_v $&v(fb) ipass_ma $&ipass_ma
* 20 points a decade, so index 0 is 10 Hz, 40 is 1 kHz and 80 is 100 kHz
noise v(pg) vfb dec 20 10 1e6 1
setplot noise1
let tot2 = onoise_spectrum^2
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let amp_in = sqrt((tot2 - onoise_rref^2)/gain2)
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
let sh_in = 100*f_in/f_all
let sh_ld = 100*f_ld/f_all
let sh_tl = 100*f_tl/f_all
let n10 = inoise_spectrum[0]*1e9
let n1k = inoise_spectrum[40]*1e9
let n100k = inoise_spectrum[80]*1e9
let a10 = amp_in[0]*1e9
let a1k = amp_in[40]*1e9
let a100k = amp_in[80]*1e9
let s10in = sh_in[0]
let s10ld = sh_ld[0]
let s10tl = sh_tl[0]
let s1kin = sh_in[40]
let s1kld = sh_ld[40]
let s1ktl = sh_tl[40]
let fl10 = 100*f_all[0]/tot2[0]
echo RESULT in_nv_rthz_10hz $&n10 in_1khz $&n1k in_100khz $&n100k (with the 10 kOhm at REF)
echo RESULT amp_nv_rthz_10hz $&a10 amp_1khz $&a1k amp_100khz $&a100k (amplifier alone)
echo RESULT flicker_share_pct_10hz m1m2 $&s10in m3m4 $&s10ld m5 $&s10tl
echo RESULT flicker_share_pct_1khz m1m2 $&s1kin m3m4 $&s1kld m5 $&s1ktl
echo RESULT flicker_pct_of_total_10hz $&fl10
.endc
.end
