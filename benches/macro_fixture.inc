* SUPPLIES
* VDD ramps in 2 us with PD high, as at a power-on with the macro disabled.
Vdd vdd 0 pwl(0 0 2u {vdd})
Vcore vcore 0 {vcore}
Vbg bg 0 pwl(0 0 2u {vbg})
Rbg bg vbg_pin 10k

* DEVICE UNDER TEST
XDUT vdd 0 vbg_pin pd clk ready lubtick

* PINS AND LOADS
* Each output drives 200 fF of wiring and one core-supply buffer.
Cclk clk 0 200f
Cready ready 0 200f
XBUFCLK clk_core clk vcore 0 sg13g2_buf_2
XBUFREADY ready_core ready vcore 0 sg13g2_buf_2
Cclk_core clk_core 0 10f
Cready_core ready_core 0 10f

* PD STIMULUS
* The bench's own sequencer, in event-driven logic. PD is high until tpd. A ripple counter of CLK rises,
* cleared while READY is low, arms the sequencer after 24 cycles. On the first arming, PD rises 10 ns
* into the next high phase and falls 10 ns later, which clears the count without stopping the analog.
* On the second arming, PD rises 47 ns after a CLK rise (the middle of the low phase at 8 MHz) and stays
* high. The run stops 600 ns after that. PD is driven at the VDD level through 1 kOhm with 1 ns edges.
Vfirst first 0 pwl(0 1.2 {tpd} 1.2 {tpd + 1n} 0)
Vone one 0 1.2
Aseq_in [clk ready first one] [clk_d ready_d first_d one_d] seq_adc
Aready_n ready_d ready_n seq_inverter
Acount0 count0_n clk_d NULL ready_n count0 count0_n seq_flop
Acount1 count1_n count0_n NULL ready_n count1 count1_n seq_flop
Acount2 count2_n count1_n NULL ready_n count2 count2_n seq_flop
Acount3 count3_n count2_n NULL ready_n count3 count3_n seq_flop
Acount4 count4_n count3_n NULL ready_n count4 count4_n seq_flop
Aarmed [count4 count3] armed seq_and

Ago1 [armed done1_n] go1 seq_and
Ahit1 go1 clk_d NULL NULL hit1 hit1_n seq_flop
Ahit1_early hit1 hit1_early seq_delay10
Ahit1_late hit1 hit1_late seq_delay20
Ahit1_late_n hit1_late hit1_late_n seq_inverter
Apulse1 [hit1_early hit1_late_n] pulse1 seq_and
Adone1 one_d hit1_late NULL NULL done1 done1_n seq_flop

Ago2 [armed done1] go2 seq_and
Ahit2 go2 clk_d NULL NULL hit2 hit2_n seq_flop
Apulse2 hit2 pulse2 seq_delay47
Afinish pulse2 finish seq_delay600

Arequest [first_d pulse1 pulse2] request seq_or
Aseq_out [request finish] [request_a finish_a] seq_dac
Bpd pd_drive 0 V = v(vdd) * v(request_a)
Rpd pd_drive pd 1k
Cpd pd 0 100f

.model seq_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.1n fall_delay=0.1n
.model seq_inverter d_inverter rise_delay=0.1n fall_delay=0.1n
.model seq_and d_and rise_delay=0.1n fall_delay=0.1n
.model seq_or d_or rise_delay=0.1n fall_delay=0.1n
.model seq_flop d_dff clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n
.model seq_delay10 d_buffer rise_delay=10n fall_delay=10n
.model seq_delay20 d_buffer rise_delay=20n fall_delay=20n
.model seq_delay47 d_buffer rise_delay=47n fall_delay=47n
.model seq_delay600 d_buffer rise_delay=600n fall_delay=600n
.model seq_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
