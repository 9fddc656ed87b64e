Lubtick core: TPC, replica loop and ring from a 1.2 V rail
.include ../cells/tpc.spice
.include ../cells/replica_amp.spice
.include ../cells/osc_core.spice


* SUPPLIES
Vdd vdd 0 {vdd}
Vreg vreg_src 0 1.2
Rreg vreg_src vreg 2
Creg vreg 0 20p  ; regulator output capacitor

* BIAS CURRENTS, sunk out of each consumer as the bias block does
Itpc ib_tpc 0 2u
Irep ib_rep 0 2u

* CORE
Xtpc vdd 0 vreg ib_tpc vcomp tpc
Xrep vdd 0 vreg ib_rep vcomp vrep vcs vctrl replica_amp
Xosc vreg 0 vcs vctrl vrep outp outn osc_core

* D2S INPUT LOAD
XMlp 0 outp 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMln 0 outn 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

.control
save v(outp) v(outn) v(vcomp) v(vctrl) v(vcs) v(vreg) i(Vreg) i(Vdd)
tran 1n 13u 0 1n
let vdiff = v(outp) - v(outn)
meas tran t20 when vdiff=0.1 rise=40
meas tran t40 when vdiff=0.1 rise=80
let freq = 40 / (t40 - t20) / 1e6
echo "freq_mhz = $&freq"
meas tran vcomp_v avg v(vcomp) from=$&t20 to=$&t40
meas tran vctrl_v avg v(vctrl) from=$&t20 to=$&t40
meas tran vcs_v avg v(vcs) from=$&t20 to=$&t40
meas tran vmax max v(outp) from=$&t20 to=$&t40
meas tran vmin min v(outp) from=$&t20 to=$&t40
let swing = vmax - vmin
echo "swing_v = $&swing"
meas tran ireg avg i(Vreg) from=$&t20 to=$&t40
meas tran idd avg i(Vdd) from=$&t20 to=$&t40
let core = -ireg * 1e6
let vddc = -idd * 1e6
echo "core_ua = $&core"
echo "vdd_ua = $&vddc"
.endc
.end
