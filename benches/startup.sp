Lubtick startup: bias, regulator, pd_ctrl and ptat at power-up and after a short power-down

.param t_up={ramp_us*1u} t_pd={ramp_us*1u+20u} t_end={ramp_us*1u+45u}
.csparam t_up={t_up}
.csparam t_pd={t_pd}
.csparam t_end={t_end}

.include ../cells/bias.spice
.include ../cells/regulator.spice
.include ../cells/pd_ctrl.spice
.include ../cells/ptat.spice

* SUPPLIES AND INPUTS
Vsup vdd_src 0 PWL(0 0 {t_up} {vdd})
Rsup vdd_src vdd 10
* supply pin resistance and on-chip decoupling; with 10 pF behind 1 Ohm ngspice stopped with "timestep too small" at VDD
Csup vdd 0 1n
Vref vbg_src 0 {vbg}
Rref vbg_src vbg 10k
Vpd pd_src 0 PWL(0 0 {t_pd} 0 {t_pd+10n} {vdd} {t_pd+1u} {vdd} {t_pd+1u+10n} 0)
Rpd pd_src pd 1k
Rclken clk_en 0 10k

* BLOCKS
xbias vdd 0 pd_hv ib_reg ib_tpc ib_rep ib_d2s ib_pd bgood bias
xreg vdd 0 vbg ib_reg pd_hv bgood vreg vreg regulator
xpd vdd 0 vreg pd clk_en ib_pd pd_hv pd_lv por_n por_hv ptat_good pd_ctrl
xptat vdd 0 vreg pd_hv iptat igate ptat_good rp ptat
* tpc's Rp, four unit strips from VREG to ptat's RP
XRp1 vreg rp1 0 rppd w=1u l=40u b=0
XRp2 rp1 rp2 0 rppd w=1u l=40u b=0
XRp3 rp2 rp3 0 rppd w=1u l=40u b=0
XRp4 rp3 rp 0 rppd w=1u l=40u b=0
* tpc sensor-source gate, about 120 kOhm to VREG
XRgate vreg igate 0 rppd w=0.5u l=235u b=0

* LOADS
* 0.2 mA of ring, d2s and sensor current at 1.2 V
Vload vreg vreg_load 0
XRload vreg_load 0 0 rppd w=2u l=46u b=0
Vprobe ib_tpc ib_tpc_m 0
XMtpc ib_tpc_m ib_tpc_m vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrep ib_rep ib_rep vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vd2s ib_d2s ib_d2s_m 0
XMd2s ib_d2s_m ib_d2s_m vreg vreg sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
* wake logic bridge inputs
Cpor por_n 0 5f
Cpdlv pd_lv 0 5f

* A charge tolerance of 1e-15 C (ngspice default 1e-14) ended the "timestep too small" stops at VDD in
* this bench. It is set here, not for every bench, because it made the clock bench 1.5 times slower.
.options chgtol=1e-15

.control
save v(vdd) v(vreg) v(pd) v(por_n) i(vprobe) i(vsup) i(vload) i(vd2s) v(ib_d2s) i(vptat) v(ptat_good)
+ v(xptat.pg) v(xptat.nd) v(rp) v(xptat.nc) v(xptat.weak) v(xptat.startb) v(xptat.rx)
* With a 20 ns step limit ngspice stopped with "timestep too small" at node vdd at slow and fast_highrc.
tran 5n $&t_end 0 10n
let vfin = v(vdd)[length(v(vdd))-1]
let ib = -i(vprobe)

meas tran t90 when v(vdd)=$&vfin*0.9 rise=1
let tfin = t_pd - 1u
meas tran ibfin find ib at=$&tfin
meas tran vreg_peak_v max v(vreg) from=0 to=$&t_end

* LV STRESS
* The spread of the VREG-domain nodes and VSS at each time point bounds every pair of lv terminals.
let lvhi = 0*time
let lvlo = 0*time
foreach node vreg ib_d2s ptat_good xptat.pg xptat.nd rp xptat.nc xptat.weak xptat.startb xptat.rx
  let lvhi = lvhi + (v($node) - lvhi)*(v($node) gt lvhi)
  let lvlo = lvlo + (v($node) - lvlo)*(v($node) lt lvlo)
