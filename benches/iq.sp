azocorereg iq: quiescent current at 0.1 mA, from a transient
* VIN ramps 0 -> vdd in 20 us, EN tied to VIN through 1 kOhm, a 0.1 mA sink (the core's
* always-on logic). The VIN current is averaged over 280 to 300 us, after start-up.
*   iq_ua     VIN current less the 0.1 mA load                     (quiescent)
*   ibias_ua, vout
.include spice/azocorereg.spice
.include benches/harness.inc
vvin vin_src 0 PWL(0 0 20u {vdd})
rvin vin_src vin 0.5
ren vin en 1k
xdut vin 0 en vref vout azocorereg
cl vout 0 400p
iload vout 0 0.1m
.control
set num_threads=1
save vout i(vvin) i(vnbp)
tran 0.2u 300u 0 0.5u
let ivin = -i(vvin)
meas tran iv avg ivin from=280u to=300u
let ibp = -i(vnbp)
meas tran ib avg ibp from=280u to=300u
meas tran vo avg v(vout) from=280u to=300u
let iq_ua = (iv - 0.1e-3) * 1e6
let ibias_ua = ib * 1e6
let vout_op = vo
echo "iq_ua = $&iq_ua"
echo "ibias_ua = $&ibias_ua"
echo "vout = $&vout_op"
.endc
.end
