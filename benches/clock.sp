Lubtick clock bench: power-down current, wake-up, settled clock, PD across the clock phases
.include ../cells/lubtick.spice
.include macro_fixture.inc

* TIMELINE
* PD falls at 4 us for the first wake. 10 ns after the first CLK rise past tarm1, PD rises for 300 ns,
* which stops the analog and forces a full restart. After tarm2, PD rises in the middle of a low phase.
.param tpd=4u tarm1=27u thold1=300n tarm2=48u tstop=49u

.control
set filetype=binary
save v(clk) v(ready) v(pd) i(vdd) v(xdut.clk_osc) v(xdut.por_n) v(xdut.vreg) v(xdut.vcs)
tran 0.5n 49u 0 2n
write clock.raw
.endc
.end
