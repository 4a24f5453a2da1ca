enable deglitch: EN low pulses of 50 ns, 200 ns, 400 ns and 5 us, then a slow EN ramp
.include spice/enable.spice
vin vin 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 10u {vdd}
+ 100u {vdd} 100.01u 0 100.05u 0 100.06u {vdd}
+ 150u {vdd} 150.01u 0 150.2u 0 150.21u {vdd}
+ 200u {vdd} 200.01u 0 200.4u 0 200.41u {vdd}
+ 250u {vdd} 250.01u 0 255u 0 255.01u {vdd}
+ 300u {vdd} 350u 0 400u {vdd})
ren en_src en 1k
vref vref 0 1.2
xen vin 0 en vref vin nb enb run pg enable
* stand-in bias
xu nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
ib 0 nb 2u
xnbo nb enb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cenb enb 0 30f
cpg pg vin 3p
.control
set num_threads=1
save en_src en vin enb xen.enf xen.ens
tran 5n 400u 0 5n
let enbr = v(enb) / (v(vin) + 1m)
meas tran enb_50n max enbr from=100u to=110u
meas tran enb_200n max enbr from=150u to=160u
meas tran enb_400n max enbr from=200u to=210u
meas tran enb_5u max enbr from=250u to=260u
let half = v(vin) / 2
let end = v(en_src) - half
let enbd = v(enb) - half
meas tran t_en_fall when end=0 fall=1 from=249u
meas tran t_enb_rise when enbd=0 rise=1 from=249u
meas tran t_en_rise when end=0 rise=1 from=254u
meas tran t_enb_fall when enbd=0 fall=1 from=254u
let off_delay_us = (t_enb_rise - t_en_fall) * 1e6
let on_delay_us = (t_enb_fall - t_en_rise) * 1e6
let ensd = v(xen.ens) - half
meas tran enf_low find v(xen.enf) when ensd=0 rise=1 from=300u
meas tran enf_high find v(xen.enf) when ensd=0 fall=1 from=350u
print enb_50n enb_200n enb_400n enb_5u off_delay_us on_delay_us enf_low enf_high
.endc
.end
