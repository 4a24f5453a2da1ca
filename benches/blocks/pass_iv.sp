pass device: one finger's current at the dropout point
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
vs s 0 2.3
vg g 0 0.5
vd d 0 2.1
.control
set num_threads=1
dc vg 0.3 1.5 0.05
let ifinger = i(vd)
meas dc i_vsg15 find ifinger at=0.8
meas dc i_vsg18 find ifinger at=0.5
let finger_ma_vsg15 = i_vsg15 * 1e3
let finger_ma_vsg18 = i_vsg18 * 1e3
echo "finger_ma_vsg15 = $&finger_ma_vsg15"
echo "finger_ma_vsg18 = $&finger_ma_vsg18"
.endc
.end
