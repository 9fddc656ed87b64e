Lubtick clock bench: power-down current, wake-up, settled clock, PD across the clock phases
.include ../cells/lubtick.spice
.include macro_fixture.inc

.param tpd=3u

* The sequencer ends the run. The 80 us limit is reached only if READY never returns.
.control
set filetype=binary
save v(clk) v(ready) v(pd) v(finish_a) i(vdd) v(xdut.clk_osc) v(xdut.por_n) v(xdut.vreg) v(xdut.vcs) v(xdut.xtpc.ngate)
stop when v(finish_a) > 0.5
tran 0.5n 80u 0 10n
write clock.raw
.endc
.end
