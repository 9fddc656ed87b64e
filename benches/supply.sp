Lubtick supply bench: VDD steps and ripple while the macro runs
* The macro starts from its operating point at VDD = 3.0 V with PD low, as in the spread bench, and counts
* its 64 cycles to READY. VDD then steps to 3.3, 3.6 and back to 3.3 V with 1 us edges, and carries 60 mV
* peak to peak at 200 kHz for one period and at 5 MHz for five. The corner's own supply is not used.
.include ../cells/lubtick.spice
.param supply_start=1
.include macro_fixture.inc

* SUPPLY
* The first step comes after READY at every locked corner (64 cycles take at most 8.7 us there).
.param t_step=9.5u
.param t_ripple={t_step + 7.5u}
.param t_fast={t_ripple + 5u}
Vsteps vdd_steps 0 pwl(0 3.0 {t_step} 3.0 {t_step + 1u} 3.3 {t_step + 2.5u} 3.3 {t_step + 3.5u} 3.6
+ {t_step + 5u} 3.6 {t_step + 6u} 3.3)
Bripple vdd vdd_steps V = (time > {t_ripple} && time < {t_fast}) ? 0.03 * sin(2 * pi * 2e5 * (time - {t_ripple}))
+ : ((time > {t_fast} && time < {t_fast + 1u}) ? 0.03 * sin(2 * pi * 5e6 * (time - {t_fast})) : 0)

* PD STIMULUS
Vrequest request_a 0 0

* RING RELEASE
.ic v(xdut.xosc.o1p)=1.2

* Integration, trtol and the step limit are the clock bench's. The run ends 1.2 us after the 5 MHz ripple starts.
.control
set filetype=binary
set xtrtol=7
option method=trap
save v(clk) v(ready) v(pd) v(vdd) v(xdut.clk_osc) v(xdut.por_n) v(xdut.vcomp) v(xdut.vcs) v(xdut.vreg)
tran 0.5n 23.2u 0 1n
write supply.raw
.endc
.end
