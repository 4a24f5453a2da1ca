bias disabled: running core switched off by ENB, held off, then enabled again
.param ton=80u tstop=110u
.csparam ton={ton}
.csparam tstop={tstop}
.include spice/bias.spice

vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vin 0.5
vblk vin vinb 0
venb enbs 0 pwl(0 0 30u 0 31u {vdd} {ton} {vdd} {ton+1u} 0)
renb enbs enb 1k
xb vinb 0 enb nb bias

* seven unit copies on NB
vc1 vin d1 0
xc1 d1 nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc2 vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc3 vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc4 vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc5 vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc6 vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc7 vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

.save i(vc1) i(vblk) v(nb) v(enb) v(xb.pb) v(xb.x)
.save @m.xb.xmsi.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
set num_threads=1
tran 20n $&tstop 0 50n
let isu = @m.xb.xmsi.msky130_fd_pr__pfet_g5v0d10v5[id]
let ta = 60e-6
let tb = ton - 2e-6
let t1 = tstop - 5e-6
* sentinels: a failed meas leaves them as set here, and they are then not printed
let ion = -1
let vnbo = -1
let iblko = -1
let isuo = 1
let ioff = -1
let vxo = -1
let ib = -1
meas tran ion avg i(vc1) from=25e-6 to=30e-6
meas tran vnbo avg v(nb) from=$&ta to=$&tb
meas tran iblko avg i(vblk) from=$&ta to=$&tb
meas tran ioff avg i(vc1) from=$&ta to=$&tb
meas tran isuo avg isu from=$&ta to=$&tb
meas tran vxo avg v(xb.x) from=$&ta to=$&tb
meas tran ib avg i(vc1) from=$&t1 to=$&tstop
if ion > 0
  let ion_ua = ion*1e6
  echo "ibias_before_ua = $&ion_ua (running, before ENB rises)"
end
if vnbo > -0.5
  let vnbo_mv = vnbo*1e3
  echo "vnb_off_mv = $&vnbo_mv"
end
if iblko > -1
  let iblko_na = iblko*1e9
  echo "iblock_off_na = $&iblko_na (block supply current while disabled)"
end
if ioff > -1
  let ioff_pa = ioff*1e12
  echo "iunit_off_pa = $&ioff_pa (one unit copy while disabled)"
end
if isuo < 0.5
  let isuo_pa = isuo*1e12
  echo "istartup_off_pa = $&isuo_pa (injector while disabled)"
end
if vxo > -0.5
  let vxo_mv = vxo*1e3
  echo "vx_off_mv = $&vxo_mv"
end
if ib > 0
  let ibias_ua = ib*1e6
  echo "ibias_ua = $&ibias_ua (after re-enable)"
end
.endc
.end
