azocorereg modes_vgood: the VIN at which the hold lets PG go and takes it back, EN tied to VIN
.include spice/azocorereg.spice
.include benches/harness.inc

.csparam tfall={(vdd - 1.5) / 1e4}

* VIN down to 1.5 V and back at 10 mV/us, slow against the comparators' 2 us lag
vvin vin_src 0 PWL(0 0 20u {vdd} 60u {vdd} {60u + (vdd - 1.5) / 1e4} 1.5 {80u + (vdd - 1.5) / 1e4} 1.5 {80u + 2 * (vdd - 1.5) / 1e4} {vdd})
rvin vin_src vin 0.5
ren vin en 1k

xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
cl vout 0 400p
* always-on logic, 0.1 mA
rl vout 0 18k

.control
set num_threads=1
let tstop = 100u + 2 * tfall
tran 200n $&tstop 0 200n

* the hold is on while HG is low
meas tran t_back when v(xdut.run)=0.8 fall=last
meas tran t_go when v(xdut.run)=0.8 rise=last
meas tran vin_back find v(vin) at=t_back
meas tran vin_go find v(vin) at=t_go

let vin_takeback_mv = vin_back * 1000
let vin_release_mv = vin_go * 1000
echo "vin_takeback_mv = $&vin_takeback_mv"
echo "vin_release_mv = $&vin_release_mv"
.endc
.end
