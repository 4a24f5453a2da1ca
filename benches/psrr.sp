azocorereg psrr: supply rejection at 5 mA
* VIN = vdd through 0.5 Ohm with an AC ripple on the source; the ratio is taken at the pins,
* VOUT over VIN. EN tied to VIN through 1 kOhm, a 5 mA sink.
*   psrr_10k_db  -20 log10 |v(vout)/v(vin)| at 10 kHz            (psrr)
*   psrr_1k_db, psrr_100k_db; ibias_ua, vout at the operating point
* psrr.txt (frequency, PSRR in dB) is the datasheet's curve (tools/plots.py).
.include spice/azocorereg.spice
.include benches/harness.inc
vvin vin_src 0 dc {vdd} ac 1
rvin vin_src vin 0.5
ren vin en 1k
xdut vin 0 en vref vout azocorereg
cl vout 0 400p
iload vout 0 5m
.control
set num_threads=1
op
let ibias_ua = -i(vnbp) * 1e6
let vout_op = v(vout)
echo "ibias_ua = $&ibias_ua"
echo "vout = $&vout_op"
ac dec 50 10 10meg
let rej = -db(v(vout) / v(vin))
meas ac r1k find rej at=1e3
meas ac r10k find rej at=1e4
meas ac r100k find rej at=1e5
echo "psrr_1k_db = $&r1k"
echo "psrr_10k_db = $&r10k"
echo "psrr_100k_db = $&r100k"
wrdata psrr.txt rej
.endc
.end
