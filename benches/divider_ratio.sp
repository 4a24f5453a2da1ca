divider ratio error

vout vout 0 1.8
xdut vout fb 0 divider

.control
set num_threads=1
op

* error against 2/3, in %
let err = (v(fb) / v(vout) - 2/3) / (2/3) * 100
let current = -i(vout) * 1e6
echo "ratio_err_pct = $&err"
echo "current_ua = $&current"
.endc
.end
