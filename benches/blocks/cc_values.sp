cc values: the compensation capacitor and nulling resistor at one corner
* the devices of spice/cc.spice
xc a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xr b 0 0 sky130_fd_pr__res_high_po w=1.41 l=62
va a 0 dc 0 ac 1
vb b 0 dc 1
.control
set num_threads=1
op
let rz_kohm = -1 / i(vb) / 1e3
echo "rz_kohm = $&rz_kohm"
ac lin 1 1meg 1meg
let cc_pf = imag(-i(va)) / (2 * pi * 1e6) * 1e12
echo "cc_pf = $&cc_pf"
.endc
.end
