* test input: a top with one ea on FB
.subckt azocorereg VIN VSS EN VREF VOUT
xen VIN VSS EN NB ENB PG enable
xbias VIN VSS ENB NB bias
xea VIN VSS FB VREF NB PG ea
xpass VIN PG VOUT pass
xcc PG VOUT VSS cc
xdiv VOUT FB VSS divider
.ends azocorereg
