.subckt azocorereg VIN VSS EN VREF REFSEL T0 T1 T2 T3 T4 VOUT
xen VIN VSS EN REFU REFOK NB ENB RUN PG enable
xbias VIN VSS ENB NB bias
xbg VIN VSS BGENB T0 T1 T2 T3 T4 VBG RDYR bandgap
xref VIN VSS ENB REFSEL VREF VBG RDYR RUN NB REF REFU REFOK BGENB SSDONE ref
xea VIN VSS FB REF NB PG ea
xpass VIN PG VOUT pass
xcc PG VOUT VSS cc
xdiv VOUT FB VSS divider

* wire loads between blocks
cwfb FB VSS 30f
cwpg PG VSS 30f
cwref REF VSS 30f
cwrefu REFU VSS 20f
cwvbg VBG VSS 20f
.ends azocorereg
