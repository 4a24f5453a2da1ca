ea input offset over mismatch, one seed a run
* ib 1.6u at ss_cold, 2.6u at ff_hot
.param ib=2u
.include spice/ea.spice
.include spice/pass.spice
vin vin 0 {vdd}
ibias vin nb {ib}
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vref refs 0 1.2
rref refs ref 10k
vfb fb 0 1.2
xea vin 0 fb ref nb pg ea
xpass vin pg vout pass
vout vout 0 1.8
.control
set num_threads=1
dc vfb 1.185 1.215 0.00001
meas dc fb5 when i(vout)=5m
let fbset = fb5
alter vfb dc = fbset
op
let ipass_ma = i(vout)*1e3
let vos_mv = (v(fb) - v(ref))*1e3
echo RESULT vos_mv $&vos_mv ipass_ma $&ipass_ma pg_v $&v(pg)
.endc
.end
