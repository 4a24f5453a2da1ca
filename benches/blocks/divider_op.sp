divider operating point
.include spice/divider.spice
xd vdd fb 0 divider
vdd vdd 0 1.8
.control
set num_threads=1
op
print v(fb) i(vdd)
.endc
.end
