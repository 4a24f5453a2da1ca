ref supply current: disabled, enabled before RUN, during the ramp, after it, disabled again
.param refsel=1 vbg=1.19
.csparam vdd={vdd}
.include spice/ref.spice
.include spice/bias.spice

vin vin 0 {vdd}
* i(vmi) is the ref block's own supply current
vmi vin vinr 0
venb enbs 0 pwl(0 {vdd} 40u {vdd} 41u 0 165u 0 166u {vdd})
renb enbs enb 1k
xbias vin 0 enb nb bias
vc1 vin c1 0
xc1 c1 nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

vvref vrefs 0 1.2
rvref vrefs vref 10k
vvbg vbgs 0 {vbg}
rvbg vbgs vbg 200k

vsel sels 0 {refsel*vdd}
rsel sels refsel 1k
vrdy rdys 0 pwl(0 0 60u 0 61u {vdd} 165u {vdd} 166u 0)
rrdy rdys rdyr 1k
vrun runs 0 pwl(0 0 80u 0 81u {vdd} 165u {vdd} 166u 0)
rrun runs run 1k

xref vinr 0 enb refsel vref vbg rdyr run nb ref refu refok bgenb ssdone ref
xg1 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xg2 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xg3 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xg4 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58

.save v(ssdone) v(run) i(vmi) i(vc1)

* trapezoidal integration rings on the logic edges
.options method=gear
.control
set num_threads=1
tran 20n 200u 0 20n
let half = vdd/2
let ib = -1
let tdone = -1
let i_dis = -1
let i_wait = -1
let i_ramp = -1
let i_peak = -1
let i_done = -1
let i_off = -1
meas tran ib avg i(vc1) from=70u to=79u
meas tran tdone when v(ssdone)=half rise=1
meas tran i_dis avg i(vmi) from=30u to=40u
meas tran i_wait avg i(vmi) from=70u to=79u
meas tran i_off avg i(vmi) from=190u to=200u
if ib > 0
  let ibias_ua = ib*1e6
  echo "ibias_ua = $&ibias_ua"
end
if i_dis > -1
  let idis_na = i_dis*1e9
  echo "i_disabled_na = $&idis_na (30 to 40 us, after power-up with ENB high)"
end
if i_wait > -1
  let iwait_ua = i_wait*1e6
  echo "i_enabled_before_run_ua = $&iwait_ua (converter and follower settled, waiting for RUN)"
end
if tdone > 0
  let t1 = tdone + 20u
  let t2 = tdone + 40u
  meas tran i_ramp avg i(vmi) from=81u to=$&tdone
  meas tran i_peak max i(vmi) from=81u to=$&tdone
  meas tran i_done avg i(vmi) from=$&t1 to=$&t2
  let iramp_ua = i_ramp*1e6
  let ipeak_ua = i_peak*1e6
  echo "i_ramp_avg_ua = $&iramp_ua  i_ramp_peak_ua = $&ipeak_ua (RUN to SSDONE)"
  if i_done > -1
    let idone_ua = i_done*1e6
    echo "i_after_ramp_ua = $&idone_ua (20 to 40 us after SSDONE)"
  end
end
if i_off > -1
  let ioff_na = i_off*1e9
  echo "i_disabled_again_na = $&ioff_na (25 to 35 us after ENB rises)"
end
.endc
.end
