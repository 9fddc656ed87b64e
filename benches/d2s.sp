d2s testbench: duty cycle, delay and current of the differential-to-single-ended converter

.include ../cells/d2s.spice
.include ../cells/out_drv.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vreg_d2s vreg_d2s 0 1.2
Vreg_drv vreg_drv 0 1.2

* RING OUTPUTS
* 8 MHz trapezoids with 20 ns edges through 20 kOhm, close to a delay cell's output.
Vring_p ring_p 0 PULSE(0.45 1.2 100n 20n 20n 42.5n 125n)
Vring_n ring_n 0 PULSE(1.2 0.45 100n 20n 20n 42.5n 125n)
Rring_p ring_p outp 20k
Rring_n ring_n outn 20k
Cring_p outp 0 50f $ estimated wire load
Cring_n outn 0 50f $ estimated wire load

* BIAS CURRENT
Ibias ib 0 2u

* CONVERTER AND ITS LOAD
Xd2s vreg_d2s 0 ib outp outn clk_osc d2s
Cwire_clk_osc clk_osc 0 10f $ estimated wire load
Xdrv vdd 0 vreg_drv clk_osc 0 0 0 vdd clk_dly clk ready out_drv
Cclk clk 0 200f
Cready ready 0 200f

.control
save v(outp) v(outn) v(clk_osc) i(vreg_d2s)
tran 20p 1.2u
let diff = v(outp) - v(outn)
meas tran in_rise when diff=0 rise=7
meas tran out_rise when v(clk_osc)=0.6 rise=7
meas tran in_fall when diff=0 fall=7
meas tran out_fall when v(clk_osc)=0.6 fall=7
meas tran out_next when v(clk_osc)=0.6 rise=8
meas tran supply avg i(vreg_d2s) from=600n to=1100n
let duty = 100 * (out_fall - out_rise) / (out_next - out_rise)
let delay_rise = (out_rise - in_rise) * 1e9
let delay_fall = (out_fall - in_fall) * 1e9
let delay = (delay_rise + delay_fall) / 2
let current = -supply * 1e6
echo "duty_pct = $&duty"
echo "delay_ns = $&delay"
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "d2s_ua = $&current"
.endc

.end
