// Single-vector wrapper of lubtick_wake for ngspice's d_cosim.
module lubtick_wake_cosim (
  input  logic [3:0] in,   // {por_n, pd_lv, clk_dly, clk_osc}
  output logic [1:0] out   // {rdy, clk_en}
);

  lubtick_wake wake (
    .clk_osc (in[0]),
    .clk_dly (in[1]),
    .pd_lv   (in[2]),
    .por_n   (in[3]),
    .clk_en  (out[0]),
    .rdy     (out[1])
  );

endmodule
