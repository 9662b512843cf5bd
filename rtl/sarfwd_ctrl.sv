// Control logic of the synthesiser: sequencer, band search, lock, drift tracking and registers.
module sarfwd_ctrl #(
  parameter int BIAS_CYCLES     = 64,
  parameter int START_CYCLES    = 16,
  parameter int SETTLE_CYCLES   = 16,
  parameter int COUNT_CYCLES    = 256,
  parameter int COUNT_TOLERANCE = 2,
  parameter int COUNT_TIMEOUT   = 32,
  parameter int LOCK_CYCLES     = 64,
  parameter int UNLOCK_CYCLES   = 32,
  parameter int ACQUIRE_CYCLES  = 1024,
  parameter int STEP_CYCLES     = 32,
  parameter int HOLDOFF_CYCLES  = 256,
  parameter int END_CYCLES      = 64
) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       pe_flag,
  input  logic       win_hi,
  input  logic       win_lo,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [4:0] band,
  output logic       bias_en,
  output logic       vco_en,
  output logic       div_en,
  output logic       pfd_en,
  output logic       preset,
  output logic [1:0] trim,
  output logic       lock,
  output logic       cal_fail
);

  logic       ref_rst_n;
  logic       fb_rst_n;
  logic       pe_sync;
  logic       win_hi_sync;
  logic       win_lo_sync;

  logic       enable;
  logic       auto_restart;
  logic       band_override;
  logic       track_enable;
  logic [4:0] band_value;

  logic [2:0] state;
  logic       tracking;
  logic       step_down;
  logic       step_up;
  logic       end_fail;
  logic       count_run;
  logic       count_done;
  logic [9:0] count_value;
  logic [9:0] count_last;

  // RESETS
  // The fb domain has no clock while div_en is low, so its reset asserts without one.
  sarfwd_reset_sync ref_reset (.clk(ref_clk), .async_rst_n(rst_n),           .rst_n(ref_rst_n));
  sarfwd_reset_sync fb_reset  (.clk(fb_clk),  .async_rst_n(rst_n && div_en), .rst_n(fb_rst_n));

  // INPUT SYNCHRONISERS
  sarfwd_sync pe_stage     (.clk(ref_clk), .rst_n(ref_rst_n), .in(pe_flag), .out(pe_sync));
  sarfwd_sync win_hi_stage (.clk(ref_clk), .rst_n(ref_rst_n), .in(win_hi),  .out(win_hi_sync));
  sarfwd_sync win_lo_stage (.clk(ref_clk), .rst_n(ref_rst_n), .in(win_lo),  .out(win_lo_sync));

  // REGISTERS
  sarfwd_regs registers (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .addr         (addr),
    .wdata        (wdata),
    .we           (we),
    .rdata        (rdata),
    .state        (state),
    .lock         (lock),
    .cal_fail     (cal_fail),
    .band         (band),
    .count        (count_last),
    .enable       (enable),
    .auto_restart (auto_restart),
    .band_override(band_override),
    .track_enable (track_enable),
    .trim         (trim),
    .band_value   (band_value)
  );

  // SEQUENCER
  sarfwd_seq #(
    .BIAS_CYCLES    (BIAS_CYCLES),
    .START_CYCLES   (START_CYCLES),
    .SETTLE_CYCLES  (SETTLE_CYCLES),
    .COUNT_CYCLES   (COUNT_CYCLES),
    .COUNT_TOLERANCE(COUNT_TOLERANCE),
    .LOCK_CYCLES    (LOCK_CYCLES),
    .UNLOCK_CYCLES  (UNLOCK_CYCLES),
    .ACQUIRE_CYCLES (ACQUIRE_CYCLES)
  ) sequencer (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .enable       (enable),
    .auto_restart (auto_restart),
    .band_override(band_override),
    .band_value   (band_value),
    .pe_flag      (pe_sync),
    .step_down    (step_down),
    .step_up      (step_up),
    .end_fail     (end_fail),
    .count_done   (count_done),
    .count_value  (count_value),
    .count_run    (count_run),
    .tracking     (tracking),
    .state        (state),
    .band         (band),
    .bias_en      (bias_en),
    .vco_en       (vco_en),
    .div_en       (div_en),
    .pfd_en       (pfd_en),
    .preset       (preset),
    .lock         (lock),
    .cal_fail     (cal_fail)
  );

  // DRIFT TRACKING
  sarfwd_track #(
    .STEP_CYCLES   (STEP_CYCLES),
    .HOLDOFF_CYCLES(HOLDOFF_CYCLES),
    .END_CYCLES    (END_CYCLES)
  ) tracker (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .active   (tracking && track_enable),
    .win_hi   (win_hi_sync),
    .win_lo   (win_lo_sync),
    .band_min (band == 5'd0),
    .band_max (band == 5'd31),
    .step_down(step_down),
    .step_up  (step_up),
    .end_fail (end_fail)
  );

  // FB COUNT
  sarfwd_count #(
    .COUNT_CYCLES  (COUNT_CYCLES),
    .TIMEOUT_CYCLES(COUNT_TIMEOUT)
  ) counter (
    .clk     (ref_clk),
    .rst_n   (ref_rst_n),
    .fb_clk  (fb_clk),
    .fb_rst_n(fb_rst_n),
    .active  (div_en),
    .run     (count_run),
    .done    (count_done),
    .value   (count_value),
    .last    (count_last)
  );

endmodule
