Lubtick clock bench: power-down current, one wake-up, settled clock, PD rising in a high phase
.include ../cells/lubtick.spice
.param supply_start=0
.include macro_fixture.inc

* SUPPLY
* VDD ramps in 2 us with PD high, as at a power-on with the macro disabled.
Vdd vdd 0 pwl(0 {supply_start * vdd} 2u {vdd})

.param tpd=3u
.param tpd_settled=13u
.param pd_settle=0

* PD STIMULUS
* PD is high until tpd. A ripple counter of CLK rises, cleared while READY is low, arms the sequencer
* after 18 cycles, which the 16-period settled window needs with one to spare. PD then rises 10 ns into
* the next high phase and stays high. The run stops 200 ns after the next CLK fall, so CLK must stay
* low for one and a half periods.
Vfirst first 0 pwl(0 1.2 {tpd} 1.2 {tpd + 1n} 0)
Aseq_in [clk ready first first_settled settle] [clk_d ready_d first_short first_long settle_d] seq_adc
Aready_n ready_d ready_n seq_inverter
Aclk_n clk_d clk_n seq_inverter
Acount0 count0_n clk_d NULL ready_n count0 count0_n seq_flop
Acount1 count1_n count0_n NULL ready_n count1 count1_n seq_flop
Acount2 count2_n count1_n NULL ready_n count2 count2_n seq_flop
Acount3 count3_n count2_n NULL ready_n count3 count3_n seq_flop
Acount4 count4_n count3_n NULL ready_n count4 count4_n seq_flop
Aarmed [count4 count1] armed seq_and

Ahold [armed hit] go seq_or
Ahit go clk_d NULL NULL hit hit_n seq_flop
Apulse hit pulse seq_delay10
Aclosed pulse clk_n NULL NULL closed closed_n seq_flop
Afinish closed finish seq_delay200

* POWER-DOWN WINDOWS
* At 125 C and 3.6 V, and wherever pd_settle=1, PD stays high until tpd_settled and the run goes on for
* 11 us after PD rises, so that each current is settled 10 us after its event. The deck cannot tell the
* process corner, so every corner's run at 125 C and 3.6 V takes the windows, the power-down row's run at
* fast among them. Other runs skip them, which saves about 0.5 CPU minutes per 10 us.
Vfirst_settled first_settled 0 pwl(0 1.2 {tpd_settled} 1.2 {tpd_settled + 1n} 0)
Bsettle settle 0 V = ((temper > 100 && {vdd} > 3.5) || {pd_settle} > 0.5) ? 1.2 : 0
Afirst_kept [first_long settle_d] first_kept seq_and
Afirst [first_short first_kept] first_d seq_or
Afinish_settled closed finish_settled seq_delay11000
Asettle_n settle_d settle_n seq_inverter
Afinish_early [finish settle_n] finish_early seq_and
Astop [finish_early finish_settled] stop seq_or

Arequest [first_d pulse] request seq_or
Aseq_out [request stop] [request_a finish_a] seq_dac

.model seq_delay10 d_buffer rise_delay=10n fall_delay=10n
.model seq_delay200 d_buffer rise_delay=200n fall_delay=200n
.model seq_delay11000 d_buffer rise_delay=11u fall_delay=11u

* The sequencer ends the run. The 80 us limit is reached only if READY never returns.
* ngspice lowers trtol to 1 when XSPICE devices are present, which costs the ring about 400 points a
* cycle. Trapezoidal integration with trtol 7 and a 1 ns step limit gave 7.9224 MHz at tt against
* 7.9229 MHz with a 0.5 ns limit and trtol 1, in 30% fewer iterations than gear with trtol 3 (7.9209 MHz,
* netlist of 1172871). The header's gear stays for the other benches.
.control
set filetype=binary
set xtrtol=7
option method=trap
save v(clk) v(ready) v(pd) v(vdd) v(finish_a) i(vdd) v(xdut.clk_osc) v(xdut.por_n) v(xdut.vreg) v(xdut.vcs) v(xdut.xtpc.ngate)
stop when v(finish_a) > 0.5
tran 0.5n 80u 0 1n
write clock.raw
.endc
.end
