// Band steps from the tuning window comparators, and the bank-end failure.
module sarfwd_track #(
  parameter int STEP_CYCLES    = 32,
  parameter int HOLDOFF_CYCLES = 256,
  parameter int END_CYCLES     = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic active,
  input  logic win_hi,       // synchronised
  input  logic win_lo,       // synchronised
  input  logic band_min,
  input  logic band_max,
  output logic step_down,
  output logic step_up,
  output logic end_fail
);

  localparam int RUN_BITS     = $clog2(END_CYCLES > STEP_CYCLES ? END_CYCLES : STEP_CYCLES);
  localparam int HOLDOFF_BITS = $clog2(HOLDOFF_CYCLES + 1);

  logic [RUN_BITS-1:0]     run_hi;
  logic [RUN_BITS-1:0]     run_lo;
  logic [HOLDOFF_BITS-1:0] holdoff;
  logic                    ready;
  logic                    hi_step_due;
  logic                    lo_step_due;
  logic                    hi_end_due;
  logic                    lo_end_due;

  // DECISIONS
  assign ready       = active && holdoff == '0;
  assign hi_step_due = win_hi && run_hi == RUN_BITS'(STEP_CYCLES - 1);
  assign lo_step_due = win_lo && run_lo == RUN_BITS'(STEP_CYCLES - 1);
  assign hi_end_due  = win_hi && run_hi == RUN_BITS'(END_CYCLES - 1);
  assign lo_end_due  = win_lo && run_lo == RUN_BITS'(END_CYCLES - 1);

  assign step_down = ready && hi_step_due && !win_lo && !band_min;
  assign step_up   = ready && lo_step_due && !win_hi && !band_max;
  assign end_fail  = ready && ((hi_end_due && band_min) || (lo_end_due && band_max));

  // RUN LENGTHS AND HOLD-OFF
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_hi  <= '0;
      run_lo  <= '0;
      holdoff <= '0;
    end else if (!active) begin
      // Tracking starts behind a hold-off, as after a step, because C1 swings out of the
      // window while the loop pulls in from the free-running phase at the start of ACQUIRE.
      run_hi  <= '0;
      run_lo  <= '0;
      holdoff <= HOLDOFF_BITS'(HOLDOFF_CYCLES);
    end else if (holdoff != '0) begin
      run_hi  <= '0;
      run_lo  <= '0;
      holdoff <= holdoff - 1'b1;
    end else if (step_down || step_up) begin
      run_hi  <= '0;
      run_lo  <= '0;
      holdoff <= HOLDOFF_BITS'(HOLDOFF_CYCLES);
    end else begin
      if (!win_hi)
        run_hi <= '0;
      else if (run_hi != '1)
        run_hi <= run_hi + 1'b1;

      if (!win_lo)
        run_lo <= '0;
      else if (run_lo != '1)
        run_lo <= run_lo + 1'b1;
    end
  end

endmodule
