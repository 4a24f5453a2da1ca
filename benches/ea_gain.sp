ea DC gain at its operating point
* FB and REF both at 1.2 V, REF through the bench's 10 kOhm and FB through the divider's
* 67 kOhm, NB from 2 uA into one diode-connected bias unit (the bias block's w = 20 l = 4 nfet),
* PG loaded by a copy of the pass device with VOUT held at 1.8 V, VIN = vdd.
*   gain_db   |v(pg)/v(fb)| at 0.01 Hz, in dB
*   ugf_hz    where that gain falls through 0 dB
vin vin 0 {vdd}
ibias vin nb 2u
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vref vref 0 1.2
rref vref ref 10k
vfb vfb 0 dc 1.2 ac 1
rfb vfb fb 66.7k
xdut vin 0 fb ref nb pg ea
xpass vout pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 m=60 ad=14.5 as=14.5 pd=100.58 ps=100.58
vout vout 0 1.8
.control
set num_threads=1
op
let pg_op = v(pg)
echo "pg = $&pg_op"
ac dec 10 0.01 100meg
meas ac gain_db find vdb(pg) at=0.01
meas ac ugf_hz when vdb(pg)=0 fall=1
.endc
.end
