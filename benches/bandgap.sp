azocorereg bandgap: start-up on a 1 us VIN ramp, the untrimmed output and the bandgap's supply current
vvin vin_src 0 PWL(0 0 1u {vdd})
rvin vin_src vin 0.5

* code 0, the bandgap selected, the soft start held
xdut vin 0 bgenb 0 0 0 0 0 vbg rdyr bandgap
* the selector is fed apart, so that its current while it waits for RUN is not counted
vref_in vin vin_ref 0
xref vin_ref 0 0 0 vref vbg rdyr 0 0 ref refu refok bgenb ssdone ref
vref vref 0 1.2

.csparam vhalf={vdd / 2}

.control
set num_threads=1
save vin vbg rdyr i(vvin) i(vref_in)
tran 20n 60u 0 20n

* ready, from VIN reaching 2.0 V to RDYR's last rise; below about 1.2 V no logic level holds
meas tran t_vin when v(vin)=2.0 rise=1
meas tran t_rdy when v(rdyr)=$&vhalf rise=last
meas tran vbg_end avg v(vbg) from=50u to=60u
let ivin = -i(vvin) - i(vref_in)
meas tran i_end avg ivin from=50u to=60u

let t_ready_us = (t_rdy - t_vin) * 1e6
let vbg_mv = vbg_end * 1000
let ivin_ua = i_end * 1e6
echo "t_ready_us = $&t_ready_us"
echo "vbg_mv = $&vbg_mv"
echo "ivin_ua = $&ivin_ua"
.endc
.end
