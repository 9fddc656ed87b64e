Lubtick ring: the osc_core ring alone, with its tail and load biases from sources
.include ../cells/osc_core.spice

* SUPPLY AND BIASES
* VCS sits at the replica loop's average operating point at tt with vcomp at 0.433 V (replica_amp and
* osc_core from the schematic, 8.06 MHz), through 10 kOhm. The core's own copies set VCTRL from it.
Vreg vreg_src 0 1.2
Rreg vreg_src vreg 2
Creg vreg 0 20p  ; regulator output capacitor
Vcs vcs_src 0 0.800
Rcs vcs_src vcs 10k

* RING START, as por_n releases it
Vpor por_src 0 PWL(0 0 50n 0 51n 1.2)
Rpor por_src por_n 1k

* CORE
Xosc vreg 0 vcs vctrl vrep outp outn por_n osc_core

* D2S INPUT LOAD
XMlp 0 outp 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMln 0 outn 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* STOP COUNTER
* The run stops at the 24th rise of OUTP after por_n (counter bits 3 and 4 set).
.model ring_adc adc_bridge in_low=0.8 in_high=0.8 rise_delay=0.1n fall_delay=0.1n
.model ring_inverter d_inverter rise_delay=0.1n fall_delay=0.1n
.model ring_and d_and rise_delay=0.1n fall_delay=0.1n
.model ring_flop d_dff clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n
.model ring_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
Aring_in [outp por_n] [out_d por_d] ring_adc
Apor_n por_d por_low ring_inverter
Acount0 count0_n out_d NULL por_low count0 count0_n ring_flop
Acount1 count1_n count0_n NULL por_low count1 count1_n ring_flop
Acount2 count2_n count1_n NULL por_low count2 count2_n ring_flop
Acount3 count3_n count2_n NULL por_low count3 count3_n ring_flop
Acount4 count4_n count3_n NULL por_low count4 count4_n ring_flop
Astop [count3 count4] stop ring_and
Aring_out [stop] [done_a] ring_dac

.control
save v(outp) v(outn) v(done_a)
stop when v(done_a) > 0.5
tran 0.5n 20u 0 1n
let vdiff = v(outp) - v(outn)
meas tran ta when vdiff=0.1 rise=6
meas tran tb when vdiff=0.1 rise=22
let freq = 16 / (tb - ta) / 1e6
echo "freq_mhz = $&freq"
meas tran vmax max v(outp) from=$&ta to=$&tb
meas tran vmin min v(outp) from=$&ta to=$&tb
let swing = vmax - vmin
echo "swing_v = $&swing"
.endc
.end
