synthetic gate bench traces for the gate measurement tests
* clk_osc rises at 0.5 ns + k T with T = 125 ns, and clk_dly and CLK follow 2 ns later with a high time
* of high.
* ready rises at 8 T + 70 ns. Four pd_lv rises come every 3 T + 1 ns from first_offset before edge 16.
* A step with a negative offset stops edges e and e + T, and one with a positive offset passes edge e
* and stops e + T, so with the defaults two steps pass and two stop. clk_en falls 39.5 ns before each
* stopped edge, which leaves 41.5 ns to the rise of clk_dly.
.param T=125n high=50n first_offset=-1.5n clk_low=0 clk_high=1.2 ramp_glitch=0 runt_height=0
.param tready={8 * T + 70n} e0={16 * T + 0.5n}
.param a0={e0 + (first_offset < 0 ? -40n : 80n)} b0={e0 + 210n}
.param a1={e0 + 3 * T + (first_offset + 1n < 0 ? -40n : 80n)} b1={e0 + 3 * T + 210n}
.param a2={e0 + 6 * T + (first_offset + 2n < 0 ? -40n : 80n)} b2={e0 + 6 * T + 210n}
.param a3={e0 + 9 * T + (first_offset + 3n < 0 ? -40n : 80n)} b3={e0 + 9 * T + 210n}

Vosc clk_osc 0 pulse(0 1.2 0 1n 1n 61.5n {T})
Vdly clk_dly 0 pulse(0 1.2 2n 1n 1n {high - 1n} {T})
Ven en 0 pwl(0 0 {tready + 20n} 0 {tready + 21n} 1 {a0} 1 {a0 + 1n} 0 {b0} 0 {b0 + 1n} 1
+ {a1} 1 {a1 + 1n} 0 {b1} 0 {b1 + 1n} 1 {a2} 1 {a2 + 1n} 0 {b2} 0 {b2 + 1n} 1
+ {a3} 1 {a3 + 1n} 0 {b3} 0 {b3 + 1n} 1)
Vglitch glitch 0 pwl(0 0 500n 0 501n {ramp_glitch} 506n {ramp_glitch} 507n 0)
Vrunt runt 0 pwl(0 0 {12 * T + 90n} 0 {12 * T + 91n} {runt_height} {12 * T + 93n} {runt_height} {12 * T + 94n} 0)
Benable clk_en 0 V = 1.2 * v(en)
Bclk clk 0 V = {clk_low} + ({clk_high} - {clk_low}) * v(clk_dly) / 1.2 * v(en) + v(glitch) + v(runt)
Vready ready 0 pwl(0 0 {tready - 0.5n} 0 {tready + 0.5n} 1.2)
Vpd pd_lv 0 pulse(0 1.2 {e0 + first_offset - 0.1n} 0.2n 0.2n 95n {3 * T + 1n})

.csparam tstop={e0 + 4 * (3 * T + 1n) - 20n}

.control
set filetype=binary
tran 0.1n $&tstop 0 0.5n
write gate.raw v(clk) v(clk_osc) v(clk_dly) v(clk_en) v(pd_lv) v(ready)
.endc
.end
