// Start-up sequencer with band search, lock detection and the band register.
module sarfwd_seq #(
  parameter int BIAS_CYCLES     = 64,
  parameter int START_CYCLES    = 16,
  parameter int SETTLE_CYCLES   = 16,
  parameter int COUNT_CYCLES    = 256,
  parameter int COUNT_TOLERANCE = 2,
  parameter int LOCK_CYCLES     = 64,
  parameter int UNLOCK_CYCLES   = 32,
  parameter int ACQUIRE_CYCLES  = 1024
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       auto_restart,
  input  logic       band_override,
  input  logic [4:0] band_value,

  input  logic       pe_flag,       // synchronised
  input  logic       step_down,
  input  logic       step_up,
  input  logic       end_fail,
  input  logic       count_done,
  input  logic [9:0] count_value,
  output logic       count_run,
  output logic       tracking,

  output logic [2:0] state,
  output logic [4:0] band,
  output logic       bias_en,
  output logic       vco_en,
  output logic       div_en,
  output logic       pfd_en,
  output logic       preset,
  output logic       lock,
  output logic       cal_fail
);

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] START   = 3'd2;
  localparam logic [2:0] SEARCH  = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] LOCKED  = 3'd5;
  localparam logic [2:0] FAIL    = 3'd6;

  localparam int WAIT_MAX   = BIAS_CYCLES > START_CYCLES ? BIAS_CYCLES : START_CYCLES;
  localparam int SETUP_MAX  = WAIT_MAX > SETTLE_CYCLES ? WAIT_MAX : SETTLE_CYCLES;
  localparam int TIMER_MAX  = ACQUIRE_CYCLES > SETUP_MAX ? ACQUIRE_CYCLES : SETUP_MAX;
  localparam int TIMER_BITS = $clog2(TIMER_MAX);
  localparam int RUN_BITS   = $clog2(LOCK_CYCLES > UNLOCK_CYCLES ? LOCK_CYCLES : UNLOCK_CYCLES);
  localparam logic [4:0] SEARCH_START = 5'd16;

  logic [2:0]            state_next;
  logic [TIMER_BITS-1:0] timer;
  logic [RUN_BITS-1:0]   clean;
  logic [RUN_BITS-1:0]   flagged;
  logic                  measuring;     // search phase: settle when low
  logic [2:0]            trial;
  logic                  keep;
  logic                  locked_now;
  logic                  count_off;
  logic                  judged;        // windows run wholly inside LOCKED
  logic                  lost;
  logic [10:0]           count_error;

  function automatic logic timer_at(input logic [TIMER_BITS-1:0] value, input int cycles);
    return value == TIMER_BITS'(cycles - 1);
  endfunction

  // DECISIONS
  assign keep        = count_value >= 10'(COUNT_CYCLES);
  assign count_error = count_value >= 10'(COUNT_CYCLES)
                     ? {1'b0, count_value} - 11'(COUNT_CYCLES)
                     : 11'(COUNT_CYCLES) - {1'b0, count_value};
  assign count_off   = count_done && judged && count_error > 11'(COUNT_TOLERANCE);
  assign locked_now  = !pe_flag && clean == RUN_BITS'(LOCK_CYCLES - 1);
  assign lost        = (pe_flag && flagged == RUN_BITS'(UNLOCK_CYCLES - 1)) || count_off;

  assign tracking  = state == ACQUIRE || state == LOCKED;
  assign count_run = tracking || (state == SEARCH && measuring);

  // NEXT STATE
  always_comb begin
    state_next = state;
    if (!enable) begin
      state_next = IDLE;
    end else begin
      case (state)
        IDLE:
          state_next = BIAS;
        BIAS:
          if (timer_at(timer, BIAS_CYCLES))
            state_next = START;
        START:
          if (timer_at(timer, START_CYCLES))
            state_next = band_override ? ACQUIRE : SEARCH;
        SEARCH:
          if (measuring && count_done && trial == 3'd0)
            state_next = ACQUIRE;
        ACQUIRE:
          if (end_fail)
            state_next = FAIL;
          else if (locked_now)
            state_next = LOCKED;
          else if (timer_at(timer, ACQUIRE_CYCLES))
            state_next = auto_restart ? BIAS : FAIL;
        LOCKED:
          if (end_fail)
            state_next = FAIL;
          else if (lost)
            state_next = auto_restart ? BIAS : ACQUIRE;
        FAIL:
          state_next = FAIL;
        default:
          state_next = IDLE;
      endcase
    end
  end

  // STATE, TIMERS AND OUTPUTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      timer    <= '0;
      clean    <= '0;
      flagged  <= '0;
      judged   <= 1'b0;
      bias_en  <= 1'b0;
      vco_en   <= 1'b0;
      div_en   <= 1'b0;
      pfd_en   <= 1'b0;
      preset   <= 1'b0;
      lock     <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      state <= state_next;

      if (state_next != state)
        timer <= '0;
      else if (state == SEARCH && count_done)
        timer <= '0;
      else if (timer != '1)
        timer <= timer + 1'b1;

      if (state_next != state || pe_flag)
        clean <= '0;
      else if (clean != '1)
        clean <= clean + 1'b1;

      if (state_next != state || !pe_flag)
        flagged <= '0;
      else if (flagged != '1)
        flagged <= flagged + 1'b1;

      // The window that is running when lock comes may hold slips from acquisition, so it is not judged.
      if (state_next != LOCKED)
        judged <= 1'b0;
      else if (state == LOCKED && count_done)
        judged <= 1'b1;

      bias_en  <= state_next != IDLE;
      vco_en   <= state_next != IDLE && state_next != BIAS;
      div_en   <= state_next != IDLE && state_next != BIAS;
      pfd_en   <= state_next == ACQUIRE || state_next == LOCKED || state_next == FAIL;
      preset   <= state_next == BIAS || state_next == START || state_next == SEARCH;
      lock     <= state_next == LOCKED;
      cal_fail <= state_next == FAIL;
    end
  end

  // BAND SEARCH AND STEPS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band      <= '0;
      trial     <= 3'd4;
      measuring <= 1'b0;
    end else if (state_next == IDLE) begin
      band      <= '0;
      trial     <= 3'd4;
      measuring <= 1'b0;
    end else if (state_next == BIAS && state != BIAS) begin
      band      <= band_override ? band_value : SEARCH_START;
      trial     <= 3'd4;
      measuring <= 1'b0;
    end else if (state == SEARCH) begin
      if (!measuring) begin
        if (timer_at(timer, SETTLE_CYCLES))
          measuring <= 1'b1;
      end else if (count_done) begin
        band[trial] <= keep;
        if (trial != 3'd0) begin
          band[trial - 3'd1] <= 1'b1;
          trial              <= trial - 3'd1;
        end
        measuring <= 1'b0;
      end
    end else if (tracking && state_next != BIAS && state_next != FAIL) begin
      if (step_up)
        band <= band + 5'd1;
      else if (step_down)
        band <= band - 5'd1;
    end
  end

endmodule
