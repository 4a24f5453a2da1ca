bandgap mismatch: VBG at code 0 and 27 C for one seeded sample (run with --mc --seed N)
.include spice/bandgap.spice
.temp 27

vsup vsup 0 {vdd}
rsup vsup vin 0.5
venb enb 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xbg vin 0 enb t0 t1 t2 t3 t4 vbg rdyr bandgap

.control
set num_threads=1
op
let vmv = v(vbg)*1e3
let iua = -i(vsup)*1e6
let rdy = v(rdyr)
echo "vbg_mv = $&vmv"
echo "isup_ua = $&iua (operating point)"
echo "rdyr_v = $&rdy"
.endc
.end
