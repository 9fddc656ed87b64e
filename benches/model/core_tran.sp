Lubtick model fit: ptat, tpc, replica loop and ring in closed loop, the transistors' frequency
* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vreg vreg_src 0 @VREG@
Rreg vreg_src vreg 2
Creg vreg 0 20p  ; regulator output capacitor
Itpc ib_tpc 0 2u
Irep ib_rep 0 2u
Rpd pd_hv 0 10k

* RING START, as por_n releases it
Vpor por_src 0 PWL(0 0 50n 0 51n 1.2)
Rpor por_src por_n 1k

* CORE
Xptat vdd 0 vreg pd_hv iptat igate ptat_good rp ptat
Xtpc vdd 0 vreg ib_tpc iptat igate vcomp 0 rp ptat_good tpc_inp tpc_inp tpc
Cvcomp vcomp 0 40f
Xrep vdd 0 vreg ib_rep vcomp vrep vcs replica_amp
Xosc vreg 0 vcs vctrl vrep outp outn por_n osc_core

* D2S INPUT LOAD
XMlp 0 outp 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMln 0 outn 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

.control
save v(outp) v(outn) v(vcomp) v(vcs)
tran 1n 7u 0 1n
let vdiff = v(outp) - v(outn)
meas tran ta when vdiff=0.1 rise=16
meas tran tb when vdiff=0.1 rise=40
let freq = 24 / (tb - ta)
meas tran vcomp_v avg v(vcomp) from=$&ta to=$&tb
meas tran vcs_v avg v(vcs) from=$&ta to=$&tb
echo "freq_hz = $&freq"
echo "vcomp_v = $&vcomp_v"
echo "vcs_v = $&vcs_v"
.endc
