azocorereg modes_en: an EN low pulse at 5 mA, from regulation
.include spice/azocorereg.spice
.include benches/harness.inc

.param tlow=200n
.param tpulse=150u
.csparam tstop={tpulse + tlow + 250u}

vvin vin_src 0 PWL(0 0 20u {vdd})
rvin vin_src vin 0.5

* EN low at tpulse for tlow
ven en_src 0 PWL(0 0 20u {vdd} {tpulse} {vdd} {tpulse + 10n} 0 {tpulse + tlow} 0 {tpulse + tlow + 10n} {vdd})
ren en_src en 1k

xdut vin 0 en vref refsel 0 0 0 0 0 vout azocorereg
cl vout 0 400p
* 0.1 mA always-on logic and 4.9 mA
rl1 vout 0 18k
rl2 vout 0 367

.control
set num_threads=1
save vin_src en_src vout
tran 20n $&tstop 0 20n
wrdata modes.txt v(vin_src) v(en_src) v(vout)
.endc
.end
