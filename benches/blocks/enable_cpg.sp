enable: capacitance the hold device adds to PG, ready (hold off) and disabled (hold on)
.include spice/enable.spice
.param ven=1 vsh=0
vin vin 0 {vdd}
ven en 0 {ven*vdd}
vref vref 0 1.2
xen vin 0 en vref vin nb enb run pg enable
* stand-in bias
xu nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
ib 0 nb 2u
xnbo nb enb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PG at its working level, with 1 V of AC
vpg pg 0 dc {vdd-1.2+vsh} ac 1
* second copy for the capacitance on NB
xen2 vin 0 en vref vin nb2 enb2 run2 pg2 enable
enb2 nb2x 0 nb 0 1
vnb2 nb2 nb2x dc 0 ac 0
vpg2 pg2 0 {vdd-1.2}
.control
set num_threads=1
op
print v(run) v(pg) v(nb)
ac lin 1 1meg 1meg
let cpg_ready = -imag(i(vpg))/(2*pi*1e6)
print cpg_ready
alter vnb2 acmag = 1
alter vpg acmag = 0
ac lin 1 1meg 1meg
let cnb_ready = -imag(i(vnb2))/(2*pi*1e6)
print cnb_ready
alter vnb2 acmag = 0
alter vpg acmag = 1
alterparam ven=0
alterparam vsh=1.1
reset
op
print v(run) v(pg)
ac lin 1 1meg 1meg
let cpg_disabled = -imag(i(vpg))/(2*pi*1e6)
print cpg_disabled
.endc
.end
