bandgap temperature: VBG from -40 to 85 C at codes -16, 0 and +15
.csparam vdd={vdd}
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
foreach code -16 0 15
  let k = $code + 32
  let b0 = k - 2*floor(k/2)
  let k = floor(k/2)
  let b1 = k - 2*floor(k/2)
  let k = floor(k/2)
  let b2 = k - 2*floor(k/2)
  let k = floor(k/2)
  let b3 = k - 2*floor(k/2)
  let k = floor(k/2)
  let b4 = k - 2*floor(k/2)
  let v0 = b0*vdd
  let v1 = b1*vdd
  let v2 = b2*vdd
  let v3 = b3*vdd
  let v4 = b4*vdd
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  dc temp -40 85 5
  * sentinels: a failed meas keeps its old value
  let vmax = -1
  let vmin = -1
  let v27 = -1
  let isup = 0
  let rdy = -1
  meas dc vmax max v(vbg)
  meas dc vmin min v(vbg)
  meas dc v27 find v(vbg) at=27
  meas dc isup find i(vsup) at=27
  meas dc rdy min v(rdyr)
  if v27 > 0
    let box = (vmax - vmin)/v27*100
    let v27mv = v27*1e3
    let iua = -isup*1e6
    echo "vbg27_mv_code$code = $&v27mv"
    echo "drift_pct_code$code = $&box"
    echo "isup_ua_code$code = $&iua (27 C, from the operating point)"
  end
  if rdy > 0.9*vdd
    echo "rdyr_high_code$code = 1"
  else
    echo "rdyr_high_code$code = 0 (not ready somewhere in the sweep)"
  end
end
.endc
.end
