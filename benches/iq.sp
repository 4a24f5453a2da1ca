azocorereg iq: quiescent current at 0.1 mA, from a transient
.include spice/azocorereg.spice
.include benches/harness.inc

* VIN ramp, EN tied to VIN
vvin vin_src 0 PWL(0 0 20u {vdd})
rvin vin_src vin 0.5
ren vin en 1k

xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
cl vout 0 400p
* always-on logic, 0.1 mA
rl vout 0 18k

.control
set num_threads=1
save vout xdut.vbg i(vvin) i(vnbp)
tran 0.2u 300u 0 0.5u

* after start-up, VIN current less the load's
let ignd = -i(vvin) - v(vout) / 18e3
meas tran iq avg ignd from=280u to=300u
let ibp = -i(vnbp)
meas tran ib avg ibp from=280u to=300u
meas tran vo avg v(vout) from=280u to=300u
meas tran vbg avg v(xdut.vbg) from=280u to=300u

let iq_ua = iq * 1e6
let ibias_ua = ib * 1e6
let vout_op = vo
let vbg_mv = vbg * 1000
echo "iq_ua = $&iq_ua"
echo "ibias_ua = $&ibias_ua"
echo "vout = $&vout_op"
echo "vbg_mv = $&vbg_mv"
.endc
.end
