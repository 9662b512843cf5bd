// Functional testbench of sarfwd_ctrl around the oscillator stand-in.
`timescale 1ns / 1ps
module ctrl_tb;

  localparam logic [2:0] IDLE = 3'd0, BIAS = 3'd1, START = 3'd2, SEARCH = 3'd3,
                         ACQUIRE = 3'd4, LOCKED = 3'd5, FAIL = 3'd6;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pe_flag = 1'b0;
  logic       win_hi = 1'b0;
  logic       win_lo = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic       slip = 1'b0;
  logic       fb_clk;
  logic [7:0] rdata;
  logic [4:0] band;
  logic       bias_en, vco_en, div_en, pfd_en, preset, lock, cal_fail;
  logic [1:0] trim;
  logic [2:0] state;

  int checks = 0;
  int failures = 0;
  int cycles;
  int cycle = 0;
  int entered [0:7];
  logic [2:0] state_seen = 3'd0;
  logic [7:0] value;
  logic [7:0] high;

  sarfwd_ctrl dut (
    .ref_clk, .fb_clk, .rst_n, .pe_flag, .win_hi, .win_lo, .addr, .wdata, .we, .rdata,
    .band, .bias_en, .vco_en, .div_en, .pfd_en, .preset, .trim, .lock, .cal_fail
  );

  osc_standin oscillator (.div_en, .pfd_en, .slip, .band, .fb_clk);

  assign state = dut.sequencer.state;

  always #2 ref_clk = ~ref_clk;

  // Ref cycle of each state's latest entry, sampled just after the edge
  always @(posedge ref_clk) begin
    #0.05;
    cycle++;
    if (state != state_seen) begin
      entered[state] = cycle;
      state_seen = state;
    end
  end

  // HELPERS
  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) failures++;
    $display("CHECK %s %s %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  task automatic write(input logic [3:0] where, input logic [7:0] data);
    @(negedge ref_clk);
    addr = where;
    wdata = data;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic read(input logic [3:0] where, output logic [7:0] data);
    @(negedge ref_clk);
    addr = where;
    #1 data = rdata;
  endtask

  // Counts ref edges until the state is reached, or gives -1 after limit edges.
  task automatic wait_state(input logic [2:0] wanted, input int limit, output int count);
    count = 0;
    while (state != wanted && count < limit) begin
      @(posedge ref_clk);
      #0.1 count++;
    end
    if (state != wanted) count = -1;
  endtask

  task automatic wait_band_change(input int limit, output int count);
    logic [4:0] start;
    start = band;
    count = 0;
    while (band == start && count < limit) begin
      @(posedge ref_clk);
      #0.1 count++;
    end
    if (band == start) count = -1;
  endtask

  task automatic restart(input logic [7:0] control);
    write(4'd0, 8'h28);
    repeat (4) @(negedge ref_clk);
    pe_flag = 1'b0;
    win_hi = 1'b0;
    win_lo = 1'b0;
    slip = 1'b0;
    write(4'd0, control);
  endtask

  // SCENARIOS
  initial begin
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);

    // Reset values and read-back
    read(4'd0, value); check("reset_control", value == 8'h28, $sformatf("0x%02h", value));
    read(4'd1, value); check("reset_band_value", value == 8'h10, $sformatf("0x%02h", value));
    read(4'd2, value); check("reset_status", value == 8'h00, $sformatf("0x%02h", value));
    check("reset_outputs", {band, bias_en, vco_en, div_en, pfd_en, preset, lock, cal_fail} == '0
          && trim == 2'b10, $sformatf("band %0d trim %b", band, trim));
    write(4'd1, 8'hff);
    read(4'd1, value); check("band_value_width", value == 8'h1f, $sformatf("0x%02h", value));
    write(4'd1, 8'h10);
    write(4'd0, 8'hd8);
    read(4'd0, value); check("control_width", value == 8'h18, $sformatf("0x%02h", value));
    check("trim_follows_control", trim == 2'b01, $sformatf("%b", trim));
    write(4'd0, 8'h28);
    write(4'd2, 8'h07);
    read(4'd2, value); check("status_read_only", value == 8'h00, $sformatf("0x%02h", value));
    read(4'd9, value); check("unmapped_reads_zero", value == 8'h00, $sformatf("0x%02h", value));

    // Search from code 16 to the code whose count is exactly 256
    write(4'd0, 8'h29);
    wait_state(BIAS, 4, cycles);
    check("bias_entry", cycles >= 0 && band == 5'd16 && bias_en && preset && !vco_en,
          $sformatf("%0d cycles, band %0d", cycles, band));
    wait_state(START, 200, cycles);
    check("bias_cycles", entered[START] - entered[BIAS] == 64, $sformatf("%0d", entered[START] - entered[BIAS]));
    check("start_outputs", vco_en && div_en && preset && !pfd_en, "");
    wait_state(SEARCH, 100, cycles);
    check("start_cycles", entered[SEARCH] - entered[START] == 16, $sformatf("%0d", entered[SEARCH] - entered[START]));
    wait_state(ACQUIRE, 3000, cycles);
    check("search_end_code", band == 5'd13, $sformatf("band %0d after %0d cycles", band, cycles));
    check("acquire_outputs", pfd_en && !preset && !lock, "");
    read(4'd4, value); check("count_low", value == 8'h00, $sformatf("0x%02h", value));
    read(4'd5, value); check("count_high", value == 8'h01, $sformatf("0x%02h", value));
    wait_state(LOCKED, 200, cycles);
    check("lock_cycles", entered[LOCKED] - entered[ACQUIRE] == 64 && lock,
          $sformatf("%0d", entered[LOCKED] - entered[ACQUIRE]));
    read(4'd2, value); check("status_locked", value == 8'h0d, $sformatf("0x%02h", value));
    repeat (800) @(negedge ref_clk);
    check("lock_holds", state == LOCKED && lock, $sformatf("state %0d", state));

    // Tracking: a step after 32 cycles of win_lo, then 256 cycles of hold-off
    win_lo = 1'b1;
    @(posedge dut.win_lo_sync);
    wait_band_change(100, cycles);
    check("track_step_cycles", cycles == 32 && band == 5'd14, $sformatf("%0d cycles, band %0d", cycles, band));
    wait_band_change(400, cycles);
    check("track_holdoff_cycles", cycles == 288 && band == 5'd15, $sformatf("%0d cycles, band %0d", cycles, band));
    win_lo = 1'b0;
    win_hi = 1'b1;
    wait_band_change(400, cycles);
    check("track_step_down", band == 5'd14, $sformatf("band %0d", band));
    win_hi = 1'b0;
    read(4'd3, value); check("band_register", value == 8'h0e, $sformatf("0x%02h", value));
    check("lock_through_steps", state == LOCKED && lock, $sformatf("state %0d", state));

    // Loss of lock by flagged cycles: 31 keep lock, 32 drop it
    pe_flag = 1'b1;
    repeat (31) @(negedge ref_clk);
    pe_flag = 1'b0;
    repeat (10) @(negedge ref_clk);
    check("flag_31_keeps_lock", state == LOCKED, $sformatf("state %0d", state));
    pe_flag = 1'b1;
    @(posedge dut.pe_sync);
    wait_state(ACQUIRE, 100, cycles);
    check("flag_32_drops_lock", cycles == 32 && !lock, $sformatf("%0d cycles", cycles));
    pe_flag = 1'b0;
    wait_state(LOCKED, 200, cycles);
    check("relock", cycles > 0, $sformatf("%0d cycles", cycles));

    // Loss of lock by count
    repeat (600) @(negedge ref_clk);
    slip = 1'b1;
    wait_state(ACQUIRE, 1200, cycles);
    check("count_drops_lock", cycles > 0 && !lock, $sformatf("%0d cycles", cycles));
    slip = 1'b0;
    read(4'd4, value);
    read(4'd5, high);
    check("count_after_slip", {high, value} > 16'd258 && {high, value} < 16'd263, $sformatf("%0d", {high, value}));

    // Acquire timeout into FAIL
    pe_flag = 1'b1;
    wait_state(FAIL, 1200, cycles);
    check("acquire_timeout_fail", cal_fail && !lock && pfd_en, $sformatf("%0d cycles", cycles));
    write(4'd0, 8'h28);
    @(negedge ref_clk);
    check("disable_clears", state == IDLE && !cal_fail && band == 5'd0 && !bias_en && !div_en,
          $sformatf("state %0d", state));

    // Acquire timeout with auto_restart goes back through BIAS
    restart(8'h2b);
    pe_flag = 1'b1;
    wait_state(ACQUIRE, 3000, cycles);
    wait_state(BIAS, 1100, cycles);
    check("acquire_timeout_cycles", entered[BIAS] - entered[ACQUIRE] == 1024,
          $sformatf("%0d", entered[BIAS] - entered[ACQUIRE]));
    check("restart_band", band == 5'd16 && !cal_fail && preset, $sformatf("band %0d", band));

    // Band 31 with win_lo held from the ACQUIRE entry: hold-off, then cal_fail after 64 cycles
    write(4'd1, 8'h1f);
    restart(8'h2d);
    wait_state(ACQUIRE, 200, cycles);
    check("override_skips_search", cycles > 0 && band == 5'd31, $sformatf("band %0d", band));
    win_lo = 1'b1;
    wait_state(FAIL, 600, cycles);
    check("cal_fail_top_cycles", entered[FAIL] - entered[ACQUIRE] == 256 + 64 && cal_fail && band == 5'd31,
          $sformatf("%0d cycles, band %0d", entered[FAIL] - entered[ACQUIRE], band));

    // Band 30: one step to 31, hold-off, then cal_fail
    write(4'd1, 8'h1e);
    restart(8'h2d);
    wait_state(ACQUIRE, 200, cycles);
    repeat (256) @(negedge ref_clk);
    win_lo = 1'b1;
    @(posedge dut.win_lo_sync);
    wait_state(FAIL, 600, cycles);
    check("cal_fail_after_step", cycles == 32 + 256 + 64 && band == 5'd31, $sformatf("%0d cycles, band %0d", cycles, band));

    // Band 0 with win_hi held
    write(4'd1, 8'h00);
    restart(8'h2d);
    wait_state(ACQUIRE, 200, cycles);
    repeat (256) @(negedge ref_clk);
    win_hi = 1'b1;
    @(posedge dut.win_hi_sync);
    wait_state(FAIL, 200, cycles);
    check("cal_fail_bottom_cycles", cycles == 64 && cal_fail && band == 5'd0, $sformatf("%0d cycles, band %0d", cycles, band));

    // No steps while track_enable is clear
    write(4'd1, 8'h1f);
    restart(8'h25);
    wait_state(ACQUIRE, 200, cycles);
    win_lo = 1'b1;
    repeat (400) @(negedge ref_clk);
    check("track_disabled", state != FAIL && band == 5'd31, $sformatf("state %0d", state));

    // Clearing enable during the search
    write(4'd1, 8'h10);
    restart(8'h29);
    wait_state(SEARCH, 200, cycles);
    repeat (300) @(negedge ref_clk);
    write(4'd0, 8'h28);
    @(negedge ref_clk);
    check("disable_in_search", state == IDLE && band == 5'd0 && !vco_en && !preset, $sformatf("state %0d", state));

    $display("SUMMARY checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  initial begin
    #2ms;
    $display("SUMMARY timeout");
    $finish;
  end

endmodule
