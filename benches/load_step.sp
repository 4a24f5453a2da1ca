azocorereg load_step: undershoot for a 0.5 -> 5 mA load step with 10 us edges
* VIN = vdd through 0.5 Ohm, EN tied to VIN through 1 kOhm; from the operating point at 0.5 mA,
* the sink steps to 5 mA at 50 us (10 us edge) and back at 150 us (10 us edge).
*   undershoot_mv  VOUT before the step (40 to 50 us) less its least value from 50 to 150 us
*   overshoot_mv   the greatest value from 150 to 250 us less VOUT before the fall (140 to 150 us)
*   ibias_ua, vout
.include spice/azocorereg.spice
.include benches/harness.inc
vvin vin_src 0 {vdd}
rvin vin_src vin 0.5
ren vin en 1k
xdut vin 0 en vref vout azocorereg
cl vout 0 400p
iload vout 0 PWL(0 0.5m 50u 0.5m 60u 5m 150u 5m 160u 0.5m)
.control
set num_threads=1
save vout i(vnbp)
tran 0.05u 250u 0 0.1u
meas tran v_pre avg v(vout) from=40u to=50u
meas tran v_min min v(vout) from=50u to=150u
meas tran v_hi avg v(vout) from=140u to=150u
meas tran v_max max v(vout) from=150u to=250u
let ibp = -i(vnbp)
meas tran ib avg ibp from=40u to=50u
let undershoot_mv = (v_pre - v_min) * 1000
let overshoot_mv = (v_max - v_hi) * 1000
let ibias_ua = ib * 1e6
let vout_op = v_pre
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "ibias_ua = $&ibias_ua"
echo "vout = $&vout_op"
.endc
.end
