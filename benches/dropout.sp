azocorereg dropout: VIN - VOUT at 10 mA where VOUT has fallen 2 % below its value at VIN = 2.3 V
.include spice/azocorereg.spice
.include benches/harness.inc

* VIN ramps in a transient because a DC sweep falls back on gmin stepping at nearly every point,
* which resets enable's VIN-good latch. The ramp stops above the latch's 1.68 V take-back.
vvin vin_src 0 PWL(0 2.3 5.8m 1.72)
rvin vin_src vin 0.5
ren vin en 1k

xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
cl vout 0 400p
* 10 mA at 1.764 V from a resistor rather than a sink, to keep the run physical once the pass
* device runs out
rl vout 0 176

.control
set num_threads=1

* operating point at 2.3 V
op
let ibias_ua = -i(vnbp) * 1e6
let vout_op = v(vout)
echo "ibias_ua = $&ibias_ua"
echo "vout = $&vout_op"

* ramp for tools/dropout.py
tran 2u 5.8m 0 2u
let ibp = -i(vnbp)
linearize v(vin) v(vout) ibp
wrdata dropout.txt v(vin) v(vout) ibp
.endc
.end
