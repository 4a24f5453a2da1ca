.subckt azocorereg VIN VSS EN VREF VOUT
xen VIN VSS EN VREF NB ENB PG enable
xbias VIN VSS ENB NB bias
xea VIN VSS FB VREF NB PG ea
xpass VIN PG VOUT pass
xcc PG VOUT VSS cc
xdiv VOUT FB VSS divider

* wire loads between blocks
cwfb FB VSS 30f
cwpg PG VSS 30f
.ends azocorereg
