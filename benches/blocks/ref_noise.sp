ref noise at REF with SEL high: VREF's 10 kOhm, the selector, the filter
* default solver, since KLU breaks .noise
.include spice/ref.spice
.include spice/bias.spice

vin vin 0 {vdd}
venb enb 0 0
xbias vin 0 enb nb bias
vc1 vin c1 0
xc1 c1 nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

vvref vrefs 0 dc 1.2 ac 1
rvref vrefs vref 10k
vvbg vbgs 0 0
rvbg vbgs vbg 200k
vsel refsel 0 {vdd}
vrdy rdyr 0 0
vrun run 0 {vdd}

xref vin 0 enb refsel vref vbg rdyr run nb ref refu refok bgenb ssdone ref
xg1 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xg2 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xg3 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xg4 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58

* the settled state after the soft start: SEL held high, trip and hand-over latches set
.nodeset v(xref.sel)={vdd} v(xref.selx)=0 v(xref.trip)={vdd} v(xref.tripb)=0
.nodeset v(xref.handoff)={vdd} v(xref.handoffb)=0

.control
set num_threads=1
op
let ibias_ua = i(vc1)*1e6
let ref_minus_vref_uv = (v(ref) - 1.2)*1e6
let ssdone_v = v(ssdone)
let sel_v = v(xref.sel)
let drive_v = v(xref.drive)
echo "ibias_ua = $&ibias_ua  ssdone_v = $&ssdone_v  sel_v = $&sel_v  drive_v = $&drive_v"
echo "ref_minus_vref_uv = $&ref_minus_vref_uv (operating point)"
* 20 points a decade from 10 Hz: index 0 is 10 Hz, 20 is 100 Hz, 40 is 1 kHz, 60 is 10 kHz
noise v(ref) vvref dec 20 10 100k 1
setplot noise1
let n10 = onoise_spectrum[0]*1e9
let n100 = onoise_spectrum[20]*1e9
let n1k = onoise_spectrum[40]*1e9
let n10k = onoise_spectrum[60]*1e9
let nmin = vecmin(onoise_spectrum)*1e9
let gain1k = onoise_spectrum[40]/inoise_spectrum[40]
let rf10 = sqrt(onoise_r.xref.xrf1.rbody[0]^2 + onoise_r.xref.xrf2.rbody[0]^2)*1e9
let rv10 = onoise_rvref[0]*1e9
let sv10 = sqrt(onoise.m.xref.xmvn.msky130_fd_pr__nfet_g5v0d10v5[0]^2 + onoise.m.xref.xmvp.msky130_fd_pr__pfet_g5v0d10v5[0]^2)*1e9
let sf10 = sqrt(onoise.m.xref.xmfn.msky130_fd_pr__nfet_g5v0d10v5[0]^2 + onoise.m.xref.xmfp.msky130_fd_pr__pfet_g5v0d10v5[0]^2)*1e9
echo "onoise_nv_rthz_10hz = $&n10  100hz = $&n100  1khz = $&n1k  10khz = $&n10k"
echo "onoise_min_nv_rthz = $&nmin (over 10 Hz to 100 kHz)"
echo "filter_gain_1khz = $&gain1k"
echo "at 10 Hz, nV/rtHz: filter resistors $&rf10, VREF's 10 kOhm $&rv10, selector $&sv10, series switch $&sf10"
setplot noise2
let tot_uv = onoise_total*1e6
echo "onoise_total_uv = $&tot_uv (10 Hz to 100 kHz)"
.endc
.end
