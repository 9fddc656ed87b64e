Lubtick pulses bench: PD pulses and a power-down of the running macro, each followed by a fresh count
.include ../cells/lubtick.spice
.param supply_start=0
.include macro_fixture.inc

* SUPPLY
* VDD ramps in 2 us with PD high, as at a power-on with the macro disabled.
Vdd vdd 0 pwl(0 {supply_start * vdd} 2u {vdd})

.param tpd=3u
.param pulse_width=20n
.param case=0

* PD STIMULUS
* PD is high until tpd. A ripple counter of CLK rises, cleared while READY is low, arms the next stage
* 4 cycles after each READY. The stages are, in order:
*   1. a 10 ns pulse, 10 ns into a high phase
*   2. a pulse of pulse_width, 10 ns into a high phase
*   3. a 1 us power-down, rising 30 ns after a CLK fall
*   4. PD rising 30 ns after a CLK fall and staying high, with the run stopped 400 ns later
* Stages 3 and 4 are timed from a CLK fall so that PD rises in the low phase at every corner. They are
* armed on the CLK rise before it, because the CLK fall right after a short pulse comes before READY
* has fallen and cleared the counter.
* With case=1, 2 or 3 only that stage and stage 4 run, so that the three wakes of the pulse cases run
* side by side in runs of their own, each after its own power-up wake; case=0 runs every stage in one
* run. The pulse-width sweep runs case=2 at each width.
Vfirst first 0 pwl(0 1.2 {tpd} 1.2 {tpd + 1n} 0)
Vcase case_in 0 {case}
Ben1 en1_in 0 V = (v(case_in) < 0.5 || abs(v(case_in) - 1) < 0.5) ? 1 : 0
Ben2 en2_in 0 V = (v(case_in) < 0.5 || abs(v(case_in) - 2) < 0.5) ? 1 : 0
Ben3 en3_in 0 V = (v(case_in) < 0.5 || abs(v(case_in) - 3) < 0.5) ? 1 : 0
Aseq_in [clk ready first en1_in en2_in en3_in] [clk_d ready_d first_d en1 en2 en3] seq_adc
Askip1 en1 skip1 seq_inverter
Askip2 en2 skip2 seq_inverter
Askip3 en3 skip3 seq_inverter
Aready_n ready_d ready_n seq_inverter
Aclk_n clk_d clk_n seq_inverter
Aone one seq_one
Acount0 count0_n clk_d NULL ready_n count0 count0_n seq_flop
Acount1 count1_n count0_n NULL ready_n count1 count1_n seq_flop
Acount2 count2_n count1_n NULL ready_n count2 count2_n seq_flop
Aarmed count2 armed seq_buffer

* STAGE 1
Ago1 [armed done1_n en1] go1 seq_and
Ahit1 go1 clk_d NULL NULL hit1 hit1_n seq_flop
Aearly1 hit1 early1 seq_delay10
Alate1 hit1 late1 seq_delay20
Alate1_n late1 late1_n seq_inverter
Apulse1 [early1 late1_n] pulse1 seq_and
Adone1 one late1 NULL NULL done1 done1_n seq_flop

* STAGE 2
* Each stage starts once the stage before it is done or left out.
Aafter1 [done1 skip1] after1 seq_or
Ago2 [armed after1 done2_n en2] go2 seq_and
Ahit2 go2 clk_d NULL NULL hit2 hit2_n seq_flop
Aearly2 hit2 early2 seq_delay10
Alate2 early2 late2 seq_delay_width
Alate2_n late2 late2_n seq_inverter
Apulse2 [early2 late2_n] pulse2 seq_and
Adone2 one late2 NULL NULL done2 done2_n seq_flop

* STAGE 3
Apass2 [after1 skip2] pass2 seq_and
Aafter2 [done2 pass2] after2 seq_or
Ago3 [armed after2 done3_n en3] go3 seq_and
Ahit3 go3 clk_d NULL NULL hit3 hit3_n seq_flop
Afall3 hit3 clk_n NULL NULL fall3 fall3_n seq_flop
Aearly3 fall3 early3 seq_delay30
Alate3 fall3 late3 seq_delay1030
Alate3_n late3 late3_n seq_inverter
Apulse3 [early3 late3_n] pulse3 seq_and
Adone3 one late3 NULL NULL done3 done3_n seq_flop

* STAGE 4
Apass3 [after2 skip3] pass3 seq_and
Aafter3 [done3 pass3] after3 seq_or
Ago4 [armed after3] go4 seq_and
Ahold4 [go4 hit4] keep4 seq_or
Ahit4 keep4 clk_d NULL NULL hit4 hit4_n seq_flop
Afall4 hit4 clk_n NULL NULL fall4 fall4_n seq_flop
Apulse4 fall4 pulse4 seq_delay30
Afinish pulse4 finish seq_delay400

Arequest [first_d pulse1 pulse2 pulse3 pulse4] request seq_or
Aseq_out [request finish] [request_a finish_a] seq_dac

.model seq_one d_pullup
.model seq_buffer d_buffer rise_delay=0.1n fall_delay=0.1n
.model seq_delay10 d_buffer rise_delay=10n fall_delay=10n
.model seq_delay20 d_buffer rise_delay=20n fall_delay=20n
.model seq_delay30 d_buffer rise_delay=30n fall_delay=30n
.model seq_delay_width d_buffer rise_delay={pulse_width} fall_delay={pulse_width}
.model seq_delay1030 d_buffer rise_delay=1030n fall_delay=1030n
.model seq_delay400 d_buffer rise_delay=400n fall_delay=400n

* The sequencer ends the run. The 200 us limit is reached only if READY stops returning.
* The figures here are counts and READY times, so trtol is raised to 7, which is safe only with the
* 1 ns step limit. At a 10 ns limit the ring stalled. Integration is trapezoidal, as in the clock bench:
* at slow, case 3, the same counts and READY at 20.91 against 20.83 us with gear, in 38% less time.
.control
set filetype=binary
set xtrtol=7
option method=trap
save v(clk) v(ready) v(pd) v(finish_a) v(xdut.clk_osc) v(xdut.por_n) v(xdut.vreg)
stop when v(finish_a) > 0.5
tran 0.5n 200u 0 1n
write pulses.raw
.endc
.end
