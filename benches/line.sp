azocorereg line: VIN steps 2.3 <-> 3.6 V with 10 us and 1 us edges, and a 0.3 V sag, at 5 mA
.include spice/azocorereg.spice
.include benches/harness.inc

* VIN steps at 20 us and back at 70 us
* the levels are the supply range's ends and ignore the corner's vdd
.param vfrom=2.3 vto=3.6 tedge=10u
vvin vin_src 0 PWL(0 {vfrom} 20u {vfrom} {20u + tedge} {vto} 70u {vto} {70u + tedge} {vfrom})
rvin vin_src vin 0.5
ren vin en 1k

xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
cl vout 0 400p
iload vout 0 5m

.control
set num_threads=1

* 10 us edges
save vin vout i(vnbp)
tran 0.2u 130u 0 20n
set edge_10u = $curplot
meas tran vo_pre avg v(vout) from=10u to=20u
let ibp = -i(vnbp)
meas tran ib_pre avg ibp from=10u to=20u
meas tran vo_max_10u max v(vout) from=20u to=130u
meas tran vo_min_10u min v(vout) from=20u to=130u
let ibias_ua = ib_pre * 1e6
let vout_op = vo_pre
let vout_max_10u_mv = vo_max_10u * 1000
let vout_min_10u_mv = vo_min_10u * 1000
echo "ibias_ua = $&ibias_ua"
echo "vout = $&vout_op"
echo "vout_max_10u_mv = $&vout_max_10u_mv"
echo "vout_min_10u_mv = $&vout_min_10u_mv"

* 1 us edges
alterparam tedge=1u
reset
save vin vout
tran 0.2u 130u 0 20n
set edge_1u = $curplot
meas tran vo_max_1u max v(vout) from=20u to=130u
meas tran vo_min_1u min v(vout) from=20u to=130u
let vout_max_1u_mv = vo_max_1u * 1000
let vout_min_1u_mv = vo_min_1u * 1000
echo "vout_max_1u_mv = $&vout_max_1u_mv"
echo "vout_min_1u_mv = $&vout_min_1u_mv"

* 0.3 V sag to 2.3 V
alterparam vfrom=2.6
alterparam vto=2.3
alterparam tedge=1u
reset
save vout
tran 0.2u 130u 0 20n
meas tran vo_pre_sag avg v(vout) from=10u to=20u
meas tran vo_max_sag max v(vout) from=20u to=130u
meas tran vo_min_sag min v(vout) from=20u to=130u
* the larger move, negative when VOUT falls
let rise = vo_max_sag - vo_pre_sag
let fall = vo_pre_sag - vo_min_sag
if fall > rise
  let sag_dev_mv = -fall * 1000
else
  let sag_dev_mv = rise * 1000
end
echo "sag_dev_mv = $&sag_dev_mv"

* waveforms for the datasheet
set numdgt=6
setplot new
let time = vector(651) * 0.2u
setscale time
let vin_10u = interpolate({$edge_10u}.v(vin))
let vout_10u = interpolate({$edge_10u}.v(vout))
let vin_1u = interpolate({$edge_1u}.v(vin))
let vout_1u = interpolate({$edge_1u}.v(vout))
set wr_singlescale
set wr_vecnames
wrdata line.txt vin_10u vout_10u vin_1u vout_1u
.endc
.end
