// Real-number model of the Lubtick clock source, fitted per corner from block simulations.
`timescale 1ns / 1ps

module lubtick_model (
  input  real  vdd,    // supply (V), 3.0 to 3.6
  input  real  temp,   // junction temperature (C)
  input  logic pd,     // power-down, active high, asynchronous
  output logic clk,    // gated clock, high for full phases only
  output logic ready   // high while the clock is valid
);

  // CONSTANTS
  localparam real Boltzmann = 1.380649e-23;
  localparam real Charge    = 1.602176634e-19;
  localparam real Kelvin    = 273.15;
  localparam real Stages    = 3.0;   // delay cells in the ring
  localparam real TickNs    = 10.0;  // time step of the supply and start-up states
  localparam real DelayNs   = 2.0;   // out_drv's delay chain on clk_osc and READY
  localparam real VddOn     = 2.0;   // the regulator's headroom check releases near this VDD

  // FITTED PARAMETERS
  // Quantities with suffixes _0, _1 and _2 are c0 + c1 dT + c2 dT^2 with dT = temp - t0_c.
  real t0_c;
  real vreg_v, vreg_good_v, vreg_fall_us, bias_us, soft_us, ptat_us, por_us;
  real k_div, rl_rg, rl_rp;
  real sen_0, sen_1, sen_2, sen_vreg;
  real off_0, off_1, off_2;
  real ptat_0, ptat_1, ptat_2;
  real beta_0, beta_1, beta_2, vt_0, vt_1, vt_2;
  real vtn_0, vtn_1, vtn_2, ktail_0, ktail_1, ktail_2;
  real cring_0, cring_1, cring_2, cslope_0, cslope_1, cslope_2, dv_0;

  function real fitted(input string name);
    real value;
    if (!$value$plusargs({name, "=%g"}, value))
      $fatal(1, "lubtick_model: no +%s= given; the model bench writes every parameter", name);
    return value;
  endfunction

  initial begin
    t0_c         = fitted("t0_c");
    vreg_v       = fitted("vreg_v");
    vreg_good_v  = fitted("vreg_good_v");
    vreg_fall_us = fitted("vreg_fall_us");
    bias_us      = fitted("bias_us");
    soft_us      = fitted("soft_us");
    ptat_us      = fitted("ptat_us");
    por_us       = fitted("por_us");
    k_div        = fitted("k_div");
    rl_rg        = fitted("rl_rg");
    rl_rp        = fitted("rl_rp");
    sen_0        = fitted("sen_0");
    sen_1        = fitted("sen_1");
    sen_2        = fitted("sen_2");
    sen_vreg     = fitted("sen_vreg");
    off_0        = fitted("off_0");
    off_1        = fitted("off_1");
    off_2        = fitted("off_2");
    ptat_0       = fitted("ptat_0");
    ptat_1       = fitted("ptat_1");
    ptat_2       = fitted("ptat_2");
    beta_0       = fitted("beta_0");
    beta_1       = fitted("beta_1");
    beta_2       = fitted("beta_2");
    vt_0         = fitted("vt_0");
    vt_1         = fitted("vt_1");
    vt_2         = fitted("vt_2");
    vtn_0        = fitted("vtn_0");
    vtn_1        = fitted("vtn_1");
    vtn_2        = fitted("vtn_2");
    ktail_0      = fitted("ktail_0");
    ktail_1      = fitted("ktail_1");
    ktail_2      = fitted("ktail_2");
    cring_0      = fitted("cring_0");
    cring_1      = fitted("cring_1");
    cring_2      = fitted("cring_2");
    cslope_0     = fitted("cslope_0");
    cslope_1     = fitted("cslope_1");
    cslope_2     = fitted("cslope_2");
    dv_0         = fitted("dv_0");
  end

  function automatic real poly(input real c0, input real c1, input real c2, input real dt);
    return c0 + dt * (c1 + dt * c2);
  endfunction

  // ANALOG STATE
  real  vreg;     // internal 1.2 V rail
  real  soft_ref; // soft-start reference
  real  sensor;   // sensor Vsg, s
  real  iptat_v;  // Rl i_ptat
  real  dv;       // swing VREG - vcomp
  real  vcomp;    // compensation voltage
  real  itail;    // tail current of one delay cell
  real  vcs;      // tail gate set by the replica loop
  real  freq_hz;  // ring frequency

  logic bias_good, vreg_good, ptat_good, por_n;
  logic pd_hv, pd_lv, clk_osc, clk_dly, clk_en, rdy;
  real  bias_ns, ptat_ns, por_ns;

  // COMPENSATION AND RING
  // TPC: dV = k (s - offset) + Rl i_ptat - (Rl/Rg) VREG, with i_ptat = g Ut / Rp.
  // Replica loop: the tail carries what both loads pass at Vsg = dV, so VCS follows.
  // Ring: f = I / (2 N C dV), with C the fitted charge per volt of one output.
  task automatic settle_analog();
    real dt, ut, overdrive, cap;
    dt      = temp - t0_c;
    ut      = Boltzmann * (temp + Kelvin) / Charge;
    sensor  = poly(sen_0, sen_1, sen_2, dt) + sen_vreg * (vreg - vreg_v);
    iptat_v = rl_rp * poly(ptat_0, ptat_1, ptat_2, dt) * ut;
    dv      = k_div * (sensor - poly(off_0, off_1, off_2, dt)) + iptat_v - rl_rg * vreg;
    vcomp   = vreg - dv;
    if (vcomp < 0.0) vcomp = 0.0;
    if (vcomp > vreg) vcomp = vreg;
    dv        = vreg - vcomp;
    overdrive = dv - poly(vt_0, vt_1, vt_2, dt);
    if (overdrive > 0.0 && vreg > 0.5 * vreg_v) begin
      itail   = poly(beta_0, beta_1, beta_2, dt) * overdrive * overdrive;
      vcs     = poly(vtn_0, vtn_1, vtn_2, dt) + $sqrt(itail / poly(ktail_0, ktail_1, ktail_2, dt));
      cap     = poly(cring_0, cring_1, cring_2, dt) + poly(cslope_0, cslope_1, cslope_2, dt) * (dv - dv_0);
      freq_hz = itail / (2.0 * Stages * cap * dv);
    end else begin
      itail   = 0.0;
      vcs     = 0.0;
      freq_hz = 0.0;
    end
  endtask

  // POWER-DOWN
  // pd_hv is set while PD is high and the gate is shut, and held until VREG has fallen below the
  // detector, so it can never hold the analog on by itself.
  always @(pd)
    pd_lv = pd;

  always_latch
    if (pd && !clk_en)
      pd_hv = 1'b1;
    else if (!vreg_good)
      pd_hv = 1'b0;

  // SUPPLY AND START-UP
  initial begin
    vreg      = 0.0;
    soft_ref  = 0.0;
    bias_good = 1'b0;
    vreg_good = 1'b0;
    ptat_good = 1'b0;
    bias_ns   = 0.0;
    ptat_ns   = 0.0;
    por_ns    = 0.0;
  end

  // Power-up levels of pd_lv and por_n are set after a zero delay, once every process of the wake logic
  // waits on its events, so that its asynchronous clears see their first edge. Values set at time 0
  // could come before those processes wait and leave the wake count unknown.
  initial begin
    #0;
    pd_lv = pd;
    por_n = 1'b0;
  end

  always begin
    #(TickNs);

    if (pd_hv || vdd < VddOn) begin
      bias_good = 1'b0;
      bias_ns   = 0.0;
    end else if (!bias_good) begin
      bias_ns   = bias_ns + TickNs;
      bias_good = bias_ns >= 1e3 * bias_us;
    end

    // The pass device only sources, so the rail falls with its loads while the soft start restarts.
    if (bias_good) begin
      soft_ref = soft_ref + vreg_v * TickNs / (1e3 * soft_us);
      if (soft_ref > vreg_v) soft_ref = vreg_v;
    end else begin
      soft_ref = 0.0;
    end
    vreg = vreg * $exp(-TickNs / (1e3 * vreg_fall_us));
    if (soft_ref > vreg) vreg = soft_ref;
    vreg_good = vreg > vreg_good_v;

    if (!bias_good) begin
      ptat_good = 1'b0;
      ptat_ns   = 0.0;
    end else if (!ptat_good) begin
      ptat_ns   = ptat_ns + TickNs;
      ptat_good = ptat_ns >= 1e3 * ptat_us;
    end

    if (pd_hv || !vreg_good || !ptat_good) begin
      por_n  = 1'b0;
      por_ns = 0.0;
    end else if (!por_n) begin
      por_ns = por_ns + TickNs;
      por_n  = por_ns >= 1e3 * por_us;
    end

    settle_analog();
  end

  // RING AND D2S
  // The start switch holds stage 1 while por_n is low, so every wake starts from the same state.
  initial begin
    clk_osc = 1'b0;
    clk_dly = 1'b0;
    ready   = 1'b0;
  end

  always begin
    if (!por_n) begin
      clk_osc = 1'b0;
      @(posedge por_n);
    end
    settle_analog();
    if (freq_hz > 0.0) begin
      /* verilator lint_off ZERODLY */
      #(0.5e9 / freq_hz);
      /* verilator lint_on ZERODLY */
      clk_osc = por_n ? ~clk_osc : 1'b0;
    end else begin
      #(TickNs);
    end
  end

  always @(clk_osc)
    clk_dly <= #(DelayNs) clk_osc;

  // WAKE LOGIC
  lubtick_wake wake (
    .clk_osc (clk_osc),
    .clk_dly (clk_dly),
    .pd_lv   (pd_lv),
    .por_n   (por_n),
    .clk_en  (clk_en),
    .rdy     (rdy)
  );

  // OUTPUT DRIVER
  // CLK and READY are held low while pd_hv is set or por_n is low.
  logic hold, ready_gate;

  assign hold       = pd_hv | ~por_n;
  assign clk        = clk_dly & clk_en & ~hold;
  assign ready_gate = rdy & clk_en & ~hold;

  always @(ready_gate)
    ready <= #(DelayNs) ready_gate;

endmodule
