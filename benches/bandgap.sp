Lubtick bandgap sensitivity: the closed loop of the core bench with VREG at 1.188, 1.200 and 1.212 V
.include ../cells/ptat.spice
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

* RING START, as por_n releases it
Vpor por_src 0 PWL(0 0 50n 0 51n 1.2)
Rpor por_src por_n 1k

* CORE
* The idle forcing path (Vforce, Rforce) is kept so that the loop is exactly that of the core bench.
Rpd pd_hv 0 10k
Xptat vdd 0 vreg pd_hv iptat igate ptat_good rp ptat
Xtpc vdd 0 vreg ib_tpc iptat igate vcomp 0 rp ptat_good tpc_inp tpc_inp tpc
Rsel vcomp vcomp_in 1
Vforce vforce 0 0.45
Rforce vforce vcomp_in 1e12
Xrep vdd 0 vreg ib_rep vcomp_in vrep vcs replica_amp
Xosc vreg 0 vcs vctrl vrep outp outn por_n osc_core

* D2S INPUT LOAD
XMlp 0 outp 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMln 0 outn 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

.control
save v(outp) v(outn)

* VREG 1.188 V
alter vreg dc = 1.188
tran 1n 8u 0 1n
let vdiff = v(outp) - v(outn)
meas tran ta when vdiff=0.1 rise=12
meas tran tb when vdiff=0.1 rise=36
let freq = 24 / (tb - ta) / 1e6
echo "freq_1188_mhz = $&freq"
set freq_low = "$&freq"

* VREG 1.200 V
alter vreg dc = 1.2
tran 1n 8u 0 1n
let vdiff = v(outp) - v(outn)
meas tran ta when vdiff=0.1 rise=12
meas tran tb when vdiff=0.1 rise=36
let freq = 24 / (tb - ta) / 1e6
echo "freq_1200_mhz = $&freq"
set freq_mid = "$&freq"

* VREG 1.212 V
alter vreg dc = 1.212
tran 1n 8u 0 1n
let vdiff = v(outp) - v(outn)
meas tran ta when vdiff=0.1 rise=12
meas tran tb when vdiff=0.1 rise=36
let freq = 24 / (tb - ta) / 1e6
echo "freq_1212_mhz = $&freq"

* SENSITIVITY, percent of frequency per percent of VREG
let signed = (freq - $freq_low) / $freq_mid / ((1.212 - 1.188) / 1.2)
let magnitude = abs(signed)
echo "vbg_sensitivity = $&magnitude"
echo "vbg_sensitivity_signed = $&signed"
.endc
.end
