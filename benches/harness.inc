* reference, 10 kOhm source
vref ref_src 0 1.2
rref ref_src vref 10k

* bias probe
* ibias_ua is read from a copy of the bias unit on NB with its own 1.5 V source, because an
* extracted netlist renumbers device probes and the copy must stay out of I(VIN)
xnbp nbp xdut.nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vnbp nbp 0 1.5

* reference select
* tied to VIN for the specification's rows (refsel = 1); refsel = 0 selects the bandgap
.param refsel=1
erefsel refsel_src 0 vin 0 {refsel}
rrefsel refsel_src refsel 1k
