Lubtick loops bench: regulator, TPC and replica loop gains
.include ../cells/bias.spice
.include ../cells/ptat.spice
.include ../cells/tpc.spice
.include ../cells/replica_amp.spice
.include ../cells/osc_core.spice
.include ../cells/regulator.spice

* SUPPLIES
* VREG comes straight from the source. Behind a series resistance, the ring's linearised
* balance point couples through the rail and swamps both loops.
Vdd vdd 0 {vdd}
Vreg vreg 0 1.2

* BIAS
xbias vdd 0 0 ib_reg ib_tpc ib_rep ib_d2s ib_pd bgood bias
XMd2s ib_d2s ib_d2s vreg vreg sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as the d2s input diode
XMpd ib_pd ib_pd vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as the pd_ctrl input diode

* TPC LOOP, broken between Rin and the OPA2 input
* tpc's own Rin is opened in the control section and this copy takes its place, so the divider
* tap still drives the resistor and OPA2's input gate.
Xptat vdd 0 vreg 0 iptat igate ptat_good rp ptat
Xtpc vdd 0 vreg ib_tpc iptat igate vcomp 0 rp tpc
XRin iptat tpc_return 0 rppd w=0.5u l=20u b=0  ; as tpc's Rin
Vinject_tpc xtpc.inp tpc_return dc 0 ac 0
Iinject_tpc 0 xtpc.inp dc 0 ac 0
Cwire_iptat iptat 0 40f
Cwire_vcomp vcomp 0 40f

* REPLICA LOOP, broken in the VREP wire
Xrep vdd 0 vreg ib_rep vcomp vrep_amp vcs vctrl replica_amp
Xosc vreg 0 vcs vctrl vrep_osc outp outn vreg osc_core
Vinject_replica vrep_amp vrep_osc dc 0 ac 0
Iinject_replica 0 vrep_amp dc 0 ac 0

* D2S INPUT LOAD
XMlp 0 outp 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMln 0 outn 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* REGULATOR LOOP, broken in the VFB wire
* Every VREG load is a current source, the worst case for the output pole, at 0.2 mA and then at 20 uA.
Vbg vbg 0 {vbg}
Xreg vdd 0 vbg ib_reg 0 bgood reg_out reg_fb regulator
Vinject_reg reg_fb reg_out dc 0 ac 0
Iinject_reg 0 reg_fb dc 0 ac 0
Iload_reg reg_out 0 200u
Cwire_reg_out reg_out 0 1p

* Each loop takes two runs: the series source alone gives Tv = -v(return)/v(forward), and the
* shunt source alone gives Ti = -i(driver)/i(forward load). The driver's current is the one in the
* series source, and the forward load takes it plus the 1 A injected. T = (Tv Ti - 1)/(Tv + Ti + 2).
* The runs are the plots ac1 to ac8, in the order below.
.control
save v(tpc_return) v(xtpc.inp) vinject_tpc#branch
save v(vrep_osc) v(vrep_amp) vinject_replica#branch
save v(reg_out) v(reg_fb) vinject_reg#branch
alter @n.xtpc.xrin.nr1[l] = 1

* TPC
alter @vinject_tpc[acmag] = 1
ac dec 40 10 1g
let tv = -v(tpc_return) / v(xtpc.inp)
alter @vinject_tpc[acmag] = 0
alter @iinject_tpc[acmag] = 1
ac dec 40 10 1g
alter @iinject_tpc[acmag] = 0
let driver = -i(vinject_tpc)
let ti = -driver / (driver + 1)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac tpc_ugf_hz when loopdb=0 fall=1
meas ac tpc_ph find loopph at=tpc_ugf_hz
let tpc_pm = 180 + tpc_ph
echo "tpc_pm_deg = $&tpc_pm"

* REPLICA
alter @vinject_replica[acmag] = 1
ac dec 40 10 1g
let tv = -v(vrep_osc) / v(vrep_amp)
alter @vinject_replica[acmag] = 0
alter @iinject_replica[acmag] = 1
ac dec 40 10 1g
alter @iinject_replica[acmag] = 0
let driver = -i(vinject_replica)
let ti = -driver / (driver + 1)
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac replica_ugf_hz when loopdb=0 fall=1
meas ac replica_ph find loopph at=replica_ugf_hz
let replica_pm = 180 + replica_ph
echo "replica_pm_deg = $&replica_pm"

* REGULATOR AT 0.2 MA
alter @vinject_reg[acmag] = 1
ac dec 40 10 1g
let tv = -v(reg_out) / v(reg_fb)
alter @vinject_reg[acmag] = 0
alter @iinject_reg[acmag] = 1
ac dec 40 10 1g
alter @iinject_reg[acmag] = 0
let driver = -i(vinject_reg)
let ti = -driver / (driver + 1)
let loop = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac regulator_ugf_hz when loopdb=0 fall=1
meas ac regulator_ph find loopph at=regulator_ugf_hz
let regulator_pm = 180 + regulator_ph
echo "regulator_pm_deg = $&regulator_pm"

* REGULATOR AT 20 UA
alter @iload_reg[dc] = 20u
alter @vinject_reg[acmag] = 1
ac dec 40 10 1g
let tv = -v(reg_out) / v(reg_fb)
alter @vinject_reg[acmag] = 0
alter @iinject_reg[acmag] = 1
ac dec 40 10 1g
let driver = -i(vinject_reg)
let ti = -driver / (driver + 1)
let loop = (ac7.tv * ti - 1) / (ac7.tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac regulator_light_ugf_hz when loopdb=0 fall=1
meas ac regulator_light_ph find loopph at=regulator_light_ugf_hz
let regulator_light_pm = 180 + regulator_light_ph
echo "regulator_light_pm_deg = $&regulator_light_pm"
.endc
.end
