// Reset test of the wake logic from an unknown state.
`timescale 1ns / 1ps

module lubtick_wake_reset_tb;

  localparam int  Starts    = 16;
  localparam real HalfNs    = 62.5;
  localparam real DelayNs   = 2.0;
  localparam real WakeNs    = 70 * 2 * HalfNs;  // 64 cycles and a few more
  localparam int  SamplesNs = 40000;

  logic [Starts-1:0] clk_en_all, rdy_all, woke;
  int unknowns = 0;

  // Each start holds its own input levels from time 0, with the clock stopped or running under
  // reset. Only the logic's own state starts unknown.
  for (genvar start = 0; start < Starts; start++) begin : starts
    logic clk_osc, clk_dly, pd_lv, por_n, running;
    logic clk_en, rdy;

    lubtick_wake wake (
      .clk_osc (clk_osc),
      .clk_dly (clk_dly),
      .pd_lv   (pd_lv),
      .por_n   (por_n),
      .clk_en  (clk_en),
      .rdy     (rdy)
    );

    assign clk_en_all[start] = clk_en;
    assign rdy_all[start]    = rdy;

    initial woke[start] = 1'b0;
    always @(posedge rdy) woke[start] = 1'b1;

    // CLOCK
    initial forever begin
      wait (running);
      #(HalfNs) clk_osc = ~clk_osc;
    end

    initial #(DelayNs) clk_dly = clk_osc;

    always @(clk_osc)
      clk_dly <= #(DelayNs) clk_osc;

    // RESET, WAKE, PD PULSE, POWER-DOWN AND POR DIP
    // The levels are set after a zero delay, once every process of the logic waits on its
    // events, so that its asynchronous clears see por_n fall. Declaration values give no event.
    initial begin
      #0;
      clk_osc = 1'(start % 2);
      clk_dly = 1'(start / 2 % 2);
      pd_lv   = 1'(start / 4 % 2);
      por_n   = 1'b0;
      running = 1'(start / 8 % 2);

      #300.0 pd_lv = 1'b0;
      #200.0 por_n = 1'b1;
      running = 1'b1;
      #(WakeNs);

      #100.0 pd_lv = 1'b1;
      #20.0 pd_lv = 1'b0;
      #(WakeNs);

      pd_lv = 1'b1;
      #500.0 por_n = 1'b0;
      running = 1'b0;
      #500.0 pd_lv = 1'b0;
      #1000.0 por_n = 1'b1;
      running = 1'b1;
      #(WakeNs);

      por_n = 1'b0;
      #200.0 por_n = 1'b1;
      #(WakeNs);
    end
  end

  // SAMPLES
  // Samples fall between the input edges, which all lie on whole or half nanoseconds.
  initial begin
    #0.25;
    for (int sample = 0; sample < SamplesNs; sample++) begin
      for (int start = 0; start < Starts; start++)
        if ($isunknown(clk_en_all[start]) || $isunknown(rdy_all[start])) begin
          if (unknowns < 10)
            $display("unknown output at %0.2f ns, start %0d: clk_en %b rdy %b",
                     $realtime, start, clk_en_all[start], rdy_all[start]);
          unknowns++;
        end
      #1.0;
    end

    $display("%0d of %0d starts reached ready", $countones(woke), Starts);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
