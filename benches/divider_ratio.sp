divider ratio error
* VOUT held at 1.8 V, FB unloaded: the tap's error against 8/12 of VOUT.
*   ratio_err_pct   (V(FB)/V(VOUT) - 2/3) / (2/3), in %
vout vout 0 1.8
xdut vout fb 0 divider
.control
set num_threads=1
op
let err = (v(fb) / v(vout) - 2/3) / (2/3) * 100
let current = -i(vout) * 1e6
echo "ratio_err_pct = $&err"
echo "current_ua = $&current"
.endc
.end
