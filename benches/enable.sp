azocorereg enable: start-up from EN, the disabled window, and the main function at 5 mA
.include spice/azocorereg.spice
.include benches/harness.inc

* VIN ramp with EN low
vvin vin_src 0 PWL(0 0 20u {vdd})
rvin vin_src vin 0.5

* EN rises at 50 us
* tools/ready.py times start-up from this edge's midpoint (50.5 us) and must be changed with it
ven en_src 0 PWL(0 0 50u 0 51u {vdd})
ren en_src en 1k

xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
.csparam vhalf={vdd / 2}
cl vout 0 400p
* 0.1 mA always-on logic and 4.9 mA
rl1 vout 0 18k
rl2 vout 0 367

.control
set num_threads=1
save vin vout en vin_src xdut.pg xdut.nb xdut.ref xdut.run xdut.ssdone i(vvin) i(vnbp)
tran 0.1u 400u 0 0.2u

* after start-up
let ivin = -i(vvin)
meas tran vo_end avg v(vout) from=390u to=400u
meas tran iv_end avg ivin from=390u to=400u

* disabled window
meas tran iv_dis avg ivin from=40u to=48u
let vhold = v(vin) - v(xdut.pg)
meas tran pg_dis avg vhold from=40u to=48u
meas tran vo_dis avg v(vout) from=40u to=48u
meas tran nb_dis avg v(xdut.nb) from=40u to=48u

* bias unit and peak VOUT
let ibp = -i(vnbp)
meas tran ib_end avg ibp from=390u to=400u
meas tran vo_max max v(vout)

* soft start, from the hold's release until REF is within 1 % of its end value
meas tran ref_end avg v(xdut.ref) from=390u to=400u
meas tran t_run when v(xdut.run)=$&vhalf rise=1
let ref99 = 0.99 * ref_end
meas tran t_ref99 when v(xdut.ref)=$&ref99 rise=1
meas tran t_done when v(xdut.ssdone)=$&vhalf rise=1
let refdev = abs(v(xdut.ref) - ref_end)
meas tran ref_dev max refdev from=$&t_done to=400u

let vout_err_mv = (vo_end - 1.8) * 1000
let idis_ua = iv_dis * 1e6
let vpg_hold_mv = pg_dis * 1000
let vout_dis_mv = vo_dis * 1000
let nb_dis_mv = nb_dis * 1000
* VIN current less the load's
let iq_on_ua = (iv_end - vo_end / 18e3 - vo_end / 367) * 1e6
let ibias_ua = ib_end * 1e6
let vout_op = vo_end
let vout_peak_mv = vo_max * 1000
let t_ramp_us = (t_ref99 - t_run) * 1e6
let ref_dev_mv = ref_dev * 1000
let ref_mv = ref_end * 1000
echo "t_ramp_us = $&t_ramp_us"
echo "ref_dev_mv = $&ref_dev_mv"
echo "ref_mv = $&ref_mv"
echo "vout_err_mv = $&vout_err_mv"
echo "idis_ua = $&idis_ua"
echo "vpg_hold_mv = $&vpg_hold_mv"
echo "vout_dis_mv = $&vout_dis_mv"
echo "nb_dis_mv = $&nb_dis_mv"
echo "iq_on_ua = $&iq_on_ua"
echo "ibias_ua = $&ibias_ua"
echo "vout = $&vout_op"
echo "vout_peak_mv = $&vout_peak_mv"

* start-up for tools/ready.py and the datasheet
wrdata ready.txt v(vout)
wrdata enable.txt v(vin) v(en) v(vout) v(xdut.ref)
.endc
.end
