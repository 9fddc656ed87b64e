Lubtick model fit: replica loop and held ring at DC, from a forced vcomp
* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vreg vreg_src 0 @VREG@
Rreg vreg_src vreg 2
Irep ib_rep 0 2u

* VCOMP SOURCE, with about the closed-loop output resistance of tpc
Vcomp vcomp_src 0 @VCOMP_LOW@
Rcomp vcomp_src vcomp 10k

* RING HELD BY ITS START SWITCH
Vpor por_src 0 0
Rpor por_src por_n 1k

* CORE
Xrep vdd 0 vreg ib_rep vcomp vrep vcs replica_amp
Xosc vreg 0 vcs vctrl vrep outp outn por_n osc_core

* D2S INPUT LOAD
XMlp 0 outp 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMln 0 outn 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

.control
op
let icore = -i(vreg)
let gate = v(vcs)
echo "icore_low_a = $&icore"
echo "vcs_low_v = $&gate"
alter vcomp dc = @VCOMP_HIGH@
op
let icore = -i(vreg)
let gate = v(vcs)
echo "icore_high_a = $&icore"
echo "vcs_high_v = $&gate"
.endc
