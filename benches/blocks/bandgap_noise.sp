bandgap noise: VBG and the filtered node, 10 Hz to 100 kHz, code 0
.include spice/bandgap.spice

vsup vsup 0 dc {vdd} ac 0
rsup vsup vin 0.5
venb enb 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xbg vin 0 enb t0 t1 t2 t3 t4 vbg rdyr bandgap

* the ref block's filter, 3.7 MOhm into 50 pF
xrf1 vbg rf 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xrf2 rf ref 0 sky130_fd_pr__res_high_po w=0.35 l=2005
xcf ref 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158

.control
set num_threads=1
op
let iua = -i(vsup)*1e6
let vbgmv = v(vbg)*1e3
echo "isup_ua = $&iua (operating point)"
echo "vbg_mv = $&vbgmv"
noise v(ref) vsup dec 20 10 100k
setplot noise2
let nref = onoise_total*1e6
echo "noise_ref_uv = $&nref (10 Hz to 100 kHz)"
noise v(vbg) vsup dec 20 10 100k
setplot noise4
let nvbg = onoise_total*1e6
echo "noise_vbg_uv = $&nvbg (10 Hz to 100 kHz)"
.endc
.end
