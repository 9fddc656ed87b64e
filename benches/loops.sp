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

* TPC LOOP, broken between Rin and the OPA2 input, where tpc has a port on each side
Xptat vdd 0 vreg 0 iptat igate ptat_good rp ptat
Xtpc vdd 0 vreg ib_tpc iptat igate vcomp 0 rp ptat_good tpc_return tpc_inp tpc
Vinject_tpc tpc_inp tpc_return dc 0 ac 0
Iinject_tpc 0 tpc_inp dc 0 ac 0
Cwire_iptat iptat 0 40f
Cwire_vcomp vcomp 0 40f

* REPLICA LOOP, broken in the VREP wire
Xrep vdd 0 vreg ib_rep vcomp vrep_amp vcs replica_amp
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
* tv_plot names the plot of the series run.

* OPERATING POINT SEEDS
* Newton from zero fails on this bench (the bias and ptat start-up loops, the regulator's enable
* comparator and the ring), and gmin and source stepping fail too. ngspice then took the end of a
* transient as the point, with the ring caught mid-swing, so every loop was linearised off balance.
* The control section finds the point in two passes: a first at reltol 1e-3, which ends in that
* transient fallback and whose node voltages (each ring pair at its mean) become these nodesets, and
* a second at the header's reltol with the fallback off, which then converges directly. The k-th
* node of the control section's list takes ns<k>, so the list keeps the order of these lines. Only nets
* that keep their names in the drawn blocks' extractions are seeded: the nodes inside resistor strings and
* the tails of the mirror-image replica cells take the extractor's names there.
.param ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14=0 ns15=0 ns16=0
+ ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0 ns25=0 ns26=0 ns27=0 ns28=0 ns29=0 ns30=0 ns31=0 ns32=0
+ ns33=0 ns34=0 ns35=0 ns36=0 ns37=0 ns38=0 ns39=0 ns40=0 ns41=0 ns42=0 ns43=0 ns44=0 ns45=0 ns46=0 ns47=0 ns48=0
+ ns49=0 ns50=0 ns51=0 ns52=0 ns53=0 ns54=0 ns55=0 ns56=0 ns57=0 ns58=0 ns59=0 ns60=0 ns61=0 ns62=0 ns63=0 ns64=0
+ ns65=0 ns66=0 ns67=0 ns68=0 ns69=0 ns70=0 ns71=0 ns72=0 ns73=0 ns74=0 ns75=0 ns76=0
.param nsr1=0 nsr2=0 nsr3=0 nsr4=0 nsr5=0 nsr6=0
* bias
.nodeset v(xbias.pg)={ns1} v(xbias.ng)={ns2} v(xbias.nc)={ns3} v(xbias.ns)={ns4} v(xbias.pc)={ns5} v(xbias.p1)={ns6}
.nodeset v(xbias.p2)={ns7} v(xbias.n1)={ns8} v(xbias.n2)={ns9} v(xbias.o1)={ns10} v(xbias.o2)={ns11} v(xbias.o3)={ns12}
.nodeset v(xbias.o5)={ns13} v(xbias.start)={ns14} v(xbias.sense)={ns15} v(xbias.pdb)={ns16} v(xbias.mgw_0)={ns17} v(xbias.msw_0)={ns18}
.nodeset v(bgood)={ns19} v(ib_reg)={ns20} v(ib_tpc)={ns21} v(ib_rep)={ns22} v(ib_d2s)={ns23} v(ib_pd)={ns24}
* ptat
.nodeset v(xptat.pc1)={ns25} v(xptat.pd1)={ns26} v(xptat.po)={ns27} v(xptat.pg)={ns28} v(xptat.ninj)={ns29} v(xptat.nc)={ns30}
.nodeset v(xptat.nd)={ns31} v(xptat.rx)={ns32} v(xptat.startb)={ns33} v(xptat.weak)={ns34} v(xptat.pdb)={ns35} v(ptat_good)={ns36}
.nodeset v(rp)={ns37}
* tpc
.nodeset v(iptat)={ns38} v(tpc_return)={ns39} v(tpc_inp)={ns40} v(igate)={ns41} v(vcomp)={ns42} v(xtpc.ntail)={ns43}
.nodeset v(xtpc.nd)={ns44} v(xtpc.ngate)={ns45} v(xtpc.ncz)={ns46} v(xtpc.ns)={ns47} v(xtpc.vtp)={ns48}
* replica
.nodeset v(vrep_amp)={ns49} v(vcs)={ns50} v(vctrl)={ns51} v(xrep.ntail)={ns52} v(xrep.nd)={ns53} v(xosc.t1)={ns54}
.nodeset v(xosc.t2)={ns55} v(xosc.t3)={ns56} v(xosc.tb)={ns57} v(xosc.td1)={ns58} v(xosc.td2)={ns59}
* regulator
.nodeset v(reg_out)={ns60} v(xreg.tail)={ns61} v(xreg.nb)={ns62} v(xreg.nbs)={ns63} v(xreg.ss)={ns64} v(xreg.n1)={ns65}
.nodeset v(xreg.nm)={ns66} v(xreg.n6)={ns67} v(xreg.gate)={ns68} v(xreg.rs)={ns69} v(xreg.rd)={ns70} v(xreg.low)={ns71}
.nodeset v(xreg.bgoodb)={ns72} v(xreg.nor1)={ns73} v(xreg.nor2)={ns74} v(xreg.en)={ns75} v(xreg.enb)={ns76}
* ring pairs, each at the mean of its two sides
.nodeset v(xosc.o1p)={nsr1} v(xosc.o1n)={nsr1} v(xosc.o2p)={nsr2} v(xosc.o2n)={nsr2} v(xosc.o3p)={nsr3} v(xosc.o3n)={nsr3}
.nodeset v(xosc.d1p)={nsr4} v(xosc.d1n)={nsr4} v(xosc.d2p)={nsr5} v(xosc.d2n)={nsr5} v(outp)={nsr6} v(outn)={nsr6}

