azocorereg mismatch: untrimmed output error and the amplifier's offset at 5 mA
.include spice/azocorereg.spice
.include benches/harness.inc
.include benches/running.inc

vvin vin_src 0 {vdd}
rvin vin_src vin 0.5
ren vin en 1k

* the sign-off sets the mismatch and its seed, one sample a run
xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
cl vout 0 400p
iload vout 0 5m

.control
set num_threads=1
save vout vref xdut.fb i(vnbp)
* VOUT is averaged at the end of a short transient from the operating point, so that a wrong
* operating point shows as drift (drift_mv, 40 to 45 us against the last 10 us)
tran 0.2u 60u 0 0.5u
meas tran vo avg v(vout) from=50u to=60u
meas tran vo_a avg v(vout) from=40u to=45u
* input-referred offset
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
