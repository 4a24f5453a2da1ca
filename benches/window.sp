azocorereg window: VOUT over the load range at one VIN
.include spice/azocorereg.spice
.include benches/harness.inc
.include benches/running.inc

vvin vin_src 0 {vdd}
rvin vin_src vin 0.5
ren vin en 1k

xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
cl vout 0 400p
iload vout 0 dc 0.1m

.control
set num_threads=1

* operating point at 0.1 mA
op
let ibias_ua = -i(vnbp) * 1e6
let vout_op = v(vout)
echo "ibias_ua = $&ibias_ua"
echo "vout = $&vout_op"

* load sweep to 10 mA
dc iload 0.1m 10m 0.1m
let dev = abs(v(vout) - 1.8)
let vout_dev_mv = vecmax(dev) * 1000
let n = length(v(vout)) - 1
let load_reg_mv = (v(vout)[n] - v(vout)[0]) * 1000
* ea tail and load headroom at 10 mA
let tail_vds_mv = v(xdut.xea.tail)[n] * 1000
let vsg3_mv = (v(vin)[n] - v(xdut.xea.dn)[n]) * 1000
echo "vout_dev_mv = $&vout_dev_mv"
echo "load_reg_mv = $&load_reg_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "vsg3_mv = $&vsg3_mv"

* load regulation curve
wrdata window.txt v(vout)
.endc
.end
