bandgap codes: VBG over all 32 trim codes at 27 C
.csparam vdd={vdd}
.include spice/bandgap.spice
.temp 27

vsup vsup 0 {vdd}
rsup vsup vin 0.5
venb enb 0 0
* k = code + 16, swept 0 to 31; T0..T3 are the low bits of k and T4 is its top bit inverted
vk k 0 0
bt0 t0 0 v = {vdd}*(floor(v(k)+0.25) - 2*floor((v(k)+0.25)/2))
bt1 t1 0 v = {vdd}*(floor((v(k)+0.25)/2) - 2*floor((v(k)+0.25)/4))
bt2 t2 0 v = {vdd}*(floor((v(k)+0.25)/4) - 2*floor((v(k)+0.25)/8))
bt3 t3 0 v = {vdd}*(floor((v(k)+0.25)/8) - 2*floor((v(k)+0.25)/16))
bt4 t4 0 v = {vdd}*(1 - floor((v(k)+0.25)/16))
xbg vin 0 enb t0 t1 t2 t3 t4 vbg rdyr bandgap

.control
set num_threads=1
dc vk 0 31 1
let vg = v(vbg)
let step = vg[1,31] - vg[0,30]
let v0 = vg[16]
let local = step/vg[0,30]*100
let smin = vecmin(step)/v0*100
let smax = vecmax(step)/v0*100
let lmin = vecmin(local)
let lmax = vecmax(local)
let lo = vg[0]*1e3
let hi = vg[31]*1e3
let v0mv = v0*1e3
let span_lo = (vg[0]/v0 - 1)*100
let span_hi = (vg[31]/v0 - 1)*100
let iua = -i(vsup)[16]*1e6
echo "vbg_code0_mv = $&v0mv"
echo "vbg_codem16_mv = $&lo"
echo "vbg_code15_mv = $&hi"
echo "span_pct = $&span_lo to $&span_hi"
echo "step_min_pct = $&smin (of VBG at code 0)"
echo "step_max_pct = $&smax"
echo "step_local_min_pct = $&lmin (of VBG at the lower code)"
echo "step_local_max_pct = $&lmax"
if vecmin(step) > 0
  echo "monotonic = 1"
else
  echo "monotonic = 0"
end
echo "isup_ua = $&iua (code 0, from the operating point)"
.endc
.end
