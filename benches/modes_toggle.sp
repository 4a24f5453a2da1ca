azocorereg modes_toggle: EN toggled slowly, then chattering, at 5 mA
.include spice/azocorereg.spice
.include benches/harness.inc

vvin vin_src 0 PWL(0 0 20u {vdd})
rvin vin_src vin 0.5

* 10 us toggles, 300 ns chatter, then 2 us toggles
ven en_src 0 PWL(0 0 20u {vdd} 150u {vdd}
+ 150.01u 0 160u 0 160.01u {vdd} 170u {vdd} 170.01u 0 180u 0 180.01u {vdd} 190u {vdd}
+ 190.01u 0 200u 0 200.01u {vdd} 220u {vdd}
+ 220.01u 0 220.3u 0 220.31u {vdd} 220.6u {vdd} 220.61u 0 220.9u 0 220.91u {vdd} 221.2u {vdd}
+ 221.21u 0 221.5u 0 221.51u {vdd} 221.8u {vdd} 221.81u 0 222.1u 0 222.11u {vdd} 222.4u {vdd}
+ 222.41u 0 222.7u 0 222.71u {vdd} 240u {vdd}
+ 240.01u 0 242u 0 242.01u {vdd} 244u {vdd} 244.01u 0 246u 0 246.01u {vdd} 248u {vdd}
+ 248.01u 0 250u 0 250.01u {vdd})
ren en_src en 1k

xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
cl vout 0 400p
* 0.1 mA always-on logic and 4.9 mA
rl1 vout 0 18k
rl2 vout 0 367

.control
set num_threads=1
save vin_src en_src vout
tran 20n 500u 0 20n
wrdata modes.txt v(vin_src) v(en_src) v(vout)
.endc
.end
