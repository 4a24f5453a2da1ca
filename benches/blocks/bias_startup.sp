bias start-up: VIN ramp, ENB held high then released, unit current at the end
.param tr=20u ten=50u en0=1 tstop=100u
.csparam tr={tr}
.csparam ten={ten}
.csparam en0={en0}
.csparam tstop={tstop}
.include spice/bias.spice

vsup vsup 0 pwl(0 0 {tr} {vdd})
rsup vsup vin 0.5
* block supply, without the copies
vblk vin vinb 0
venb enbs 0 pwl(0 0 {tr} {vdd*en0} {ten} {vdd*en0} {ten+1u} 0)
renb enbs enb 1k
xb vinb 0 enb nb bias

* tail copies on NB
vc1 vin d1 0
xc1 d1 nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc2 vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc3 vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc4 vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc5 vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc6 vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* enable's sense device
xc7 vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

.save i(vc1) i(vblk) v(nb) v(enb) v(vin) v(xb.pb) v(xb.nr) v(xb.x) v(xb.p3) v(xb.p4)
.save @m.xb.xmsi.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xb.xm0.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set num_threads=1
tran 20n $&tstop 0 50n
let isu = @m.xb.xmsi.msky130_fd_pr__pfet_g5v0d10v5[id]
let icore = @m.xb.xm0.msky130_fd_pr__nfet_g5v0d10v5[id]
let vds2 = v(xb.pb) - v(xb.nr)
let vsd4 = v(vin) - v(xb.p4)
let vsd4c = v(xb.p4) - v(nb)
let t1 = tstop - 5e-6
* sentinels: a failed meas leaves them as set here, and they are then not printed
let ib = -1
let ic = -1
let iblk = -1
let vnbe = -1
let vd2 = -1
let vs4 = -1
let vnr = -1
let vs4c = -1
let isua = -1
let isupk = -1
meas tran ib avg i(vc1) from=$&t1 to=$&tstop
meas tran ic avg icore from=$&t1 to=$&tstop
meas tran iblk avg i(vblk) from=$&t1 to=$&tstop
meas tran vnbe avg v(nb) from=$&t1 to=$&tstop
meas tran vd2 avg vds2 from=$&t1 to=$&tstop
meas tran vnr avg v(xb.nr) from=$&t1 to=$&tstop
meas tran vs4 avg vsd4 from=$&t1 to=$&tstop
meas tran vs4c avg vsd4c from=$&t1 to=$&tstop
meas tran isua avg isu from=$&t1 to=$&tstop
meas tran isupk max isu from=0 to=$&tstop
if ib > 0
  let ibias_ua = ib*1e6
  echo "ibias_ua = $&ibias_ua"
  let i90 = 0.9*ib
  let t90 = -1
  if en0 > 0.5
    meas tran t90 when i(vc1)=$&i90 rise=1 td=$&ten
    let tref = ten
  else
    meas tran t90 when i(vc1)=$&i90 rise=1
    let tref = 0
  end
  if t90 > 0
    let tstart_us = (t90 - tref)*1e6
    echo "tstart_us = $&tstart_us (to 90 % of the final unit current, from the ENB edge or t = 0)"
  end
end
if ic > 0
  let icore_ua = ic*1e6
  echo "icore_ua = $&icore_ua (M0, the diode unit at NB)"
end
if iblk > 0
  let iblk_ua = iblk*1e6
  echo "iblock_ua = $&iblk_ua (block supply current, without the copies)"
end
if vnbe > -0.5
  echo "vnb_v = $&vnbe"
end
if vd2 > -0.5
  echo "vds_m2_v = $&vd2"
end
if vnr > -0.5
  let vnr_mv = vnr*1e3
  echo "vnr_mv = $&vnr_mv (I*R across R)"
end
if vs4 > -0.5
  echo "vsd_m4_v = $&vs4"
end
if vs4c > -0.5
  echo "vsd_m4c_v = $&vs4c"
end
if isua > -0.5
  let isu_na = isua*1e9
  echo "istartup_end_na = $&isu_na (injector current over the last 5 us)"
end
if isupk > -0.5
  let isupk_ua = isupk*1e6
  echo "istartup_peak_ua = $&isupk_ua"
end
* disabled window
if en0 > 0.5
  let ta = ten - 15e-6
  let tb = ten - 1e-6
  let vnbo = -1
  let iblko = -1
  meas tran vnbo avg v(nb) from=$&ta to=$&tb
  meas tran iblko avg i(vblk) from=$&ta to=$&tb
  if vnbo > -0.5
    let vnbo_mv = vnbo*1e3
    echo "vnb_off_mv = $&vnbo_mv"
  end
  if iblko > -1
    let iblko_na = iblko*1e9
    echo "iblock_off_na = $&iblko_na"
  end
end
.endc
.end
