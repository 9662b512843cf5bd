// Shell around sarfwd_ctrl with one input and one output vector for d_cosim.
//
// vlnggen reorders separate ports, so every signal goes through the two vectors below.
// Build with `make cosim`. In ngspice the vectors are listed MSB first, and every bridge delay is set:
//
//   .model ctrl d_cosim simulation="/path/to/project/build/cosim/ctrl_cosim.so" delay=10p
//   .model todigital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
//   .model tolevel dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1e-15 t_rise=20p t_fall=20p)
//   actrl [w7 w6 w5 w4 w3 w2 w1 w0 a3 a2 a1 a0 we win_lo win_hi pe_flag rst_n fb ref]
//   + [s2 s1 s0 r7 r6 r5 r4 r3 r2 r1 r0 cal_fail lock trim1 trim0 preset pfd_en div_en vco_en bias_en
//   + b4 b3 b2 b1 b0] ctrl
//
// The outputs stay 0 until the first input event. Verilator starts every register at 0, not at its
// reset value, so rst_n must be held low for a few ref edges at the start.

module ctrl_cosim (
  input  wire [18:0] inputs,
  output wire [24:0] outputs
);

  wire [7:0] rdata;
  wire [4:0] band;
  wire [1:0] trim;
  wire       bias_en;
  wire       vco_en;
  wire       div_en;
  wire       pfd_en;
  wire       preset;
  wire       lock;
  wire       cal_fail;

  sarfwd_ctrl dut (
    .ref_clk (inputs[0]),
    .fb_clk  (inputs[1]),
    .rst_n   (inputs[2]),
    .pe_flag (inputs[3]),
    .win_hi  (inputs[4]),
    .win_lo  (inputs[5]),
    .we      (inputs[6]),
    .addr    (inputs[10:7]),
    .wdata   (inputs[18:11]),
    .rdata   (rdata),
    .band    (band),
    .bias_en (bias_en),
    .vco_en  (vco_en),
    .div_en  (div_en),
    .pfd_en  (pfd_en),
    .preset  (preset),
    .trim    (trim),
    .lock    (lock),
    .cal_fail(cal_fail)
  );

  assign outputs = {dut.sequencer.state, rdata, cal_fail, lock, trim,
                    preset, pfd_en, div_en, vco_en, bias_en, band};

endmodule
