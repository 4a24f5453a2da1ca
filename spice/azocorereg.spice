* azocorereg: capless PMOS LDO, VIN 2.3 to 3.6 V in, VOUT 1.8 V out, 0.1 to 10 mA into the core's
* own 400 pF. Instances only; each block is its own file in spice/ (the sign-off supplies them).
* Ports: VIN (battery), VSS, EN (VIN-domain level, active high), VREF (1.2 V reference), VOUT.
*
* Loop: VOUT -> divider (FB = VOUT * 2/3) -> ea -> PG -> pass -> VOUT. The pass stage inverts, so
* FB drives the ea's diode-side input. cc is Miller compensation from PG to VOUT (Cc with its
* nulling resistor Rz). enable holds PG at VIN (pass off) until EN is high, the bias is up and
* VIN is good (compared with VREF).
.subckt azocorereg VIN VSS EN VREF VOUT
xen VIN VSS EN VREF NB ENB PG enable
xbias VIN VSS ENB NB bias
xea VIN VSS FB VREF NB PG ea
xpass VIN PG VOUT pass
xcc PG VOUT VSS cc
xboost VIN VSS FB VREF NB PG boost
xdiv VOUT FB VSS divider
cwfb FB VSS 30f
cwpg PG VSS 30f
.ends azocorereg
