synthetic Lubtick pins for the pulses measurement tests
* clk_osc rises at 0.5 ns + k T with T = 125 ns. A por_n rise at m T + 30.5 ns is followed by the
* 64th clk_osc rise at (m + 64) T + 0.5 ns, and READY rises 70 ns after that.
* Wake 1: PD falls at 16 T, por_n rises at m1 T, READY after (m1 + 48) T + 68 ns.
* Wake 2: a 20 ns PD pulse at 112 T + 40 ns, count from PD falling, READY after 64 T + 8 ns.
* Wake 3: a 1 us power-down from 200 T + 40 ns, por_n rises at (208 + m3) T, READY after (m3 + 64) T + 28 ns.
* PD rises for good at 320 T + 40 ns.
.param T=125n m1=24 m3=30 clears=1 early2=0 clk_low=0 clk_high=1.2
.param ready1={(m1 + 64) * T + 70.5n} ready2={176 * T + 70.5n - early2 * T} ready3={(272 + m3) * T + 70.5n}

.subckt synthetic clk ready pd
Vosc clk_osc 0 pulse(0 1.2 0 1n 1n 61.5n 125n)
Vclkraw clkraw 0 pulse(0 1.2 2n 1n 1n 61.5n 125n)
Ven en 0 pwl(0 0 {ready1 + 20n} 0 {ready1 + 21n} 1 {112 * T + 90n} 1 {112 * T + 91n} 0
+ {176 * T + 90n} 0 {176 * T + 91n} 1 {200 * T + 90n} 1 {200 * T + 91n} 0
+ {ready3 + 20n} 0 {ready3 + 21n} 1 {320 * T + 90n} 1 {320 * T + 91n} 0)
Bclk clk 0 V = {clk_low} + ({clk_high} - {clk_low}) * v(clkraw) / 1.2 * v(en)
Vpd pd 0 pwl(0 3.3 {16 * T} 3.3 {16 * T + 5n} 0
+ {112 * T + 40n} 0 {112 * T + 45n} 3.3 {112 * T + 60n} 3.3 {112 * T + 65n} 0
+ {200 * T + 40n} 0 {200 * T + 45n} 3.3 {208 * T + 40n} 3.3 {208 * T + 45n} 0
+ {320 * T + 40n} 0 {320 * T + 45n} 3.3)
Vpor por_n 0 pwl(0 0 {m1 * T + 30n} 0 {m1 * T + 31n} 1.2
+ {200 * T + 300n} 1.2 {200 * T + 301n} 0 {(208 + m3) * T + 30n} 0 {(208 + m3) * T + 31n} 1.2)
Vready ready 0 pwl(0 0 {ready1 - 0.5n} 0 {ready1 + 0.5n} 1.2
+ {112 * T + 100n} 1.2 {112 * T + 101n} {1.2 - 1.2 * clears} {ready2 - 0.5n} {1.2 - 1.2 * clears} {ready2 + 0.5n} 1.2
+ {200 * T + 100n} 1.2 {200 * T + 101n} 0 {ready3 - 0.5n} 0 {ready3 + 0.5n} 1.2
+ {320 * T + 100n} 1.2 {320 * T + 101n} 0)
Vvreg vreg 0 pwl(0 0 {16 * T} 0 {24 * T} 1.2 {200 * T + 300n} 1.2 {204 * T} 0.05 {208 * T} 0.05 {216 * T} 1.2)
Rclk clk 0 10k
.ends synthetic

XDUT clk ready pd synthetic

.control
set filetype=binary
tran 0.2n 40.25u 0 0.5n
write pulses.raw v(clk) v(ready) v(pd) v(xdut.clk_osc) v(xdut.por_n) v(xdut.vreg)
.endc
.end
