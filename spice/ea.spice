* ea: error amplifier of azocorereg
* NMOS pair, PMOS mirror load, NMOS tail mirrored from NB. The pass stage inverts, so FB drives
* the diode side. Matched devices are separate unit instances: the kit's mult does not multiply
* current, and copies made with m share one mismatch draw. Junctions: as = ad = 0.29 W,
* ps = pd = 2 W + 0.58 um. Block figures are schematic, from benches/blocks/ea_op.sp and
* ea_noise_l3.sp at the 5 mA point with VOUT held at 1.8 V; regulator figures are from
* `signoff sim signoff/azocorereg.toml BENCH`, with the drawn ea extracted.
.subckt ea VIN VSS FB REF NB PG

* input pair
* Sized for offset, not headroom: gm/ID 16 at L = 1 um would need only 12 um^2 a side, about
* 3.3 mV of pair sigma. Four 35 x 3.5 um units a side (490 um^2) give 0.52 mV by Pelgrom with
* the kit's 8.2 mV um. Area went in as length, since width loads FB and dn: 1.5 times the area
* cost 3.9 deg of phase margin at ff_hot, 0.1 mA as width and 2.4 deg as length.
* ID/W 0.042 uA/um, weak inversion, gm/ID 18.7 /V at tt.
xm1a dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1b dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1c dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm1d dn FB tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2a PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2b PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2c PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58
xm2d PG REF tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=3.5 ad=10.15 as=10.15 pd=70.58 ps=70.58

* mirror load
* L3 = 5 um from .noise and offset: at W3 = 12 um the loads carry 7.0 % of the 1/f power at
* 10 Hz (10.9 % at L3 = 4, 4.8 % at 6, W/L kept) and 0.60 mV of offset by Pelgrom.
* W3 sets the diode's VSG against the pass device's VSG at 5 mA, since PG sits there and the
* difference over the first stage's gain is a systematic offset: 0.36 mV at tt with
* 3.75 um loads, 0.18 mV at 12 um (VSG3 1.19 V, 97 mV above the pass device's).
* Wider loads match better but the diode node then recovers slowly after a start-up or a
* VIN ramp, while M1 is off and dn sits near VIN: 30 um loads peaked at 1907 mV on a 7 us
* ramp at ff_hot, 12 um at 1869 mV (modes bench), against 1900 mV.
* Mirror pole 17 MHz, gm3/gm1 0.55.
xm3a dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3b dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3c dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3d dn dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4a PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4b PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4c PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4d PG dn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail
* Six copies of the bias unit, 11.7 uA at tt, weak inversion: VDS,sat 72 mV at ss_cold against a
* 211 mV tail node (ea_op).
xm5a tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5b tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5c tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5d tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5e tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5f tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ea
