Lubtick spread bench: settled oscillator frequency of one mismatch sample
* The macro starts from its operating point with the supplies up and PD low, so the bias, regulator,
* ptat, tpc and replica loops start settled. Stage 1 of the ring is held at VREG through the operating
* point, as the start switch holds it before por_n, and released at t = 0. The wake itself is the clock
* bench's. At tt, sample 1, with the ptat mirror of 2/30 um devices, cycles 16 to 32 gave 8.1503 MHz here
* against 8.1540 MHz over cycles 64 to 80 after a wake (0.05%), and the ring was within 0.2% of its settled
* frequency from cycle 6. Over the 30 locked samples, cycles 8 to 24 gave each sample 0.051% more than cycles
* 16 to 32 (0.018% standard deviation), and sigma/mean 1.3434% against 1.3398%, in 0.9 instead of 1.4 minutes.
.include ../cells/lubtick.spice
.param supply_start=1
.include macro_fixture.inc
Vdd vdd 0 {vdd}

* PD STIMULUS
Vrequest request_a 0 0

* RING RELEASE
.ic v(xdut.xosc.o1p)=1.2

* STOP COUNTER
* The run stops at the 24th clk_osc rise (counter bits 3 and 4 set); the measure takes the last 16 periods.
Aspread_in [xdut.clk_osc xdut.por_n] [osc_d por_d] seq_adc
Apor_n por_d por_low seq_inverter
Aosc0 osc0_n osc_d NULL por_low osc0 osc0_n seq_flop
Aosc1 osc1_n osc0_n NULL por_low osc1 osc1_n seq_flop
Aosc2 osc2_n osc1_n NULL por_low osc2 osc2_n seq_flop
Aosc3 osc3_n osc2_n NULL por_low osc3 osc3_n seq_flop
Aosc4 osc4_n osc3_n NULL por_low osc4 osc4_n seq_flop
Astop [osc3 osc4] stop seq_and
Aspread_out [stop] [settled_a] seq_dac

.control
set filetype=binary
save v(xdut.clk_osc) v(xdut.por_n) v(settled_a)
* Integration, trtol and the step limit as in the clock bench.
set xtrtol=7
option method=trap
stop when v(settled_a) > 0.5
tran 0.5n 20u 0 1n
write spread.raw
.endc
.end
