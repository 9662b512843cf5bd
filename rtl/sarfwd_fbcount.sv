// Feedback-clock counter gated by the reference window, with its result held until acknowledged.
module sarfwd_fbcount (
  input  logic       fb_clk,
  input  logic       fb_rst_n,
  input  logic       window,     // ref domain
  input  logic       ack,        // ref domain
  output logic       ready,
  output logic [9:0] held
);

  logic       window_sync;
  logic       window_last;
  logic       ack_sync;
  logic [9:0] count;
  logic       window_end;

  // CROSSINGS FROM REF
  sarfwd_sync window_stage (.clk(fb_clk), .rst_n(fb_rst_n), .in(window), .out(window_sync));
  sarfwd_sync ack_stage    (.clk(fb_clk), .rst_n(fb_rst_n), .in(ack),    .out(ack_sync));

  assign window_end = window_last && !window_sync;

  // COUNT AND HOLD
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      window_last <= 1'b0;
      count       <= '0;
      held        <= '0;
      ready       <= 1'b0;
    end else begin
      window_last <= window_sync;

      if (!window_sync)
        count <= '0;
      else if (count != '1)
        count <= count + 10'd1;

      if (window_end)
        held <= count;

      if (ack_sync)
        ready <= 1'b0;
      else if (window_end)
        ready <= 1'b1;
    end
  end

endmodule
