// Clock and power-down stand-in for the macro around the wake logic.
`timescale 1ns / 1ps

module lubtick_standin #(
  parameter real PeriodNs     = 125.0,   // 8 MHz
  parameter real ClockDelayNs = 2.0,     // delay chain in out_drv
  parameter real ShiftNs      = 1.0,     // PD to pd_lv
  parameter real ReadyDelayNs = 2.0,     // delay before the READY driver
  parameter real DischargeNs  = 500.0,   // pd_hv set to VREG below the por_n threshold
  parameter real StartNs      = 8000.0   // pd_hv released to por_n rising
) (
  input  logic pd,
  output logic clk,
  output logic ready
);

  logic clk_osc, clk_dly, pd_lv, por_n, pd_hv, ready_dly;
  logic clk_en, rdy;

  // POWER-UP LEVELS
  // Set after a zero delay, once every process of the logic waits on its events, so that its
  // asynchronous clears see por_n fall. Declaration values would give no event.
  initial begin
    #0;
    clk_osc   = 1'b0;
    clk_dly   = 1'b0;
    pd_lv     = pd;
    por_n     = 1'b0;
    pd_hv     = pd;
    ready_dly = 1'b0;
  end

  lubtick_wake wake (
    .clk_osc (clk_osc),
    .clk_dly (clk_dly),
    .pd_lv   (pd_lv),
    .por_n   (por_n),
    .clk_en  (clk_en),
    .rdy     (rdy)
  );

  // PD LEVEL SHIFTERS
  always @(pd)
    pd_lv <= #(ShiftNs) pd;

  // Set by PD while clk_en is low, held until VREG has gone.
  always @*
    if (pd && !clk_en)
      pd_hv = 1'b1;
    else if (!pd && !por_n)
      pd_hv = 1'b0;

  // ANALOG SEQUENCE
  // A start is abandoned when pd_hv is set again before por_n rises.
  initial forever begin
    wait (!pd_hv);
    fork : starting
      #(StartNs) por_n = 1'b1;
      @(posedge pd_hv);
    join_any
    disable starting;

    wait (pd_hv);
    #(DischargeNs) por_n = 1'b0;
  end

  // RING
  // The start switch holds the ring while por_n is low, so clk_osc stops low.
  initial forever begin
    wait (por_n);
    #(PeriodNs / 2);
    while (por_n) begin
      clk_osc = 1'b1;
      #(PeriodNs / 2);
      clk_osc = 1'b0;
      #(PeriodNs / 2);
    end
  end

  always @(negedge por_n)
    clk_osc = 1'b0;

  always @(clk_osc)
    clk_dly <= #(ClockDelayNs) clk_osc;

  // OUTPUT DRIVERS
  always @(rdy)
    ready_dly <= #(ReadyDelayNs) rdy;

  assign clk   = clk_dly & clk_en & por_n & ~pd_hv;
  assign ready = ready_dly & por_n & ~pd_hv;

endmodule
