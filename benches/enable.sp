azocorereg enable: start-up from EN, the disabled window, and the main function at 5 mA
* VIN ramps 0 -> vdd in 20 us with EN low; EN rises at 50 us (1 kOhm, 1 us edge); the load is
* 18 kOhm || 367 Ohm (0.1 mA of always-on logic plus 4.9 mA: 5 mA at 1.8 V). Figures:
*   vout_err_mv   VOUT - 1.8 V, averaged over 390 to 400 us           (function_tt, function)
*   t_ready_us    from EN's mid-edge (50.5 us) to the last time |VOUT - 1.8| > 30 mV (startup),
*                 by tools/ready.py (post) from ready.txt
*   while disabled (40 to 48 us): idis_ua (VIN current), vpg_hold_mv (VIN - PG), vout_dis_mv,
*   nb_dis_mv; after ready: iq_on_ua (VIN current less the load's), ibias_ua, vout; and
*   vout_peak_mv, the highest VOUT of the whole run. enable.txt (VIN, EN, VOUT) is the
*   datasheet's start-up curve (tools/plots.py).
.include spice/azocorereg.spice
.include benches/harness.inc
vvin vin_src 0 PWL(0 0 20u {vdd})
rvin vin_src vin 0.5
ven en_src 0 PWL(0 0 50u 0 51u {vdd})
ren en_src en 1k
xdut vin 0 en vref vout azocorereg
cl vout 0 400p
rl1 vout 0 18k
rl2 vout 0 367
.control
set num_threads=1
save vin vout en vin_src xdut.pg xdut.nb i(vvin) i(vnbp)
tran 0.1u 400u 0 0.2u
let ivin = -i(vvin)
meas tran vo_end avg v(vout) from=390u to=400u
meas tran iv_end avg ivin from=390u to=400u
meas tran iv_dis avg ivin from=40u to=48u
let vhold = v(vin) - v(xdut.pg)
meas tran pg_dis avg vhold from=40u to=48u
meas tran vo_dis avg v(vout) from=40u to=48u
meas tran nb_dis avg v(xdut.nb) from=40u to=48u
let ibp = -i(vnbp)
meas tran ib_end avg ibp from=390u to=400u
meas tran vo_max max v(vout)
let vout_err_mv = (vo_end - 1.8) * 1000
let idis_ua = iv_dis * 1e6
let vpg_hold_mv = pg_dis * 1000
let vout_dis_mv = vo_dis * 1000
let nb_dis_mv = nb_dis * 1000
let iq_on_ua = (iv_end - vo_end / 18e3 - vo_end / 367) * 1e6
let ibias_ua = ib_end * 1e6
let vout_op = vo_end
let vout_peak_mv = vo_max * 1000
echo "vout_err_mv = $&vout_err_mv"
echo "idis_ua = $&idis_ua"
echo "vpg_hold_mv = $&vpg_hold_mv"
echo "vout_dis_mv = $&vout_dis_mv"
echo "nb_dis_mv = $&nb_dis_mv"
echo "iq_on_ua = $&iq_on_ua"
echo "ibias_ua = $&ibias_ua"
echo "vout = $&vout_op"
echo "vout_peak_mv = $&vout_peak_mv"
wrdata ready.txt v(vout)
wrdata enable.txt v(vin) v(en) v(vout)
.endc
.end
