azocorereg window: VOUT over the load range at one VIN
* The sign-off runs it at VIN = 2.3, 3.0 and 3.6 V at every corner. VIN = vdd through 0.5 Ohm,
* EN tied to VIN through 1 kOhm; a current sink swept 0.1 -> 10 mA (VOUT is regulated throughout).
*   vout_dev_mv  max |VOUT - 1.8 V| over the sweep       (output_window)
*   load_reg_mv  VOUT(10 mA) - VOUT(0.1 mA)
*   ibias_ua, vout  at 0.1 mA (the operating point the sweep starts from)
*   tail_vds_mv, vsg3_mv  the ea's tail node and its load's VSG at 10 mA, the end of the sweep
*                         (headroom, DR3: least at ss_cold, VIN = 2.3 V)
* window.txt (load current, VOUT) is the datasheet's load regulation curve (tools/plots.py).
.include spice/azocorereg.spice
.include benches/harness.inc
vvin vin_src 0 {vdd}
rvin vin_src vin 0.5
ren vin en 1k
xdut vin 0 en vref vout azocorereg
cl vout 0 400p
iload vout 0 dc 0.1m
.control
set num_threads=1
op
let ibias_ua = -i(vnbp) * 1e6
let vout_op = v(vout)
echo "ibias_ua = $&ibias_ua"
echo "vout = $&vout_op"
dc iload 0.1m 10m 0.1m
let dev = abs(v(vout) - 1.8)
let vout_dev_mv = vecmax(dev) * 1000
let n = length(v(vout)) - 1
let load_reg_mv = (v(vout)[n] - v(vout)[0]) * 1000
let tail_vds_mv = v(xdut.xea.tail)[n] * 1000
let vsg3_mv = (v(vin)[n] - v(xdut.xea.dn)[n]) * 1000
echo "vout_dev_mv = $&vout_dev_mv"
echo "load_reg_mv = $&load_reg_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "vsg3_mv = $&vsg3_mv"
wrdata window.txt v(vout)
.endc
.end
