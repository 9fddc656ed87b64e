// Icarus testbench of the Lubtick model: one wake, a temperature sweep or power cycling.
`timescale 1ns / 1ps

module model_tb;

  localparam int  SkipCycles    = 8;
  localparam int  CountCycles   = 64;
  localparam int  ReadyTicks    = 10000;      // 100 us of 10 ns steps
  localparam int  FallTicks     = 200;        // 1 ns steps
  localparam real RunLimitNs    = 5.0e6;      // the sweep needs about 1.6 ms

  real widths[8] = '{2.0, 10.0, 20.0, 100.0, 300.0, 1000.0, 3000.0, 20000.0};  // PD pulses (ns)

  real  vdd, temp;
  logic pd;
  wire  clk, ready;

  lubtick_model dut (
    .vdd   (vdd),
    .temp  (temp),
    .pd    (pd),
    .clk   (clk),
    .ready (ready)
  );

  // RUN LIMIT
  initial begin
    #(RunLimitNs);
    $fatal(1, "model_tb: run limit reached");
  end

  // INVARIANTS
  // A CLK rise while PD is high or READY is low, CLK high while READY falls, and a high phase
  // shorter than 45% of the ring's period at that moment.
  int  violations = 0;
  real rise_ns = 0.0;

  always @(posedge clk) begin
    rise_ns = $realtime;
    if (pd || !ready) violations = violations + 1;
  end

  always @(negedge clk)
    if (dut.freq_hz > 0.0 && $realtime - rise_ns < 0.45e9 / dut.freq_hz)
      violations = violations + 1;

  always @(negedge ready)
    if (clk) violations = violations + 1;

  // WAKE COUNT
  // clk_osc rises from por_n to READY, 64 when the count is right.
  int cycles = 0;

  always @(posedge dut.clk_osc)
    if (!ready) cycles = cycles + 1;

  always @(posedge dut.por_n)
    cycles = 0;

  // STEPS
  real wake_ns;

  task automatic wake(output real ready_us);
    int tick;
    if (pd) begin
      pd = 1'b0;
      wake_ns = $realtime;
    end
    for (tick = 0; tick < ReadyTicks && !ready; tick++)
      #10;
    if (!ready)
      $fatal(1, "model_tb: READY never rose after PD fell");
    ready_us = ($realtime - wake_ns) / 1e3;
  endtask

  task automatic measure(input int count, output real freq_mhz);
    real start;
    repeat (SkipCycles) @(posedge clk);
    start = $realtime;
    repeat (count) @(posedge clk);
    freq_mhz = count * 1e3 / ($realtime - start);
  endtask

  // PD goes high for width_ns, 10 ns after a CLK rise (high phase) or 30 ns after a CLK fall (low phase).
  task automatic power_cycle(input real width_ns, input bit low_phase);
    real ready_us;
    bit  fell;
    if (low_phase)
      @(negedge clk) #30;
    else
      @(posedge clk) #10;
    pd = 1'b1;
    #(width_ns);
    cycles = 0;

    // After a short pulse in a high phase, READY falls only when the gate closes at the end of the phase.
    pd = 1'b0;
    wake_ns = $realtime;
    fell = 1'b0;
    for (int tick = 0; tick < FallTicks && !fell; tick++) begin
      fell = !ready;
      #1;
    end
    if (!fell)
      $fatal(1, "model_tb: READY did not fall after a PD pulse of %0.1f ns", width_ns);
    wake(ready_us);
    $display("cycle %0.1f %0d %.4f %0d %0d", width_ns, low_phase, ready_us, cycles, violations);
    repeat (16) @(posedge clk);
  endtask

  real ready_us, freq_mhz;
  int  kelvin;

  initial begin
    if (!$value$plusargs("tb_vdd=%g", vdd)) $fatal(1, "model_tb: no +tb_vdd=");
    if (!$value$plusargs("tb_temp=%g", temp)) $fatal(1, "model_tb: no +tb_temp=");
    pd = 1'b1;
    #1000;
    wake(ready_us);
    $display("model_ready_us = %.4f", ready_us);
    $display("model_cycles = %0d", cycles);

    if ($test$plusargs("tb_sweep")) begin
      for (kelvin = 233; kelvin <= 398; kelvin++) begin
        temp = kelvin - 273.0;
        measure(CountCycles, freq_mhz);
        $display("sweep %.1f %.6f %.6f %.6f", temp, freq_mhz, dut.vcomp, dut.vcs);
      end
    end else if ($test$plusargs("tb_cycling")) begin
      foreach (widths[i]) begin
        power_cycle(widths[i], 1'b0);
        power_cycle(widths[i], 1'b1);
      end
    end else begin
      measure(CountCycles, freq_mhz);
      $display("model_freq_mhz = %.6f", freq_mhz);
      $display("model_vcomp_v = %.6f", dut.vcomp);
      $display("model_vcs_v = %.6f", dut.vcs);
    end
    $display("model_violations = %0d", violations);
    $finish;
  end

endmodule
