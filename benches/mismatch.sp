azocorereg mismatch: untrimmed output error and the amplifier's offset at 5 mA
* One sample a run (the sign-off sets the seed and the kit's mismatch). VIN = vdd through 0.5 Ohm,
* EN tied to VIN through 1 kOhm, a 5 mA sink. From the operating point, a short transient
* (60 us) whose last 10 us are averaged, so a wrong operating point shows as a moving VOUT.
*   vout_err_mv  VOUT - 1.8 V                 (output_error, 3 sigma about the mean)
*   vos_mv       V(FB) - V(VREF)              (offset, the amplifier's input-referred error)
*   ibias_ua, vout
.include spice/azocorereg.spice
.include benches/harness.inc
vvin vin_src 0 {vdd}
rvin vin_src vin 0.5
ren vin en 1k
xdut vin 0 en vref vout azocorereg
cl vout 0 400p
iload vout 0 5m
.control
set num_threads=1
save vout vref xdut.fb i(vnbp)
tran 0.2u 60u 0 0.5u
meas tran vo avg v(vout) from=50u to=60u
meas tran vo_a avg v(vout) from=40u to=45u
let vos = v(xdut.fb) - v(vref)
meas tran fb avg vos from=50u to=60u
let ibp = -i(vnbp)
meas tran ib avg ibp from=50u to=60u
let vout_err_mv = (vo - 1.8) * 1000
let vos_mv = fb * 1000
let drift_mv = (vo - vo_a) * 1000
let ibias_ua = ib * 1e6
let vout_op = vo
echo "vout_err_mv = $&vout_err_mv"
echo "vos_mv = $&vos_mv"
echo "drift_mv = $&drift_mv"
echo "ibias_ua = $&ibias_ua"
echo "vout = $&vout_op"
.endc
.end
