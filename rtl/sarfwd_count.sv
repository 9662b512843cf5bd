// Frequency count of fb over a window of reference cycles.
module sarfwd_count #(
  parameter int COUNT_CYCLES   = 256,
  parameter int TIMEOUT_CYCLES = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       fb_rst_n,
  input  logic       active,     // fb domain out of reset
  input  logic       run,
  output logic       done,
  output logic [9:0] value,
  output logic [9:0] last
);

  localparam int TIMER_BITS = $clog2(COUNT_CYCLES > TIMEOUT_CYCLES ? COUNT_CYCLES : TIMEOUT_CYCLES);

  typedef enum logic [1:0] {
    PHASE_IDLE   = 2'd0,
    PHASE_WINDOW = 2'd1,
    PHASE_WAIT   = 2'd2
  } phase_t;

  phase_t                phase;
  logic [TIMER_BITS-1:0] timer;
  logic                  window;
  logic                  ack;
  logic                  ready;
  logic                  ready_sync;
  logic [9:0]            held;
  logic                  fresh;
  logic                  timed_out;

  // FB DOMAIN
  sarfwd_fbcount counter (
    .fb_clk  (fb_clk),
    .fb_rst_n(fb_rst_n),
    .window  (window),
    .ack     (ack),
    .ready   (ready),
    .held    (held)
  );

  sarfwd_sync ready_stage (.clk(clk), .rst_n(rst_n), .in(ready), .out(ready_sync));

  // RESULT
  // The held count is stable for two fb edges before ready_sync rises, so it is sampled directly.
  assign fresh     = ready_sync && !ack;
  assign timed_out = timer == TIMER_BITS'(TIMEOUT_CYCLES - 1);
  assign done      = run && phase == PHASE_WAIT && (fresh || timed_out);
  assign value     = fresh ? held : 10'd0;

  // WINDOW AND HANDSHAKE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= PHASE_IDLE;
      timer  <= '0;
      window <= 1'b0;
      ack    <= 1'b0;
      last   <= '0;
    end else begin
      // Every ready is acknowledged, so a result from an aborted window is dropped.
      ack <= active && ready_sync;

      if (done)
        last <= value;

      if (!run) begin
        phase  <= PHASE_IDLE;
        window <= 1'b0;
        timer  <= '0;
      end else begin
        case (phase)
          PHASE_IDLE: begin
            phase  <= PHASE_WINDOW;
            window <= 1'b1;
            timer  <= '0;
          end
          PHASE_WINDOW: begin
            if (timer == TIMER_BITS'(COUNT_CYCLES - 1)) begin
              phase  <= PHASE_WAIT;
              window <= 1'b0;
              timer  <= '0;
            end else begin
              timer <= timer + 1'b1;
            end
          end
          PHASE_WAIT: begin
            if (done)
              phase <= PHASE_IDLE;
            else
              timer <= timer + 1'b1;
          end
          default: phase <= PHASE_IDLE;
        endcase
      end
    end
  end

endmodule
