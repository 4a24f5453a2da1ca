* harness: the pieces every regulator bench shares. Included by the decks in benches/.
* VREF: the bench's 1.2 V reference through 10 kOhm (the specification's source impedance).
vref ref_src 0 1.2
rref ref_src vref 10k
* Bias probe (ibias_ua = -i(vnbp)): a copy of the bias block's unit device (nfet_g5v0d10v5 w=20 l=4, as the ea's tail
* units are) on the NB net, fed from its own 1.5 V source, so that ibias_ua reads the unit current
* at a net (no device probes, which an extracted netlist renumbers) and adds nothing to I(VIN).
xnbp nbp xdut.nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vnbp nbp 0 1.5
