ea DC gain at its operating point
vin vin 0 {vdd}

* one bias unit from 2 uA
ibias vin nb 2u
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* REF and FB at 1.2 V
* FB is fed through 66.7 kOhm, the source resistance of the divider's tap
vref vref 0 1.2
rref vref ref 10k
vfb vfb 0 dc 1.2 ac 1
rfb vfb fb 66.7k

xdut vin 0 fb ref nb pg ea
* pass device on PG
xpass vout pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 m=60 ad=14.5 as=14.5 pd=100.58 ps=100.58
vout vout 0 1.8

.control
set num_threads=1

* operating point
op
let pg_op = v(pg)
echo "pg = $&pg_op"

* gain and unity-gain frequency
ac dec 10 0.01 100meg
meas ac gain_db find vdb(pg) at=0.01
meas ac ugf_hz when vdb(pg)=0 fall=1
.endc
.end
