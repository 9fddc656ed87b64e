Lubtick spread bench: settled oscillator frequency of one mismatch sample
.include ../cells/lubtick.spice
.include macro_fixture.inc

.param tpd=3u

* PD STIMULUS
Vrequest request_a 0 pwl(0 1 {tpd} 1 {tpd + 1n} 0)

* STOP COUNTER
* The run stops 80 clk_osc cycles after por_n rises, 16 cycles after READY would rise, so that the
* measured periods follow the wake's settling as the clock bench's period error after READY does.
Aspread_in [xdut.clk_osc xdut.por_n] [osc_d por_d] seq_adc
Apor_n por_d por_low seq_inverter
Aosc0 osc0_n osc_d NULL por_low osc0 osc0_n seq_flop
Aosc1 osc1_n osc0_n NULL por_low osc1 osc1_n seq_flop
Aosc2 osc2_n osc1_n NULL por_low osc2 osc2_n seq_flop
Aosc3 osc3_n osc2_n NULL por_low osc3 osc3_n seq_flop
Aosc4 osc4_n osc3_n NULL por_low osc4 osc4_n seq_flop
Aosc5 osc5_n osc4_n NULL por_low osc5 osc5_n seq_flop
Aosc6 osc6_n osc5_n NULL por_low osc6 osc6_n seq_flop
Asettled [osc6 osc4] settled seq_and
Aspread_out [settled] [settled_a] seq_dac

.control
set filetype=binary
save v(xdut.clk_osc) v(xdut.por_n) v(settled_a)
* trtol and the step limit as in the clock bench, where they move the frequency by less than 0.1%.
set xtrtol=3
stop when v(settled_a) > 0.5
tran 0.5n 60u 0 1n
write spread.raw
.endc
.end
