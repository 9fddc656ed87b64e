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
XBUFCLK clk clk_core vcore 0 sg13g2_buf_2
XBUFREADY ready ready_core vcore 0 sg13g2_buf_2
Cclk_core clk_core 0 10f
Cready_core ready_core 0 10f

* PD STIMULUS
* The bench's own sequencer: two set-reset latches armed by time windows and set by a CLK rise. Each
* latch output is delayed by a lossless line (10 ns for the high phase, 47 ns for the middle of the
* following low phase at 8 MHz) and PD is driven from VDD through 1 kOhm with real edges.
Barm1 set1 0 V = (time > {tarm1} && time < {tarm1 + thold1} && (v(clk) > 0.6 || v(latch1) > 0.5)) ? 1 : 0
Rarm1 set1 latch1 1k
Carm1 latch1 0 1f
Bline1 line1_drive 0 V = v(latch1)
Rline1 line1_drive line1_in 50
Tdelay1 line1_in 0 late1 0 z0=50 td=10n
Rterm1 late1 0 50
Barm2 set2 0 V = (time > {tarm2} && (v(clk) > 0.6 || v(latch2) > 0.5)) ? 1 : 0
Rarm2 set2 latch2 1k
Carm2 latch2 0 1f
Bline2 line2_drive 0 V = v(latch2)
Rline2 line2_drive line2_in 50
Tdelay2 line2_in 0 late2 0 z0=50 td=47n
Rterm2 late2 0 50
Bpd pd_drive 0 V = v(vdd) * ((time < {tpd} || v(late1) > 0.25 || v(late2) > 0.25) ? 1 : 0)
Rpd_edge pd_drive pd_soft 1k
Cpd_edge pd_soft 0 1p
Rpd pd_soft pd 1k
Cpd pd 0 100f
