azocorereg psrr: supply rejection at 5 mA
.include spice/azocorereg.spice
.include benches/harness.inc
.include benches/running.inc

* ripple on the supply source
vvin vin_src 0 dc {vdd} ac 1
rvin vin_src vin 0.5
ren vin en 1k

xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
cl vout 0 400p
iload vout 0 5m

.control
set num_threads=1

* operating point
op
let ibias_ua = -i(vnbp) * 1e6
let vout_op = v(vout)
let sel = v(xdut.xref.sel) / v(vin)
echo "ibias_ua = $&ibias_ua"
echo "sel = $&sel"
echo "vout = $&vout_op"

* rejection at the pins
ac dec 50 10 10meg
let rej = -db(v(vout) / v(vin))
meas ac r1k find rej at=1e3
meas ac r10k find rej at=1e4
meas ac r100k find rej at=1e5
echo "psrr_1k_db = $&r1k"
echo "psrr_10k_db = $&r10k"
echo "psrr_100k_db = $&r100k"

* datasheet curve
wrdata psrr.txt rej
.endc
.end
