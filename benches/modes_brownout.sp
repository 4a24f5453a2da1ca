azocorereg modes_brownout: VIN dips to vlo and returns, EN tied to VIN, 0.1 mA
.include spice/azocorereg.spice
.include benches/harness.inc

* VIN dips to vlo from 170 to 220 us
* at 1.4 V the VIN-good latch resets, while at 1.7 V it stays set and the loop waits in dropout
.param vlo=1.4 tret=10u
vvin vin_src 0 PWL(0 0 20u {vdd} 150u {vdd} 170u {vlo} 220u {vlo} {220u + tret} {vdd})
rvin vin_src vin 0.5
ren vin en 1k

xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
cl vout 0 400p
* always-on logic, 0.1 mA
rl vout 0 18k

.control
set num_threads=1
save vin_src en vout
tran 50n 500u 0 50n
wrdata modes.txt v(vin_src) v(en) v(vout)
.endc
.end
