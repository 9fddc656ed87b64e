* SUPPLIES
* Each bench drives VDD itself. VBG ramps in 2 us with VDD, and a bench that sets supply_start=1 starts
* from the operating point with both up.
Vcore vcore 0 {vcore}
Vbg bg 0 pwl(0 {supply_start * vbg} 2u {vbg})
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

* PD DRIVE
* Each bench makes request_a (0 or 1) with 1 ns edges. PD is driven at the VDD level through 1 kOhm.
Bpd pd_drive 0 V = v(vdd) * v(request_a)
Rpd pd_drive pd 1k
Cpd pd 0 100f

* SEQUENCER MODELS
.model seq_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.1n fall_delay=0.1n
.model seq_inverter d_inverter rise_delay=0.1n fall_delay=0.1n
.model seq_and d_and rise_delay=0.1n fall_delay=0.1n
.model seq_or d_or rise_delay=0.1n fall_delay=0.1n
.model seq_flop d_dff clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n
.model seq_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
