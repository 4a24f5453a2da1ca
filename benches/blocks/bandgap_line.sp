bandgap line: VBG at VIN 2.3 and 3.6 V, code 0
.include spice/bandgap.spice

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
dc vsup 2.3 3.6 0.1
let vg = v(vbg)
let is = i(vsup)
let n = length(vg) - 1
let vlo = vg[0]
let vhi = vg[n]
let ilo = is[0]
let ihi = is[n]
let rdymin = vecmin(v(rdyr))
if vlo > 0
  let vlomv = vlo*1e3
  let vhimv = vhi*1e3
  let dpct = (vhi - vlo)/vlo*100
  let ilua = -ilo*1e6
  let ihua = -ihi*1e6
  echo "vbg_2v3_mv = $&vlomv"
  echo "vbg_3v6_mv = $&vhimv"
  echo "line_pct = $&dpct (3.6 V against 2.3 V)"
  echo "isup_ua = $&ilua at 2.3 V, $&ihua at 3.6 V (operating point)"
  echo "rdyr_min_v = $&rdymin"
end
.endc
.end
