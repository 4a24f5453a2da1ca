azocorereg modes_brownout: VIN dips to 1.4 V and returns, EN tied to VIN, 0.1 mA
.include spice/azocorereg.spice
.include benches/harness.inc
vvin vin_src 0 PWL(0 0 20u {vdd} 150u {vdd} 170u 1.4 220u 1.4 240u {vdd})
rvin vin_src vin 0.5
ren vin en 1k
xdut vin 0 en vref vout azocorereg
cl vout 0 400p
rl vout 0 18k
.control
set num_threads=1
save vin_src en vout
tran 50n 500u 0 50n
wrdata modes.txt v(vin_src) v(en) v(vout)
.endc
.end
