wake testbench: wake-up count, clock gate and output drivers with the co-simulated logic

.include ../cells/out_drv.spice
.include ../cells/wake_logic.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
* VREG is held at 0 for the first 100 ns to show the held-low outputs.
Vreg vreg 0 PWL(0 0 100n 0 200n 1.2)
Vcore vcore 0 {vcore}

* OSCILLATOR CLOCK
* 8 MHz, 50% at 0.6 V, rising edges at 50 ns + k * 125 ns.
Vclk clk_src 0 PULSE(0 1.2 50n 1n 1n 61.5n 125n)
Rclk clk_src clk_osc 1k
Cwire_clk_osc clk_osc 0 10f $ estimated wire load

* POWER-DOWN AND RESET SEQUENCE
* PD_LV rises 10 ns into the high phase after edge 70 and in the low phase
* after edge 145. POR_N falls inside the first power-down as VREG would.
Vpd pd_src 0 PWL(0 0 9060n 0 9061n 1.2 9600n 1.2 9601n 0 18520n 0 18521n 1.2)
Rpd pd_src pd_lv 1k
Vpor por_src 0 PWL(0 0 330n 0 331n 1.2 9400n 1.2 9401n 0 10030n 0 10031n 1.2)
Rpor por_src por_n 1k
Vpdhv pdhv_src 0 PWL(0 0 9200n 0 9201n {vdd} 9600n {vdd} 9601n 0 18600n 0 18601n {vdd})
Rpdhv pdhv_src pd_hv 1k
Vporhv porhv_src 0 PWL(0 0 330n 0 331n {vdd} 9400n {vdd} 9401n 0 10030n 0 10031n {vdd})
Rporhv porhv_src por_hv 1k

* DEVICES UNDER TEST
Xwake clk_osc clk_dly pd_lv por_n clk_en rdy wake_logic
Xdrv vdd 0 vreg clk_osc clk_en rdy pd_hv por_hv clk_dly clk ready out_drv

* OUTPUT LOADS
Cclk clk 0 200f
Cready ready 0 200f
Xbuf_clk clk_core clk vcore 0 sg13g2_buf_2
Xbuf_ready ready_core ready vcore 0 sg13g2_buf_2

.control
save v(clk_osc) v(clk_dly) v(clk) v(ready) v(pd_lv) v(por_n) v(clk_en) v(rdy)
tran 50p 19u

* wake-up count
meas tran t_por when v(por_n)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
let npts = length(time)
let osc_hi = v(clk_osc) gt 0.6
let osc_rise = osc_hi[1,npts-1] * (1 - osc_hi[0,npts-2])
let t_next = time[1,npts-1]
let in_count = (t_next gt t_por) and (t_next lt t_ready)
let count = mean(osc_rise * in_count) * (npts - 1)
echo "count = $&count"
meas tran t_por_again when v(por_n)=0.6 rise=2
meas tran t_ready_again when v(ready)=0.6 rise=2
let in_recount = (t_next gt t_por_again) and (t_next lt t_ready_again)
let recount = mean(osc_rise * in_recount) * (npts - 1)
echo "recount = $&recount"

* outputs while VREG is off
meas tran clk_off max v(clk) from=0 to=100n
meas tran ready_off max v(ready) from=0 to=100n
let off_mv = 1000 * max(clk_off, ready_off)
echo "off_max_mv = $&off_mv"

* READY against the last CLK phase
meas tran t_pd when v(pd_lv)=0.6 rise=1
meas tran t_last_fall when v(clk)=0.6 fall=1 td=$&t_pd
meas tran t_ready_fall when v(ready)=0.6 fall=1
let ready_lag = 1e9 * (t_ready_fall - t_last_fall)
echo "ready_lag_ns = $&ready_lag"

* oscillator to delayed clock
meas tran dly_rise trig v(clk_osc) val=0.6 td=1u rise=1 targ v(clk_dly) val=0.6 td=1u rise=1
meas tran dly_fall trig v(clk_osc) val=0.6 td=1u fall=1 targ v(clk_dly) val=0.6 td=1u fall=1
let clk_delay = 1e9 * (dly_rise + dly_fall) / 2
echo "clk_delay_ns = $&clk_delay"

* CLK edges, 10% to 90% of 1.2 V
meas tran clk_rise_time trig v(clk) val=0.12 rise=2 targ v(clk) val=1.08 rise=2
meas tran clk_fall_time trig v(clk) val=1.08 fall=2 targ v(clk) val=0.12 fall=2
let clk_edge = 1e9 * max(clk_rise_time, clk_fall_time)
echo "clk_edge_ns = $&clk_edge"

* invariant breaches
let clk_hi = v(clk) gt 0.6
let ready_lo = v(ready) lt 0.6
let pd_hi = v(pd_lv) gt 0.6
let clk_rise = clk_hi[1,npts-1] * (1 - clk_hi[0,npts-2])
let bad = clk_hi * ready_lo
let bad_start = bad[1,npts-1] * (1 - bad[0,npts-2])
let pd_next = pd_hi[1,npts-1]
let errors = (mean(bad_start) + mean(clk_rise * pd_next)) * (npts - 1)

* every CLK high phase
let pulses = mean(clk_rise) * (npts - 1)
let narrowest = 1
let phase = 1
repeat 40
  if phase le pulses
    meas tran high_width trig v(clk) val=0.6 rise=$&phase targ v(clk) val=0.6 fall=$&phase
    if high_width lt narrowest
      let narrowest = high_width
    end
    if high_width lt 56.25n
      let errors = errors + 1
    end
  end
  let phase = phase + 1
end
let narrowest_ns = narrowest * 1e9
echo "pulses = $&pulses"
echo "narrowest_high_ns = $&narrowest_ns"
echo "errors = $&errors"
.endc

.end
