ref select latch: REFSEL toggled while enabled, then taken at the next enable
.param vref=1.2 vbg=1.18
.csparam vdd={vdd}
.csparam vref={vref}
.csparam vbg={vbg}
.include spice/ref.spice
.include spice/bias.spice

vin vin 0 {vdd}
* enabled 5 to 150 us and from 170 us
venb enbs 0 pwl(0 {vdd} 5u {vdd} 6u 0 150u 0 151u {vdd} 170u {vdd} 171u 0)
renb enbs enb 1k
xbias vin 0 enb nb bias

vvref vrefs 0 {vref}
rvref vrefs vref 10k
vvbg vbgs 0 {vbg}
rvbg vbgs vbg 200k

* REFSEL high at power-up, low at 100 us while enabled, high again at 260 us while enabled
vsel sels 0 pwl(0 {vdd} 100u {vdd} 101u 0 260u 0 261u {vdd})
rsel sels refsel 1k
* the bandgap is off while REFSEL is taken high, ready again 15 us into the second enable
vrdy rdys 0 pwl(0 0 185u 0 186u {vdd})
rrdy rdys rdyr 1k
vrun runs 0 pwl(0 0 30u 0 31u {vdd} 150u {vdd} 151u 0 200u 0 201u {vdd})
rrun runs run 1k

xref vin 0 enb refsel vref vbg rdyr run nb ref refu refok bgenb ssdone ref
xg1 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xg2 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xg3 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xg4 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58

.save v(ref) v(refu) v(refok) v(bgenb) v(ssdone) v(xref.sel)

* trapezoidal integration rings on the logic edges
.options method=gear
.control
set num_threads=1
tran 20n 300u 0 20n
* REF, REFU, SEL, BGENB, REFOK and SSDONE at named points
let tp = vector(8)
let tp[0] = 25u
let tp[1] = 99u
let tp[2] = 145u
let tp[3] = 165u
let tp[4] = 180u
let tp[5] = 195u
let tp[6] = 259u
let tp[7] = 299u
let k = 0
echo "t_us   ref_v    refu_v   sel  bgenb  refok  ssdone   (logic as fractions of VIN)"
while k < 8
  let t0 = tp[k]
  meas tran r find v(ref) at=$&t0
  meas tran u find v(refu) at=$&t0
  meas tran s find v(xref.sel) at=$&t0
  meas tran b find v(bgenb) at=$&t0
  meas tran o find v(refok) at=$&t0
  meas tran d find v(ssdone) at=$&t0
  let tus = t0*1e6
  let sf = floor(s/vdd*100 + 0.5)/100
  let bf = floor(b/vdd*100 + 0.5)/100
  let of = floor(o/vdd*100 + 0.5)/100
  let df = floor(d/vdd*100 + 0.5)/100
  let r = floor(r*1e5 + 0.5)/1e5
  let u = floor(u*1e5 + 0.5)/1e5
  echo "$&tus $&r $&u $&sf $&bf $&of $&df"
  let k = k + 1
end
* REF across each REFSEL change made while enabled
meas tran ra find v(ref) at=99u
meas tran rb find v(ref) at=145u
meas tran rc find v(ref) at=259u
meas tran rd find v(ref) at=299u
meas tran rmin1 min v(ref) from=99u to=145u
meas tran rmax1 max v(ref) from=99u to=145u
meas tran rmin2 min v(ref) from=259u to=299u
meas tran rmax2 max v(ref) from=259u to=299u
let move1_uv = (rb - ra)*1e6
let span1_uv = (rmax1 - rmin1)*1e6
let move2_uv = (rd - rc)*1e6
let span2_uv = (rmax2 - rmin2)*1e6
echo "refsel_low_while_enabled: ref_move_uv = $&move1_uv  ref_span_uv = $&span1_uv (99 to 145 us)"
echo "refsel_high_while_enabled: ref_move_uv = $&move2_uv  ref_span_uv = $&span2_uv (259 to 299 us)"
let first_mv = (ra - vref)*1e3
let second_mv = (rd - vbg)*1e3
echo "first_enable: ref_minus_vref_mv = $&first_mv  second_enable: ref_minus_vbg_mv = $&second_mv"
.endc
.end
