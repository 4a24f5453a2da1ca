azocorereg dropout: VIN - VOUT at 10 mA where VOUT has fallen 2 % below its value at VIN = 2.3 V
* A 176 Ohm load (10 mA at 1.764 V, so the run stays real when the pass device runs out).
* VIN ramps 2.3 -> 1.72 V at the source over 5.8 ms and is read at the pin. The ramp is a
* transient because a DC sweep here falls back on gmin stepping at nearly every point, which
* resets enable's VIN-good latch; it ends above the latch's 1.68 V take-back, and VOUT is under
* 1.764 V well before that. The crossing is found by tools/dropout.py (post), which prints
* vdo_mv only when VOUT at 2.3 V lies within 1.8 V +- 30 mV and VOUT falls to 98 % of that
* within the ramp. The deck prints ibias_ua and vout at the 2.3 V operating point; the post
* script adds ibias_cross_ua at the crossing.
.include spice/azocorereg.spice
.include benches/harness.inc
vvin vin_src 0 PWL(0 2.3 5.8m 1.72)
rvin vin_src vin 0.5
ren vin en 1k
xdut vin 0 en vref vout azocorereg
cl vout 0 400p
rl vout 0 176
.control
set num_threads=1
op
let ibias_ua = -i(vnbp) * 1e6
let vout_op = v(vout)
echo "ibias_ua = $&ibias_ua"
echo "vout = $&vout_op"
tran 2u 5.8m 0 2u
let ibp = -i(vnbp)
linearize v(vin) v(vout) ibp
wrdata dropout.txt v(vin) v(vout) ibp
.endc
.end
