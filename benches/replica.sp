Lubtick replica loop: frequency slope against vcomp
.include ../cells/replica_amp.spice
.include ../cells/osc_core.spice

.param vcomp_set=0.433
.param vcomp_step=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vreg vreg_src 0 1.2
Rreg vreg_src vreg 2
Creg vreg 0 20p  ; regulator output capacitor
Irep ib_rep 0 2u

* VCOMP SOURCE, with about the closed-loop output resistance of the TPC block
Vcomp vcomp_src 0 {vcomp_set + vcomp_step}
Rcomp vcomp_src vcomp 10k

* RING START, as por_n releases it
Vpor por_src 0 PWL(0 0 50n 0 51n 1.2)
Rpor por_src por_n 1k

* CORE
Xrep vdd 0 vreg ib_rep vcomp vrep vcs replica_amp
Xosc vreg 0 vcs vctrl vrep outp outn por_n osc_core

* D2S INPUT LOAD
XMlp 0 outp 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMln 0 outn 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

.control
save v(outp) v(outn)
tran 1n 10u 0 1n
let vdiff = v(outp) - v(outn)
meas tran ta when vdiff=0.1 rise=20
meas tran tb when vdiff=0.1 rise=50
let f1 = 30 / (tb - ta)
alterparam vcomp_step=0.002
reset
tran 1n 10u 0 1n
let vdiff = v(outp) - v(outn)
meas tran tc when vdiff=0.1 rise=20
meas tran td when vdiff=0.1 rise=50
let f2 = 30 / (td - tc)
let freq = tran1.f1 / 1e6
let slope = (tran1.f1 - f2) / tran1.f1 / 0.002
echo "freq_mhz = $&freq"
echo "slope_per_v = $&slope"
.endc
.end