.control
* OPERATING POINT, FIRST PASS
option reltol=1e-3
op
set seeds = ( xbias.pg xbias.ng xbias.nc xbias.ns xbias.pc xbias.p1 xbias.p2 xbias.n1 xbias.n2 xbias.o1
+ xbias.o2 xbias.o3 xbias.o5 xbias.start xbias.sense xbias.pdb xbias.mgw_0 xbias.msw_0 bgood ib_reg ib_tpc
+ ib_rep ib_d2s ib_pd xptat.pc1 xptat.pd1 xptat.po xptat.pg xptat.ninj xptat.nc xptat.nd xptat.rx xptat.startb
+ xptat.weak xptat.pdb ptat_good rp iptat tpc_return tpc_inp igate vcomp xtpc.ntail xtpc.nd xtpc.ngate
+ xtpc.ncz xtpc.ns xtpc.vtp vrep_amp vcs vctrl xrep.ntail xrep.nd xosc.t1 xosc.t2 xosc.t3 xosc.tb xosc.td1
+ xosc.td2 reg_out xreg.tail xreg.nb xreg.nbs xreg.ss xreg.n1 xreg.nm xreg.n6 xreg.gate xreg.rs xreg.rd
+ xreg.low xreg.bgoodb xreg.nor1 xreg.nor2 xreg.en xreg.enb )
let k = 0
foreach n $seeds
  let k = k + 1
  let x = v($n)
  alterparam ns$&k = $&x
end
let x = (v(xosc.o1p) + v(xosc.o1n)) / 2
alterparam nsr1 = $&x
let x = (v(xosc.o2p) + v(xosc.o2n)) / 2
alterparam nsr2 = $&x
let x = (v(xosc.o3p) + v(xosc.o3n)) / 2
alterparam nsr3 = $&x
let x = (v(xosc.d1p) + v(xosc.d1n)) / 2
alterparam nsr4 = $&x
let x = (v(xosc.d2p) + v(xosc.d2n)) / 2
alterparam nsr5 = $&x
let x = (v(outp) + v(outn)) / 2
alterparam nsr6 = $&x

* OPERATING POINT, SIGN-OFF PASS
* reset reloads the circuit with the seeds and the header's options. ngspice's transient fallback
* is then turned off (an optran step of 0), so this point and each AC run's own point converge from
* the seeds by Newton, gmin or source stepping, or the run stops with an error. The ring must also
* come out balanced, or no figure is printed.
reset
optran 1 1 1 0 1u 0
op
let ring_offset = abs(v(xosc.o1p) - v(xosc.o1n)) + abs(v(xosc.o2p) - v(xosc.o2n)) + abs(v(xosc.o3p) - v(xosc.o3n))
echo "ring_offset_v = $&ring_offset"
if ring_offset ge 1m
  echo "loops: the ring is off balance at the operating point; no figure"
  quit 1
end
save v(tpc_return) v(tpc_inp) vinject_tpc#branch
save v(vrep_osc) v(vrep_amp) vinject_replica#branch
save v(reg_out) v(reg_fb) vinject_reg#branch

* TPC
alter @vinject_tpc[acmag] = 1
ac dec 40 10 1g
let tv = -v(tpc_return) / v(tpc_inp)
set tv_plot = $curplot
alter @vinject_tpc[acmag] = 0
alter @iinject_tpc[acmag] = 1
ac dec 40 10 1g
alter @iinject_tpc[acmag] = 0
let driver = -i(vinject_tpc)
let ti = -driver / (driver + 1)
let loop = ({$tv_plot}.tv * ti - 1) / ({$tv_plot}.tv + ti + 2)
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
set tv_plot = $curplot
alter @vinject_replica[acmag] = 0
alter @iinject_replica[acmag] = 1
ac dec 40 10 1g
alter @iinject_replica[acmag] = 0
let driver = -i(vinject_replica)
let ti = -driver / (driver + 1)
let loop = ({$tv_plot}.tv * ti - 1) / ({$tv_plot}.tv + ti + 2)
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
set tv_plot = $curplot
alter @vinject_reg[acmag] = 0
alter @iinject_reg[acmag] = 1
ac dec 40 10 1g
alter @iinject_reg[acmag] = 0
let driver = -i(vinject_reg)
let ti = -driver / (driver + 1)
let loop = ({$tv_plot}.tv * ti - 1) / ({$tv_plot}.tv + ti + 2)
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
set tv_plot = $curplot
alter @vinject_reg[acmag] = 0
alter @iinject_reg[acmag] = 1
ac dec 40 10 1g
let driver = -i(vinject_reg)
let ti = -driver / (driver + 1)
let loop = ({$tv_plot}.tv * ti - 1) / ({$tv_plot}.tv + ti + 2)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac regulator_light_ugf_hz when loopdb=0 fall=1
meas ac regulator_light_ph find loopph at=regulator_light_ugf_hz
let regulator_light_pm = 180 + regulator_light_ph
echo "regulator_light_pm_deg = $&regulator_light_pm"
.endc
.end
