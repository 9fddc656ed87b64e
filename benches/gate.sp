Lubtick gate bench: the clock gate latch from the kit's cells, a VREG ramp, then PD stepped across the clk_osc edge
.include ../cells/out_drv.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=125n
.param first_edge=2800.5n
.param first_offset=-2n
.param offset_step=0.1n
.param steps=51
.param por_time=2.5u

* SUPPLIES
* VREG rises from 0 to 1.2 V in 2 us, as under the regulator's soft start, behind the 20 pF decoupling.
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 10
Vreg vreg_src 0 pwl(0 0 2u 1.2)
Rreg vreg_src vreg 50
Creg vreg 0 20p
Vcore vcore 0 {vcore}

* OSCILLATOR CLOCK
* 8 MHz at 50%, rising through 0.6 V at 50.5 ns + k period. The kit buffer on VREG stands in for the
* d2s output stage, so clk_osc swings with VREG during the ramp.
Vclk clk_src 0 pulse(0 1.2 50n 1n 1n 61.5n {period})
Rclk clk_src clk_in 1k
Xosc clk_osc clk_in vreg 0 sg13g2_buf_2
Cwire_clk_osc clk_osc 0 20f

* POWER-ON RESET
* pd_ctrl holds POR_N and POR_HV low until VREG and ptat are good. Here they rise 0.5 us after VREG.
Vpor por_src 0 pwl(0 0 {por_time} 0 {por_time + 1n} 1.2)
Rpor por_src por_n 1k
Cwire_por_n por_n 0 20f
Vporhv porhv_src 0 pwl(0 0 {por_time} 0 {por_time + 1n} {vdd})
Rporhv porhv_src por_hv 1k

* PD STEPS
* pd_lv repeats every two clock periods plus one offset step, so each rise lands offset_step later
* against its clk_osc edge, from first_offset on. It falls 40 ns later, inside the high phase, so ready
* sets again on that clk_osc fall and the next edge passes a full phase.
Vpd pd_src 0 pulse(0 1.2 {first_edge + first_offset - 0.1n} 0.2n 0.2n 40n {2 * period + offset_step})
Rpd pd_src pd_lv 1k
Cwire_pd_lv pd_lv 0 20f

* PD_HV is held low. It rises only once clk_en is low, and its clamp can only pull CLK down, so it
* cannot add a pulse to what the gate lets through.
Vpdhv pdhv_src 0 0
Rpdhv pdhv_src pd_hv 1k

* WAKE LOGIC FROM THE KIT'S CELLS
* The 64-cycle count is left out: ready sets on the first clk_osc fall after its clear is released.
Xtie ready_d vreg 0 sg13g2_tiehi
Xosc_n clk_osc_n clk_osc vreg 0 sg13g2_inv_1
Xclear ready_rb pd_lv por_n vreg 0 sg13g2_nor2b_1
Xready ready clk_osc_n ready_d ready_rb vreg 0 sg13g2_dfrbpq_1
Xwindow window clk_osc clk_dly vreg 0 sg13g2_nor2_1
Xenable enable_d pd_lv ready vreg 0 sg13g2_nor2b_1
Xgate clk_en enable_d window por_n vreg 0 sg13g2_dlhrq_1
Xrdy rdy ready window por_n vreg 0 sg13g2_dlhrq_1
Cwire_clk_en clk_en 0 10f
Cwire_rdy rdy 0 10f

* OUTPUT DRIVER AND LOADS
Xdrv vdd 0 vreg clk_osc clk_en rdy pd_hv por_hv clk_dly clk ready_pin out_drv
Cclk clk 0 200f
Cready ready_pin 0 200f
Xbuf_clk clk_core clk vcore 0 sg13g2_buf_2
Xbuf_ready ready_core ready_pin vcore 0 sg13g2_buf_2

* LATCH PRESET
* The gate latch starts with its storage node above its inverse, so that it powers up at 1 unless
* POR_N clears it while VREG rises.
.ic v(xgate.qint)=0.1 v(xgate.qint_b)=0

* RUN LENGTH
* The run ends after the passing edge of the last step, before pd_lv would rise again.
.csparam tstop={first_edge + steps * (2 * period + offset_step) - 20n}

.control
set filetype=binary
save v(clk) v(clk_osc) v(clk_dly) v(clk_en) v(pd_lv) v(ready)
tran 10p $&tstop 0 1n
write gate.raw
.endc

.end
