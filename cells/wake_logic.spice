.subckt wake_logic CLK_OSC CLK_DLY PD_LV POR_N CLK_EN RDY

* Vector bit 3 is the first node in each list, because the co-simulation
* shim maps d_cosim index 0 to the most significant bit.
aadc [POR_N PD_LV CLK_DLY CLK_OSC] [por_d pd_d dly_d osc_d] wake_adc
awake [por_d pd_d dly_d osc_d] [rdy_d en_d] wake_cosim
adac [rdy_d en_d] [RDY CLK_EN] wake_dac

.model wake_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=0.1n fall_delay=0.1n
.model wake_cosim d_cosim simulation="$ROOT/build/cosim/lubtick_wake_cosim.so" delay=0.1n
.model wake_dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=0.1n t_fall=0.1n

.ends wake_logic
