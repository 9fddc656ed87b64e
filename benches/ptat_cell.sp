Lubtick ptat_cell: i_ptat of the ptat cell alone, with tpc's Rp and the divider tap as fixed loads
.include ../cells/ptat.spice

* SUPPLIES AND INPUTS
* VREG ramps in 2 us as the regulator's soft start does, so the start-up branch runs as in a wake.
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 10
Csup vdd 0 1n
Vreg vreg_src 0 PWL(0 0 1u 0 3u 1.2)
Rreg vreg_src vreg 2
Creg vreg 0 20p
Rpd pd_hv 0 1k

* CELL
xptat vdd 0 vreg pd_hv iptat igate ptat_good rp ptat

* TPC'S RP, four unit strips from VREG to RP
XRp1 vreg rp1 0 rppd w=1u l=40u b=0
XRp2 rp1 rp2 0 rppd w=1u l=40u b=0
XRp3 rp2 rp3 0 rppd w=1u l=40u b=0
XRp4 rp3 rp 0 rppd w=1u l=40u b=0

* LOADS
* The sensor-source gate sits about 120 kOhm from VREG and the divider tap near 0.7 V, and PTAT_GOOD drives pd_ctrl's gate.
XRgate vreg igate 0 rppd w=0.5u l=235u b=0
Vtap tap 0 0.7
Vptat iptat tap 0
Cgood ptat_good 0 5f

.control
save i(vptat) v(ptat_good)
tran 10n 30u 0 20n
meas tran i_end find i(vptat) at=29.5u
meas tran i_early find i(vptat) at=24.5u
meas tran good_v find v(ptat_good) at=29.5u
let iptat_ua = i_end*1e6
echo "iptat_ua = $&iptat_ua"
let iptat_drift_pct = 100*abs(i_end - i_early)/i_end
echo "iptat_drift_pct = $&iptat_drift_pct"
echo "ptat_good_v = $&good_v"
.endc
.end
