Lubtick model fit: wake sequence of bias, regulator, pd_ctrl, ptat and tpc
* SUPPLIES AND INPUTS
* VDD and PD ramp up together, PD falls at 3 us and rises again at 25 us.
Vsup vdd_src 0 PWL(0 0 2u {vdd})
Rsup vdd_src vdd 10
Csup vdd 0 1n
Vref vbg_src 0 PWL(0 0 2u {vbg})
Rref vbg_src vbg 10k
Vpd pd_src 0 PWL(0 0 2u {vdd} 3u {vdd} 3.01u 0 25u 0 25.01u {vdd})
Rpd pd_src pd 1k
Rclken clk_en 0 10k

* BLOCKS
xbias vdd 0 pd_hv ib_reg ib_tpc ib_rep ib_d2s ib_pd bgood bias
xreg vdd 0 vbg ib_reg pd_hv bgood vreg vreg regulator
xpd vdd 0 vreg pd clk_en ib_pd pd_hv pd_lv por_n por_hv ptat_good pd_ctrl
xptat vdd 0 vreg pd_hv iptat igate ptat_good rp ptat
xtpc vdd 0 vreg ib_tpc iptat igate vcomp pd_hv rp ptat_good tpc_inp tpc_inp tpc

* LOADS
* 0.2 mA of ring and d2s current at 1.2 V, and the bias diodes of replica_amp and d2s
XRload vreg 0 0 rppd w=2u l=46u b=0
XMrep ib_rep ib_rep vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd2s ib_d2s ib_d2s vreg vreg sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cvcomp vcomp 0 40f
Cpor por_n 0 5f
Cpdlv pd_lv 0 5f

* The startup bench needed this charge tolerance to end "timestep too small" stops at VDD.
.options chgtol=1e-15
.csparam half={vdd/2}

.control
save v(vreg) v(bgood) v(xpd.good) v(ptat_good) v(por_n) v(vcomp)
tran 5n 30u 0 10n
meas tran vreg_fin avg v(vreg) from=22u to=25u
meas tran vcomp_fin avg v(vcomp) from=22u to=25u
meas tran t_bias when v(bgood)=$&half rise=last from=3.01u to=25u
meas tran t_good when v(xpd.good)=$&half rise=last from=3.01u to=25u
meas tran t_ptat when v(ptat_good)=0.6 rise=last from=3.01u to=25u
meas tran t_por when v(por_n)=0.6 rise=last from=3.01u to=25u
let level = 0.9 * vreg_fin
meas tran t_vreg when v(vreg)=$&level rise=1 from=3.01u to=25u
meas tran vreg_good_v find v(vreg) at=$&t_good
meas tran t_off when v(xpd.good)=$&half fall=1 from=25.01u to=30u
echo "vreg_fin = $&vreg_fin"
echo "vcomp_fin = $&vcomp_fin"
echo "t_bias = $&t_bias"
echo "t_good = $&t_good"
echo "t_ptat = $&t_ptat"
echo "t_por = $&t_por"
echo "t_vreg = $&t_vreg"
echo "vreg_good_v = $&vreg_good_v"
echo "t_off = $&t_off"
.endc
