bias mismatch: unit current of one seeded sample (run with --mc --seed N)
.include spice/bias.spice

vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vin 0.5
vblk vin vinb 0
venb enbs 0 0
renb enbs enb 1k
xb vinb 0 enb nb bias

* six tail copies, the first of them metered alone
vtail vin dt 0
vc1 dt d1 0
xc1 d1 nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc2 dt nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc3 dt nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc4 dt nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc5 dt nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc6 dt nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* enable's sense device
xc7 vin nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

.save i(vc1) i(vtail) i(vblk) v(nb)
.save @m.xb.xm0.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set num_threads=1
tran 20n 20u 0 50n
let icore = @m.xb.xm0.msky130_fd_pr__nfet_g5v0d10v5[id]
* sentinels: a failed meas leaves them as set here, and they are then not printed
let ib = -1
let ic = -1
let iblk = -1
let it = -1
meas tran ib avg i(vc1) from=15e-6 to=20e-6
meas tran ic avg icore from=15e-6 to=20e-6
meas tran iblk avg i(vblk) from=15e-6 to=20e-6
meas tran it avg i(vtail) from=15e-6 to=20e-6
if ib > 0
  let ibias_ua = ib*1e6
  echo "ibias_ua = $&ibias_ua"
end
if ic > 0
  let icore_ua = ic*1e6
  echo "icore_ua = $&icore_ua"
end
if it > 0
  let itail_ua = it*1e6
  echo "itail_ua = $&itail_ua"
end
if iblk > 0
  let iblk_ua = iblk*1e6
  echo "iblock_ua = $&iblk_ua"
end
.endc
.end
