// Wake-up counter and glitch-free clock gate for the Lubtick clock source.
module lubtick_wake (
  input  logic clk_osc,
  input  logic clk_dly,
  input  logic pd_lv,
  input  logic por_n,
  output logic clk_en,
  output logic rdy
);

  localparam int unsigned WakeCycles = 64;

  logic       clear;
  logic       ready;
  logic [6:0] cycles;  // rising edges of clk_osc since the clear fell
  logic       window;  // both clock copies low

  assign clear  = pd_lv | ~por_n;
  assign window = ~clk_osc & ~clk_dly;

  // WAKE COUNT
  always_ff @(posedge clk_osc or posedge clear)
    if (clear)
      cycles <= '0;
    else if (cycles != 7'(WakeCycles))
      cycles <= cycles + 7'd1;

  always_ff @(negedge clk_osc or posedge clear)
    if (clear)
      ready <= 1'b0;
    else if (cycles == 7'(WakeCycles))
      ready <= 1'b1;

  // GATE LATCHES
  // The gate opens and closes only while both copies of the clock are low,
  // so the AND that takes clk_dly passes a full high phase or none. rdy is
  // a second latch on the same window so that READY falls with the gate and
  // not with ready, which clears as soon as pd_lv rises.
  always_latch
    if (!por_n)
      clk_en = 1'b0;
    else if (window)
      clk_en = ready & ~pd_lv;

  always_latch
    if (!por_n)
      rdy = 1'b0;
    else if (window)
      rdy = ready;

endmodule
