Lubtick spread bench: settled frequency of one mismatch sample at typical
.include ../cells/lubtick.spice
.include macro_fixture.inc

* One wake only: the PD windows of the clock bench lie past the end of the run.
.param tpd=4u tarm1=1 thold1=300n tarm2=1

.control
set filetype=binary
save v(clk) v(ready)
tran 0.5n 25u 0 2n
write spread.raw
.endc
.end
