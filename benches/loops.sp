Lubtick loops bench: regulator, TPC and replica loop gains
.include ../cells/ptat.spice
.include ../cells/tpc.spice
.include ../cells/replica_amp.spice
.include ../cells/osc_core.spice
.include ../cells/regulator.spice

.param inject_tpc=0
.param inject_replica=1

* SUPPLIES
* VREG comes straight from the source. Behind a series resistance, the ring's linearised
* balance point couples through the rail and swamps both loops.
Vdd vdd 0 {vdd}
Vreg vreg 0 1.2
Creg vreg 0 20p  ; regulator output capacitor
Itpc ib_tpc 0 2u
Irep ib_rep 0 2u

* TPC LOOP, broken at the OPA2 input
* The input filter resistor is stretched to about 0.5 GOhm in the control section, and the
* inductor closes the loop for the operating point.
Rpd_tpc pd_hv_tpc 0 10k
Xptat vdd 0 vreg pd_hv_tpc iptat igate ptat_good ptat
Xtpc vdd 0 vreg ib_tpc iptat igate vcomp 0 tpc
Lbreak_tpc iptat xtpc.inp 1G
Cinject_tpc xtpc.inp inject_tpc 1
Vinject_tpc inject_tpc 0 dc 0 ac {inject_tpc}

* REPLICA LOOP, broken at VREP
Xrep vdd 0 vreg ib_rep vcomp vrep_amp vcs vctrl replica_amp
Xosc vreg 0 vcs vctrl vrep_osc outp outn vreg osc_core
Lbreak_replica vrep_osc vrep_amp 1G
Cinject_replica vrep_amp inject_replica 1
Vinject_replica inject_replica 0 dc 0 ac {inject_replica}
XMopa vdd vrep_osc vdd vdd sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; OPA1 input gate left behind the break, fully inverted to err high

* D2S INPUT LOAD
XMlp 0 outp 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMln 0 outn 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* REGULATOR LOOP
* The cell has no separate sense pin, so the loop gain is taken from the closed-loop response to VBG.
* With a symmetric input pair T = H/(1-H). Every VREG load is a current source, the worst case for the
* output pole, at 0.2 mA and then at 20 uA.
Vref_reg vbg_src 0 DC {vbg} AC 1
Rref_reg vbg_src vbg_reg 10k
Rpd_reg pd_hv_reg 0 10k
Rgood_reg vdd bgood_reg 10k
Ibias_reg ib_reg 0 2u
Xreg vdd 0 vbg_reg ib_reg pd_hv_reg bgood_reg reg_out regulator
Iload_reg reg_out 0 200u
Cwire_reg_out reg_out 0 1p

.control
alter @n.xtpc.xrin.nr1[l] = 1
save v(vrep_osc) v(vrep_amp) v(iptat) v(xtpc.inp) v(reg_out) v(vbg_reg)
ac dec 40 10 1g
let loop = -v(vrep_osc) / v(vrep_amp)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac replica_ugf_hz when loopdb=0 fall=1
meas ac replica_ph find loopph at=replica_ugf_hz
let replica_pm = 180 + replica_ph
echo "replica_pm_deg = $&replica_pm"

let h = v(reg_out) / v(vbg_reg)
let loop = h / (1 - h)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac regulator_ugf_hz when loopdb=0 fall=1
meas ac regulator_ph find loopph at=regulator_ugf_hz
let regulator_pm = 180 + regulator_ph
echo "regulator_pm_deg = $&regulator_pm"

alterparam inject_tpc=1
alterparam inject_replica=0
reset
alter @n.xtpc.xrin.nr1[l] = 1
alter iload_reg dc=20u
ac dec 40 10 1g
let loop = -v(iptat) / v(xtpc.inp)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac tpc_ugf_hz when loopdb=0 fall=1
meas ac tpc_ph find loopph at=tpc_ugf_hz
let tpc_pm = 180 + tpc_ph
echo "tpc_pm_deg = $&tpc_pm"

let h = v(reg_out) / v(vbg_reg)
let loop = h / (1 - h)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac regulator_light_ugf_hz when loopdb=0 fall=1
meas ac regulator_light_ph find loopph at=regulator_light_ugf_hz
let regulator_light_pm = 180 + regulator_light_ph
echo "regulator_light_pm_deg = $&regulator_light_pm"
.endc
.end
