// analog_model.sv  Behavioural analog side around the sequencer
// =============================================================================
`timescale 1ps / 1fs

module analog_model (
    input  logic [3:0] code,
    input  logic       preset,
    input  logic       run,
    input  logic       pat,
    input  logic       rq,
    input  logic       upset,
    output logic       ref_clk,
    output logic       clk,
    output logic       early,
    output logic       late,
    output logic       srch,
    output logic       ref_lost
);

  //---- operating point ------------------------------------------------------
  real period    = 1000.0;   // reference period, ps
  bit  ref_on    = 1'b1;
  real d8        = 930.0;    // line delay at code 8 and vstart, ps
  real tau       = 35.0;     // lockdet window, ps
  real kappa     = 3.0;      // 1/V
  real supply    = 1.0;      // delay factor of a supply step
  real beta      = 0.05;     // share of the delay error corrected a cycle
  real vc_low    = -0.15;    // fine range about vstart, V
  real vc_high   = 0.05;
  real v2i_tau   = 1800.0;   // code settling, ps
  real div_delay = 40.0;     // div4 clock to output, ps
  real lost_time = 4000.0;   // refmon time-out, ps

  //---- reference and div4 ---------------------------------------------------
  logic [1:0] divider = 2'd0;

  initial begin
    ref_clk = 1'b0;
    forever
      if (ref_on) begin
        ref_clk = 1'b1;
        #(period / 2.0);
        ref_clk = 1'b0;
        #(period / 2.0);
      end else begin
        #(period / 2.0);
      end
  end

  initial clk = 1'b0;
  always @(posedge ref_clk) divider <= divider + 2'd1;
  always @(divider[1]) clk <= #(div_delay) divider[1];

  //---- refmon ---------------------------------------------------------------
  real last_edge = 0.0;

  initial ref_lost = 1'b0;
  always @(posedge ref_clk) begin
    last_edge = $realtime;
    ref_lost  = 1'b0;
  end
  always #100 if ($realtime - last_edge > lost_time) ref_lost = 1'b1;

  //---- line delay -----------------------------------------------------------
  // The code moves the delay through one pole (v2i), in the log domain, so
  // that a code step settles in the same time up or down.
  real vc          = 0.0;    // control voltage above vstart, V
  real ln_target   = 0.0;
  real ln_coarse   = 0.0;
  real coarse_time = 0.0;

  function automatic void settle_coarse();
    ln_coarse   = ln_target + (ln_coarse - ln_target) * $exp((coarse_time - $realtime) / v2i_tau);
    coarse_time = $realtime;
  endfunction

  function automatic real line_delay();
    settle_coarse();
    return supply * $exp(ln_coarse - kappa * vc);
  endfunction

  // Delay of the applied code at vstart, once settled
  function automatic real band_delay();
    return supply * $exp(ln_target);
  endfunction

  initial begin
    ln_target = $ln(d8);
    ln_coarse = ln_target;
  end

  always @(code or d8) begin
    settle_coarse();
    ln_target = $ln(d8) + (8.0 - code) * $ln(1.2);
  end

  //---- refbuf and line ------------------------------------------------------
  // tb8 is kept as two copies shifted by the window, as lockdet's chains see it
  logic patr = 1'b0, patr_prev = 1'b0;
  logic lin, tb4 = 1'b0, tb8_plus = 1'b0, tb8_minus = 1'b0;
  real  delay_now;

  assign lin = run ? ref_clk : patr;

  always @(lin) begin
    delay_now = line_delay();
    tb4       <= #(delay_now / 2.0) lin;
    tb8_plus  <= #(delay_now + tau) lin;
    tb8_minus <= #(delay_now - tau) lin;
  end

  //---- lockdet --------------------------------------------------------------
  initial begin
    early = 1'b0;
    late  = 1'b0;
    srch  = 1'b0;
  end

  // The bench can force a sample out of window (upset, read as early) or
  // into it (forced_in, which wins).
  bit forced_in = 1'b0;

  always @(posedge ref_clk) begin
    early <= (tb8_plus | upset) & ~forced_in;
    late  <= ~tb8_minus & ~forced_in;
    if (patr && !patr_prev) srch <= tb8_plus;
    patr_prev <= patr;
    patr      <= pat;
  end

  //---- pfd, pump and loop filter --------------------------------------------
  logic pfd_reset = 1'b1;
  real  loop_delay;

  always @(posedge tb4 or posedge rq)
    if (rq) pfd_reset <= 1'b1;
    else    pfd_reset <= 1'b0;

  always @(posedge ref_clk) begin
    if (preset) begin
      vc = 0.0;
    end else if (!pfd_reset) begin
      loop_delay = line_delay();
      vc = vc + beta * (loop_delay - period) / (kappa * loop_delay);
      if (vc < vc_low)  vc = vc_low;
      if (vc > vc_high) vc = vc_high;
    end
  end

endmodule
