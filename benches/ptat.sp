Lubtick ptat: i_ptat against VDD from 3.0 to 3.6 V, with the real bias, regulator and pd_ctrl

.include ../cells/bias.spice
.include ../cells/regulator.spice
.include ../cells/pd_ctrl.spice
.include ../cells/ptat.spice

* SUPPLIES AND INPUTS
* 3.0 V long enough for i_ptat to settle at every corner, a slow ramp to 3.6 V, then the corner's own supply
Vsup vdd_src 0 PWL(0 0 1u 3.0 40u 3.0 50u 3.6 60u 3.6 62u {vdd} 70u {vdd})
Rsup vdd_src vdd 10
Csup vdd 0 1n
Vref vbg_src 0 {vbg}
Rref vbg_src vbg 10k
Rpd pd 0 1k
Rclken clk_en 0 10k

* BLOCKS
xbias vdd 0 pd_hv ib_reg ib_tpc ib_rep ib_d2s ib_pd bgood bias
xreg vdd 0 vbg ib_reg pd_hv bgood vreg vreg regulator
xpd vdd 0 vreg pd clk_en ib_pd pd_hv pd_lv por_n por_hv ptat_good pd_ctrl
xptat vdd 0 vreg pd_hv iptat igate ptat_good rp ptat
* tpc's Rp, four unit strips from VREG to ptat's RP
Vrp vreg rp0 0
XRp1 rp0 rp1 0 rppd w=1u l=40u b=0
XRp2 rp1 rp2 0 rppd w=1u l=40u b=0
XRp3 rp2 rp3 0 rppd w=1u l=40u b=0
XRp4 rp3 rp 0 rppd w=1u l=40u b=0
* tpc sensor-source gate, about 120 kOhm to VREG
XRgate vreg igate 0 rppd w=0.5u l=235u b=0

* LOADS
* 0.2 mA of ring, d2s and sensor current at 1.2 V
XRload vreg 0 0 rppd w=2u l=46u b=0
XMtpc ib_tpc ib_tpc vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrep ib_rep ib_rep vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd2s ib_d2s ib_d2s vreg vreg sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* tpc divider tap, near 0.7 V with i_ptat
Vptat iptat tap 0
XRu1 vreg u1 0 rppd w=0.5u l=30u b=0
XRu2 u1 u2 0 rppd w=0.5u l=30u b=0
XRu3 u2 u3 0 rppd w=0.5u l=30u b=0
XRu4 u3 u4 0 rppd w=0.5u l=30u b=0
XRu5 u4 u5 0 rppd w=0.5u l=30u b=0
XRu6 u5 u6 0 rppd w=0.5u l=30u b=0
XRu7 u6 u7 0 rppd w=0.5u l=30u b=0
XRu8 u7 tap 0 rppd w=0.5u l=30u b=0
XRg tap 0 0 rppd w=0.5u l=300u b=0
Ctap tap 0 40f
Cpor por_n 0 5f
Cpdlv pd_lv 0 5f

* RPPD CORNER CHECK
* With rp_check at 1 the bench runs only the first 40 us of the supply, at the kit's low and then high
* rppd sheet resistance, and compares i_ptat with 1/Rp.
.param rp_check=0
Vrpcheck rpcheck 0 {rp_check}
Rrpcheck rpcheck 0 1meg

* A charge tolerance of 1e-15 C (ngspice default 1e-14) ended the "timestep too small" stops at VDD in
* this bench. It is set here, not for every bench, because it made the clock bench 1.5 times slower.
.options chgtol=1e-15

.control
save v(vdd) v(vreg) i(vptat) v(rp0) v(rp) i(vrp)
let rp_check = @vrpcheck[dc]
if rp_check < 0.5
  * With a 50 ns step limit ngspice stopped with "timestep too small" at node vdd in half the runs.
  tran 10n 70u 0 10n

  meas tran i_low find i(vptat) at=39.5u
  meas tran i_high find i(vptat) at=59.5u
  meas tran i_corner find i(vptat) at=69.5u
  meas tran vreg_low_v find v(vreg) at=39.5u
  meas tran vreg_high_v find v(vreg) at=59.5u
  let iptat_ua = i_corner*1e6
  echo "iptat_ua = $&iptat_ua"
  let iptat_supply_pct = 100*abs(i_high - i_low)/i_low
  echo "iptat_supply_pct = $&iptat_supply_pct"
  let vreg_supply_mv = (vreg_high_v - vreg_low_v)*1e3
  echo "vreg_supply_mv = $&vreg_supply_mv"
else
  * Rp is measured at each sheet resistance, because its contacts do not follow the sheet.
  alterparam rsh_rppd=234
  reset
  tran 10n 40u 0 10n
  meas tran i_rlow find i(vptat) at=39.5u
  meas tran vrp_rlow find v(rp0) at=39.5u
  meas tran vrpend_rlow find v(rp) at=39.5u
  meas tran irp_rlow find i(vrp) at=39.5u
  let rp_rlow = (vrp_rlow - vrpend_rlow)/irp_rlow

  alterparam rsh_rppd=286
  reset
  tran 10n 40u 0 10n
  meas tran i_rhigh find i(vptat) at=39.5u
  meas tran vrp_rhigh find v(rp0) at=39.5u
  meas tran vrpend_rhigh find v(rp) at=39.5u
  meas tran irp_rhigh find i(vrp) at=39.5u
  let rp_rhigh = (vrp_rhigh - vrpend_rhigh)/irp_rhigh

  let iptat_rp_ratio_pct = 100*abs((tran1.i_rlow/i_rhigh)/(rp_rhigh/tran1.rp_rlow) - 1)
  echo "iptat_rp_ratio_pct = $&iptat_rp_ratio_pct"
end
.endc
.end
