* divider: the feedback divider of azocorereg, VOUT 1.8 V to FB 1.2 V (gain 1.5 from FB to VOUT).
* Ports: VOUT, FB, VSS.
*
* Twelve identical res_high_po units, 4 in series on top and 8 below, so the ratio
* Rbot/(Rtop + Rbot) = 8/12 = 2/3 is set by unit count alone, heads and all; the process and
* temperature shifts of the sheet resistance cancel in the ratio.
* Unit: w = 1.41 um, l = 108 um, about 25 kOhm (325 Ohm/sq body plus its head): 300 kOhm in all
* draws 6 uA at 1.8 V (5.96 uA at tt, benches/blocks/divider_op.sp), the architecture's budget.
* Ratio mismatch, from the kit's res_high_po coefficient 2.06e-2 / sqrt(w*l): 0.167 % a unit;
* sigma(ratio)/ratio = (Rtop/Rall) * 0.167 % * sqrt(1/4 + 1/8) = 0.034 %, 0.6 mV at VOUT
* (budget 0.1 %). The poly body's well terminal b goes to VSS.
* Separate instances: each unit is its own mismatch draw (the kit's mult does not multiply).
.subckt divider VOUT FB VSS
* top: VOUT to FB, four units
xrt1 VOUT t1 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrt2 t1 t2 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrt3 t2 t3 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrt4 t3 FB VSS sky130_fd_pr__res_high_po w=1.41 l=108
* bottom: FB to VSS, eight units
xrb1 FB b1 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb2 b1 b2 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb3 b2 b3 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb4 b3 b4 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb5 b4 b5 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb6 b5 b6 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb7 b6 b7 VSS sky130_fd_pr__res_high_po w=1.41 l=108
xrb8 b7 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=108
* speed-up Cf 1.25 pF across the top, about three times C_FB, so the divider stays flat past
* the loop's crossover: 47.9 -> 57.2 deg at ff_hot and 0.1 mA with seven Cc units (stability
* bench, schematic); the margin then bought one Cc unit less, for 52.1 deg there with six.
* The bottom plate, with its larger stray capacitance, is on VOUT.
xcf FB VOUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends divider
