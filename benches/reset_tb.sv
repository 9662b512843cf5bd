// Reset testbench of sarfwd_ctrl: every output bit must be known after reset.
`timescale 1ns / 1ps
module reset_tb;

  localparam int OUTPUT_BITS = 22;
  localparam int PRINT_LIMIT = 20;

  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n;                // unknown until power-up
  logic       pe_flag = 1'b0;
  logic       win_hi = 1'b0;
  logic       win_lo = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic [4:0] band;
  logic       bias_en, vco_en, div_en, pfd_en, preset, lock, cal_fail;
  logic [1:0] trim;

  bit                   fb_running;
  int                   samples = 0;
  int                   printed = 0;
  logic [OUTPUT_BITS-1:0] unknown = '0;

  sarfwd_ctrl dut (
    .ref_clk, .fb_clk, .rst_n, .pe_flag, .win_hi, .win_lo, .addr, .wdata, .we, .rdata,
    .band, .bias_en, .vco_en, .div_en, .pfd_en, .preset, .trim, .lock, .cal_fail
  );

  // CLOCKS
  // fb either stays low throughout, as it does while div_en is low, or runs off the ref grid.
  always #2 ref_clk = ~ref_clk;
  always #1.93 if (fb_running) fb_clk = ~fb_clk;

  // SAMPLING
  task automatic sample(input string label);
    logic [OUTPUT_BITS-1:0] flags;
    for (int where = 0; where < 16; where++) begin
      addr = 4'(where);
      #0.01;
      flags = {rdata, band, bias_en, vco_en, div_en, pfd_en, preset, trim, lock, cal_fail};
      for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
        if (flags[bit_index] !== 1'b0 && flags[bit_index] !== 1'b1) begin
          unknown[bit_index] = 1'b1;
          if (printed < PRINT_LIMIT) begin
            $display("UNKNOWN %s t=%0.2f ns addr=%0d bit=%0d", label, $realtime, where, bit_index);
            printed++;
          end
        end
      end
    end
    addr = 4'd0;
    samples++;
  endtask

  task automatic release_and_sample(input string label);
    #0.7 rst_n = 1'b1;
    sample({label, "_at_release"});
    for (int step = 0; step < 10; step++) begin
      repeat (step < 4 ? 1 : (1 << (step - 2))) @(negedge ref_clk);
      sample(label);
    end
  endtask

  task automatic write(input logic [3:0] where, input logic [7:0] data);
    @(negedge ref_clk);
    addr = where;
    wdata = data;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
    addr = 4'd0;
  endtask

  // SEQUENCE
  initial begin
    fb_running = $test$plusargs("fb_running");

    // power-up reset
    #0.5 rst_n = 1'b0;
    repeat (4) @(negedge ref_clk);
    release_and_sample("power_up");

    // run through the sequencer, then reset in the middle of it
    write(4'd0, 8'h29);
    for (int step = 0; step < 60; step++) begin
      repeat (32) @(negedge ref_clk);
      sample("running");
    end
    #1.1 rst_n = 1'b0;
    #0.3 sample("in_reset");
    repeat (3) @(negedge ref_clk);
    release_and_sample("second");

    $display("SUMMARY samples=%0d unknown=%0d mask=%b", samples, $countones(unknown), unknown);
    $finish;
  end

endmodule
