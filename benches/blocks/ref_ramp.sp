ref soft start: RUN rises, REF ramps to the selected reference, the filter resistor reopens
.param refsel=1 vbg=1.19
.csparam refsel={refsel}
.csparam vbg={vbg}
.csparam vdd={vdd}
.include spice/ref.spice
.include spice/bias.spice

vin vin 0 {vdd}
* i(vmi) is the ref block's own supply current
vmi vin vinr 0
venb enbs 0 pwl(0 {vdd} 5u {vdd} 6u 0)
renb enbs enb 1k
xbias vin 0 enb nb bias
* unit copy of NB, for the bias current
vc1 vin c1 0
xc1 c1 nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* references through their source impedance
vvref vrefs 0 1.2
rvref vrefs vref 10k
vvbg vbgs 0 {vbg}
rvbg vbgs vbg 200k

* levels
vsel sels 0 {refsel*vdd}
rsel sels refsel 1k
vrdy rdys 0 pwl(0 0 20u 0 21u {vdd})
rrdy rdys rdyr 1k
vrun runs 0 pwl(0 0 40u 0 41u {vdd})
rrun runs run 1k

xref vinr 0 enb refsel vref vbg rdyr run nb ref refu refok bgenb ssdone ref

* ea input gates on REF
xg1 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xg2 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xg3 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xg4 0 ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58

.save v(ref) v(refu) v(run) v(ssdone) v(vin) v(vref) v(vbg) i(vmi) i(vc1)
.save v(xref.handoff) v(xref.trip) v(xref.x)

* trapezoidal integration rings on the logic edges
.options method=gear
.control
set num_threads=1
tran 20n 1m 0 20n
let half = vdd/2
let ib = -1
let trun = -1
let tdone = -1
let thand = -1
let ttrip = -1
let rend = -1
let uend = -1
meas tran ib avg i(vc1) from=30u to=39u
meas tran trun when v(run)=half rise=1
meas tran ttrip when v(xref.trip)=half rise=1
meas tran thand when v(xref.handoff)=half rise=1
meas tran tdone when v(ssdone)=half rise=1
meas tran rend avg v(ref) from=0.95m to=1m
meas tran uend avg v(refu) from=0.95m to=1m
if ib > 0
  let ibias_ua = ib*1e6
  echo "ibias_ua = $&ibias_ua"
end
if rend > 0
  let ref_settled_v = rend
  let ref_minus_refu_uv = (rend - uend)*1e6
  let ref_minus_vref_mv = (rend - 1.2)*1e3
  let ref_minus_vbg_mv = (rend - vbg)*1e3
  echo "ref_settled_v = $&ref_settled_v"
  echo "ref_minus_refu_uv = $&ref_minus_refu_uv (at 1 ms)"
  echo "ref_minus_vref_mv = $&ref_minus_vref_mv  ref_minus_vbg_mv = $&ref_minus_vbg_mv"
end
if trun > 0
  let r99 = 0.99*rend
  let t99 = -1
  meas tran t99 when v(ref)=r99 rise=1 from=$&trun
  if t99 > 0
    let ramp_us = (t99 - trun)*1e6
    echo "ramp_us = $&ramp_us (RUN at VIN/2 to 99 % of the settled REF)"
  end
  if ttrip > 0
    let trip_us = (ttrip - trun)*1e6
    echo "trip_us = $&trip_us"
  end
  if thand > 0
    let handoff_us = (thand - trun)*1e6
    let rh = -1
    meas tran rh find v(ref) at=$&thand
    let err_handoff_mv = (rh - rend)*1e3
    echo "handoff_us = $&handoff_us  err_handoff_mv = $&err_handoff_mv"
  end
  if tdone > 0
    let ssdone_us = (tdone - trun)*1e6
    let ta = tdone - 0.2u
    let tb = tdone + 2u
    let ra = -1
    let rb = -1
    meas tran ra find v(ref) at=$&ta
    meas tran rb find v(ref) at=$&tb
    let err_ramp_end_mv = (ra - rend)*1e3
    let reopen_move_mv = (rb - ra)*1e3
    echo "ssdone_us = $&ssdone_us"
    echo "err_ramp_end_mv = $&err_ramp_end_mv (REF less settled REF, just before the resistor reopens)"
    echo "reopen_move_mv = $&reopen_move_mv (REF 2 us after against 0.2 us before)"
  end
  * monotonic check: largest fall of REF below its running maximum, from RUN to 20 us after SSDONE
  if tdone > 0
    let vmax = 0
    let dropmax = 0
    let refv = v(ref)
    let tv = time
    let n = length(tv)
    let k = 0
    while k < n
      if tv[k] > trun and tv[k] < tdone + 20u
        if refv[k] > vmax
          let vmax = refv[k]
        end
        if vmax - refv[k] > dropmax
          let dropmax = vmax - refv[k]
        end
      end
      let k = k + 1
    end
    let max_fall_mv = dropmax*1e3
    let overshoot_mv = (vmax - rend)*1e3
    echo "max_fall_mv = $&max_fall_mv  overshoot_mv = $&overshoot_mv"
    let t2 = tdone + 5u
    let umax = -1
    let umin = -1
    meas tran umax max v(refu) from=$&trun to=$&t2
    meas tran umin min v(refu) from=$&trun to=$&t2
    let refu_up_mv = (umax - uend)*1e3
    let refu_down_mv = (uend - umin)*1e3
    echo "refu_up_mv = $&refu_up_mv  refu_down_mv = $&refu_down_mv (REFU's largest excursions, RUN to 5 us after SSDONE)"
  end
end
.endc
.end
