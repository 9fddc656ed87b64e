synthetic Lubtick pins for the measurement tests
* CLK is 8 MHz with a 50 ns high phase (40% duty) at 50% crossings: pw + (tr + tf)/2.
.param clk_low=0 clk_high=1.2 clk_width=49n

.subckt synthetic clk ready pd
Vosc clk_osc 0 pulse(0 1.2 0 1n 1n 61.5n 125n)
Vpor por_n 0 pwl(0 0 3.03u 0 3.031u 1.2)
Vready ready 0 pwl(0 0 11.07u 0 11.071u 1.2)
Vclk clk 0 pulse({clk_low} {clk_high} 11.1245u 1n 1n {clk_width} 125n)
Vpd pd 0 pwl(0 3.3 2u 3.3 2.005u 0)
Rclk clk 0 10k
.ends synthetic

XDUT clk ready pd synthetic
VDD vdd 0 3.3
Rload vdd 0 33k

.control
set filetype=binary
tran 0.2n 15u 0 0.5n
write clock.raw v(clk) v(ready) v(pd) v(vdd) v(xdut.clk_osc) v(xdut.por_n) i(vdd)
.endc
.end
