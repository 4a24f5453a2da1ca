bandgap loop stability: VBG after a 10 mV VIN step with a 10 ns edge, code 0
* The loop is closed inside the cell, so its damping is read from the ringing: the ratio of
* successive opposite extrema gives zeta, and zeta the phase margin of a two-pole loop.
.param tstep=20u
.csparam tstep={tstep}
.include spice/bandgap.spice

vsup vsup 0 pwl(0 {vdd} {tstep} {vdd} {tstep+10n} {vdd+0.01})
rsup vsup vin 0.5
venb enb 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xbg vin 0 enb t0 t1 t2 t3 t4 vbg rdyr bandgap

.save v(vbg) v(rdyr) i(vsup)

.control
set num_threads=1
let t0 = tstep - 1u
let t1 = tstep + 10u
tran 2n $&t1 $&t0 2n
let ta = tstep - 0.5u
meas tran v0 avg v(vbg) from=$&ta to=$&tstep
meas tran isup avg i(vsup) from=$&ta to=$&tstep
let dv = v(vbg) - v0
let tb = tstep + 0.3u
meas tran tpk max_at dv from=$&tstep to=$&tb
let tc = tpk + 1.5u
meas tran e1 min dv from=$&tpk to=$&tc
meas tran t1m min_at dv from=$&tpk to=$&tc
let tc = t1m + 1.5u
meas tran e2 max dv from=$&t1m to=$&tc
meas tran t2m max_at dv from=$&t1m to=$&tc
let tc = t2m + 1.5u
meas tran e3 min dv from=$&t2m to=$&tc
let r = abs(e1/e2)
let lr = ln(r)
let zeta = lr/sqrt(pi*pi + lr*lr)
let pm = atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta*zeta))*180/pi
let e1uv = e1*1e6
let e2uv = e2*1e6
let e3uv = e3*1e6
let fring = 0.5/(t2m - t1m)/1e3
let iua = -isup*1e6
echo "isup_ua = $&iua (before the step)"
echo "extrema_uv = $&e1uv, $&e2uv, $&e3uv"
echo "ring_khz = $&fring"
echo "zeta = $&zeta"
echo "pm_est_deg = $&pm (two-pole loop with this damping)"
.endc
.end
