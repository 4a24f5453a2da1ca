azocorereg load_step: undershoot for a 0.5 -> 5 mA load step with 10 us edges, and faster steps
.include spice/azocorereg.spice
.include benches/harness.inc

.param ilow=0.5m ihigh=5m tedge=10u

vvin vin_src 0 {vdd}
rvin vin_src vin 0.5
ren vin en 1k

xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
cl vout 0 400p
* up at 50 us, down at 150 us
iload vout 0 PWL(0 {ilow} 50u {ilow} {50u + tedge} {ihigh} 150u {ihigh} {150u + tedge} {ilow})

.control
set num_threads=1

* 0.5 <-> 5 mA, 10 us edges
save vout i(vnbp) @iload[current]
tran 0.05u 250u 0 0.1u
set step_10u = $curplot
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

* 0.1 <-> 10 mA, 1 us edges
alterparam ilow=0.1m
alterparam ihigh=10m
alterparam tedge=1u
reset
save vout
tran 0.05u 250u 0 20n
meas tran v_pre_1u avg v(vout) from=40u to=50u
meas tran v_min_1u min v(vout) from=50u to=150u
meas tran v_hi_1u avg v(vout) from=140u to=150u
meas tran v_max_1u max v(vout) from=150u to=250u
let undershoot_1u_mv = (v_pre_1u - v_min_1u) * 1000
let overshoot_1u_mv = (v_max_1u - v_hi_1u) * 1000
echo "undershoot_1u_mv = $&undershoot_1u_mv"
echo "overshoot_1u_mv = $&overshoot_1u_mv"

* 0.1 <-> 10 mA, 100 ns edges
alterparam tedge=100n
reset
save vout @iload[current]
tran 0.05u 250u 0 10n
set step_100n = $curplot
meas tran v_pre_100n avg v(vout) from=40u to=50u
meas tran v_min_100n min v(vout) from=50u to=150u
meas tran v_hi_100n avg v(vout) from=140u to=150u
meas tran v_max_100n max v(vout) from=150u to=250u
let undershoot_100n_mv = (v_pre_100n - v_min_100n) * 1000
let overshoot_100n_mv = (v_max_100n - v_hi_100n) * 1000
echo "undershoot_100n_mv = $&undershoot_100n_mv"
echo "overshoot_100n_mv = $&overshoot_100n_mv"

* waveforms for the datasheet
set numdgt=6
setplot new
let time = vector(1251) * 0.2u
setscale time
let vout_10u = interpolate({$step_10u}.v(vout))
let iload_10u = interpolate({$step_10u}.@iload[current])
let vout_100n = interpolate({$step_100n}.v(vout))
let iload_100n = interpolate({$step_100n}.@iload[current])
set wr_singlescale
set wr_vecnames
wrdata load_step.txt vout_10u iload_10u vout_100n iload_100n
.endc
.end
