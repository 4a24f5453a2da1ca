bandgap start-up: VIN ramp to 3.0 V with ENB low, or ENB falling with VIN up
* tr is the ramp time; enbfall=1 holds ENB at VIN until ten and then releases it
.param tr=1u vtop=3.0 enbfall=0 ten=40u tstop=60u
.csparam tr={tr}
.csparam vtop={vtop}
.csparam enbfall={enbfall}
.csparam ten={ten}
.csparam tstop={tstop}
.include spice/bandgap.spice

vsup vsup 0 pwl(0 0 {tr} {vtop})
rsup vsup vin 0.5
venb enbs 0 pwl(0 0 {tr} {vtop*enbfall} {ten} {vtop*enbfall} {ten+100n} 0)
renb enbs enb 1k
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xbg vin 0 enb t0 t1 t2 t3 t4 vbg rdyr bandgap

.save v(vin) v(vbg) v(rdyr) v(enb) i(vsup)

.control
set num_threads=1
let tmax = tstop/4000
tran $&tmax $&tstop 0 $&tmax
* RDYR follows VIN once high, so its edge is taken against half of VIN (plus 0.5 V)
let rdyhalf = v(rdyr) - v(vin)/2 - 0.5
let t20 = tr*2/vtop
let tend = tstop - 2e-6
* sentinels: a failed meas keeps its old value
let trdy = -1
let vend = -1
let iend = 1
let ioff = 1
meas tran trdy when rdyhalf=0 rise=last
meas tran vend avg v(vbg) from=$&tend to=$&tstop
meas tran iend avg i(vsup) from=$&tend to=$&tstop
if trdy > 0
  let vrdy = -1
  meas tran vrdy find v(vbg) at=$&trdy
  meas tran vinrdy find v(vin) at=$&trdy
  let vrmv = vrdy*1e3
  if enbfall > 0.5
    let dt = (trdy - ten)*1e6
    echo "t_rdyr_us = $&dt (from ENB falling)"
  else
    let dt = (trdy - t20)*1e6
    echo "t_rdyr_us = $&dt (from VIN = 2.0 V)"
  end
  echo "vbg_at_rdyr_mv = $&vrmv (VIN $&vinrdy V)"
else
  echo "t_rdyr_us = none (RDYR never rose)"
end
if vend > 0
  let vmv = vend*1e3
  echo "vbg_end_mv = $&vmv"
end
if iend < 0
  let iua = -iend*1e6
  echo "isup_ready_ua = $&iua (last 2 us)"
end
if enbfall > 0.5
  let ta = ten - 10e-6
  let tb = ten - 1e-6
  meas tran ioff avg i(vsup) from=$&ta to=$&tb
  meas tran vbgoff max v(vbg) from=$&ta to=$&tb
  meas tran rdyoff max v(rdyr) from=$&ta to=$&tb
  if ioff < 0.5
    let ina = -ioff*1e9
    echo "isup_off_na = $&ina (ENB high)"
    echo "vbg_off_max_v = $&vbgoff"
    echo "rdyr_off_max_v = $&rdyoff"
  end
end
.endc
.end
