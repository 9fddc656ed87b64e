// Self-checking testbench of the wake logic inside the real-number model of the macro.
// The model's fitted parameters and the supply and temperature come as plusargs, from one of the
// fit files in benches/model/fits/ that make logic-fits writes from the model bench; benches/logic.sh
// runs the testbench once for each.
`timescale 1ns / 1ps

module lubtick_wake_tb;

  localparam int  WakeCycles   = 64;
  localparam real ReadyDelayNs = 2.0;      // out_drv's delay before the READY driver
  localparam int  ReadyBoundNs = 25000;    // the specification's limit from PD falling to READY
  localparam int  FallBoundNs  = 250;      // two periods from PD rising to READY falling
  localparam int  RunLimitNs   = 2000000;  // whole run, against a hung sequence

  real vdd, temp;
  logic pd = 1'b1;
  logic clk, ready;

  initial begin
    if (!$value$plusargs("tb_vdd=%g", vdd) || !$value$plusargs("tb_temp=%g", temp))
      $fatal(1, "lubtick_wake_tb: +tb_vdd= and +tb_temp= must be given with the model's fit");
  end

  lubtick_model dut (
    .vdd   (vdd),
    .temp  (temp),
    .pd    (pd),
    .clk   (clk),
    .ready (ready)
  );

  wire clk_osc = dut.wake.clk_osc;
  wire clk_dly = dut.wake.clk_dly;
  wire pd_lv   = dut.wake.pd_lv;
  wire por_n   = dut.wake.por_n;

  int failures = 0;
  int wakes = 0;

  function automatic void fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endfunction

  // MONITORS
  logic pd_at_rise  = 1'b0;  // pd_lv at the last clk_osc rise
  logic first_clk   = 1'b0;  // the next CLK rise is the first after READY
  logic cleared     = 1'b1;  // pd_lv or por_n has cleared the count since READY rose
  int   counted     = 0;     // clk_osc rises since the count's clear was released
  int   since_ready = 0;     // clk_osc rises since READY rose
  realtime dly_rise = -1.0;
  realtime dly_fall = -1.0;
  realtime clk_rise = -1.0;
  realtime clk_fall = -1.0;
  realtime osc_rise = -1.0;
  real     period   = 125.0;   // the last clk_osc period, so that PD steps land near the next edge

  always @(posedge clk_osc) begin
    if (osc_rise >= 0.0 && por_n)
      period = $realtime - osc_rise;
    osc_rise = $realtime;
    pd_at_rise = pd_lv;
    since_ready++;
    if (por_n && !pd_lv)
      counted++;
  end

  always @(negedge por_n)
    osc_rise = -1.0;

  always @(posedge pd_lv or negedge por_n) begin
    counted = 0;
    cleared = 1'b1;
  end

  always @(posedge clk_dly) dly_rise = $realtime;
  always @(negedge clk_dly) dly_fall = $realtime;

  // Wake count: READY rises in the low phase after the 64th rise, and CLK starts on the next.
  always @(posedge ready) begin
    if (counted != WakeCycles)
      fail($sformatf("READY rises after %0d clk_osc cycles, not %0d", counted, WakeCycles));
    if (clk_osc)
      fail("READY rises while clk_osc is high");
    since_ready = 0;
    first_clk = 1'b1;
    cleared = 1'b0;
  end

  always @(negedge ready) begin
    if (clk)
      fail("READY falls while CLK is high");
    if (!cleared)
      fail("READY falls with no power-down or reset since it rose");
  end

  // The checks wait 1 ps, so that every edge of this time step has been recorded.
  always @(posedge clk) begin
    clk_rise = $realtime;
    #0.001;
    if (!ready)
      fail("CLK rises while READY is low");
    if (pd_at_rise)
      fail("CLK rises although pd_lv was high at the clk_osc rise before it");
    if (!por_n)
      fail("CLK rises while por_n is low");
    if (clk_rise != dly_rise)
      fail("CLK rises apart from clk_dly, so its high phase is not full");
    if (first_clk && since_ready != 1)
      fail($sformatf("the first CLK rise comes %0d clk_osc cycles after READY, not 1", since_ready));
    first_clk = 1'b0;
  end

  // A phase cut by por_n falling is expected, because the supply that por_n guards has gone.
  always @(negedge clk) begin
    clk_fall = $realtime;
    #0.001;
    if (clk_fall != dly_fall && por_n)
      fail($sformatf("CLK falls %0.3f ns after rising, apart from clk_dly, so its high phase is cut",
                     clk_fall - clk_rise));
  end

  always @(posedge clk_dly) begin
    #0.001;
    if (ready && por_n && !pd_at_rise && !clk)
      fail("CLK misses a high phase while READY is high");
  end

  // SEQUENCE STEPS
  task automatic await_ready(input string name);
    for (int step = 0; step < ReadyBoundNs && !ready; step++)
      #1;
    if (!ready)
      fail($sformatf("%s: READY does not rise within %0d ns", name, ReadyBoundNs));
    else
      repeat (4) @(posedge clk_osc);
    wakes++;
  endtask

  task automatic await_ready_fall(input string name);
    for (int step = 0; step < FallBoundNs && ready; step++)
      #1;
    if (ready)
      fail($sformatf("%s: READY is still high %0d ns after PD rose", name, FallBoundNs));
  endtask

  // PD rises offset ns after a clk_osc edge (before it, if negative) and stays high for width ns.
  task automatic pulse(input bit after_fall, input real offset, input real width, input string name);
    if (after_fall)
      @(negedge clk_osc);
    else
      @(posedge clk_osc);
    #(offset < 0.0 ? period + offset : offset);
    pd = 1'b1;
    #(width);
    pd = 1'b0;
    await_ready_fall(name);
    await_ready(name);
  endtask

  // por_n at the wake logic is forced low offset ns after a clk_osc edge, as a supply dip would.
  task automatic por_dip(input bit after_fall, input real offset, input string name);
    if (after_fall)
      @(negedge clk_osc);
    else
      @(posedge clk_osc);
    #(offset);
    force dut.wake.por_n = 1'b0;
    #(ReadyDelayNs + 1.0);
    if (clk || ready)
      fail($sformatf("%s: CLK or READY is still high after por_n fell", name));
    #(200.0 - ReadyDelayNs - 1.0);
    release dut.wake.por_n;
    await_ready(name);
  endtask

  // SEQUENCE
  real offset;

  initial begin
    #1000.0;
    pd = 1'b0;
    await_ready("power-up");

    // PD in a high and in a low phase, with the macro powered down
    @(posedge clk_osc);
    #10.0;
    if (!clk)
      fail("the PD case for a high phase does not start in a CLK high phase");
    pd = 1'b1;
    await_ready_fall("PD in a high phase");
    #1000.0;
    pd = 1'b0;
    await_ready("PD in a high phase");

    pulse(1'b1, 30.0, 1000.0, "PD in a low phase");

    // short PD pulses
    pulse(1'b0, 10.0, 2.0, "2 ns PD pulse in a high phase");
    pulse(1'b1, 10.0, 2.0, "2 ns PD pulse in a low phase");
    pulse(1'b0, 10.0, 10.0, "10 ns PD pulse in a high phase");
    pulse(1'b1, 10.0, 10.0, "10 ns PD pulse in a low phase");
    pulse(1'b0, 10.0, 20.0, "20 ns PD pulse in a high phase");
    pulse(1'b1, 10.0, 20.0, "20 ns PD pulse in a low phase");

    // PD steps across both clk_osc edges, so that pd_lv lands on each side of clk_dly
    for (int step = 0; step < 15; step++) begin
      offset = -3.25 + 0.5 * step;
      pulse(1'b0, offset, 100.0, $sformatf("PD %0.2f ns from a clk_osc rise", offset));
      pulse(1'b1, offset, 100.0, $sformatf("PD %0.2f ns from a clk_osc fall", offset));
    end

    // por_n falling while the clock runs
    por_dip(1'b1, 30.0, "por_n falling in a low phase");
    por_dip(1'b0, 20.0, "por_n falling in a high phase");

    $display("%0d wakes checked", wakes);
    $display("wake bench failures: %0d", failures);
    $finish;
  end

  initial begin
    #(RunLimitNs);
    fail("the sequence did not end");
    $fatal(1, "stopped after %0d ns", RunLimitNs);
  end

endmodule