end
let lvspread = lvhi - lvlo
meas tran lv_vmax_v max lvspread from=0 to=$&t_end

* settling: the last exit from the 5% band before the power-down
let lo = 0.95*ibfin
let hi = 1.05*ibfin
let tset = 0
let n = length(ib)
let k = 0
while k < n
  if time[k] < t_pd - 0.5u
    if ib[k] < lo
      let tset = time[k]
    end
    if ib[k] > hi
      let tset = time[k]
    end
  end
  let k = k + 1
end
* a current that settles before VDD reaches 90% counts as zero
let bias_us = (tset - t90)*1e6
if bias_us < 0
  let bias_us = 0
end
echo "bias_us = $&bias_us"

let tres = 0
let k = 0
while k < n
  if time[k] > t_pd + 1u
    if ib[k] < lo
      let tres = time[k]
    end
    if ib[k] > hi
      let tres = time[k]
    end
  end
  let k = k + 1
end
let restart_bias_us = (tres - t_pd - 1u)*1e6
echo "restart_bias_us = $&restart_bias_us"

meas tran tpor when v(por_n)=0.6 rise=1 from=0 to=$&t_pd
let por_us = (tpor - t90)*1e6
if por_us < 0
  let por_us = 0
end
echo "por_us = $&por_us"
let tback = t_pd + 1u
meas tran tpor2 when v(por_n)=0.6 rise=1 from=$&tback to=$&t_end
let restart_por_us = (tpor2 - t_pd - 1u)*1e6
echo "restart_por_us = $&restart_por_us"
let tlate = t_pd + 2u
meas tran vreg_pd_min_v min v(vreg) from=$&t_pd to=$&tlate
let ib_ua = ibfin*1e6
echo "ib_ua = $&ib_ua"
meas tran ibd2s find i(vd2s) at=$&tfin
meas tran vd2s_pin_v find v(ib_d2s) at=$&tfin
let ib_d2s_ua = -ibd2s*1e6
echo "ib_d2s_ua = $&ib_d2s_ua"

* supply current of the three blocks, load current removed
let iown = -i(vsup) - i(vload)
meas tran idd_own find iown at=$&tfin
let idd_own_ua = idd_own*1e6
echo "idd_own_ua = $&idd_own_ua"
let tpdi = t_pd + 0.9u
meas tran idd_pd find iown at=$&tpdi
let idd_pd_ua = idd_pd*1e6
echo "idd_pd_ua = $&idd_pd_ua"

* PTAT SETTLING
* the last exit from the 1% band, from VDD at 90% and from PD falling
let ip = i(vptat)
meas tran ipfin find ip at=$&tfin
let plo = 0.99*ipfin
let phi = 1.01*ipfin
let tpset = 0
let tpres = 0
let k = 0
while k < n
  if time[k] < t_pd - 0.5u
    if ip[k] < plo
      let tpset = time[k]
    end
    if ip[k] > phi
      let tpset = time[k]
    end
  end
  if time[k] > t_pd + 1u
    if ip[k] < plo
      let tpres = time[k]
    end
    if ip[k] > phi
      let tpres = time[k]
    end
  end
  let k = k + 1
end
let ptat_up_us = (tpset - t90)*1e6
if ptat_up_us < 0
  let ptat_up_us = 0
end
let ptat_restart_us = (tpres - t_pd - 1u)*1e6
echo "ptat_up_us = $&ptat_up_us"
echo "ptat_restart_us = $&ptat_restart_us"
let ptat_us = ptat_up_us
if ptat_restart_us > ptat_us
  let ptat_us = ptat_restart_us
end
echo "ptat_us = $&ptat_us"
let iptat_ua = ipfin*1e6
echo "iptat_ua = $&iptat_ua"
meas tran tgood when v(ptat_good)=0.6 rise=1 from=$&tback to=$&t_end
let ptat_good_us = (tgood - t_pd - 1u)*1e6
echo "ptat_good_us = $&ptat_good_us"
.endc
.end
