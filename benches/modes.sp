azocorereg modes: start-up with EN tied to VIN on a VIN ramp from 0 to vdd
.include spice/azocorereg.spice
.include benches/harness.inc

.param tramp=20u
.csparam tstop={tramp + 300u}
.csparam tmax={min(tramp / 100, 1u)}

* VIN ramp, EN tied to VIN
vvin vin_src 0 PWL(0 0 {tramp} {vdd})
rvin vin_src vin 0.5
ren vin en 1k

xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
cl vout 0 400p
* always-on logic, 0.1 mA
rl vout 0 18k

.control
set num_threads=1
save vin_src en vout
tran $&tmax $&tstop 0 $&tmax
wrdata modes.txt v(vin_src) v(en) v(vout)
.endc
.end
