bandgap rejection: VIN to VBG and to the filtered node at 10 kHz
.include spice/bandgap.spice

vsup vsup 0 dc {vdd} ac 1
rsup vsup vin 0.5
venb enb 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xbg vin 0 enb t0 t1 t2 t3 t4 vbg rdyr bandgap

* the ref block's filter, 3.7 MOhm into 50 pF
xrf1 vbg rf VSS sky130_fd_pr__res_high_po w=0.35 l=2005
xrf2 rf ref VSS sky130_fd_pr__res_high_po w=0.35 l=2005
xcf ref 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
vss vss 0 0

.control
set num_threads=1
op
let iua = -i(vsup)*1e6
let vbgmv = v(vbg)*1e3
echo "isup_ua = $&iua (operating point)"
echo "vbg_mv = $&vbgmv"
ac dec 20 10 1e6
let rv = -db(v(vbg)/v(vin))
let rr = -db(v(ref)/v(vin))
meas ac psrr_vbg_10k find rv at=10e3
meas ac psrr_ref_10k find rr at=10e3
meas ac psrr_vbg_1k find rv at=1e3
meas ac psrr_vbg_min min rv
echo "psrr_vbg_db = $&psrr_vbg_10k (10 kHz)"
echo "psrr_ref_db = $&psrr_ref_10k (10 kHz)"
echo "psrr_vbg_1k_db = $&psrr_vbg_1k"
.endc
.end
