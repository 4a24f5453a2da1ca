azocorereg iq: quiescent current at 0.1 mA, from a transient
* VIN ramps 0 -> vdd in 20 us, EN tied to VIN through 1 kOhm, 18 kOhm of load (the core's
* always-on logic, 0.1 mA at 1.8 V). The currents are averaged over 280 to 300 us, after start-up.
*   iq_ua     VIN current less the load's own current, V(VOUT) / 18 kOhm      (quiescent)
*   ibias_ua, vout
.include spice/azocorereg.spice
.include benches/harness.inc
vvin vin_src 0 PWL(0 0 20u {vdd})
rvin vin_src vin 0.5
ren vin en 1k
xdut vin 0 en vref vout azocorereg
cl vout 0 400p
rl vout 0 18k
.control
set num_threads=1
save vout i(vvin) i(vnbp)
tran 0.2u 300u 0 0.5u
let ignd = -i(vvin) - v(vout) / 18e3
meas tran iq avg ignd from=280u to=300u
let ibp = -i(vnbp)
meas tran ib avg ibp from=280u to=300u
meas tran vo avg v(vout) from=280u to=300u
let iq_ua = iq * 1e6
let ibias_ua = ib * 1e6
let vout_op = vo
echo "iq_ua = $&iq_ua"
echo "ibias_ua = $&ibias_ua"
echo "vout = $&vout_op"
.endc
.end
