// Register block on the reference clock.
module sarfwd_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  input  logic [2:0] state,
  input  logic       lock,
  input  logic       cal_fail,
  input  logic [4:0] band,
  input  logic [9:0] count,

  output logic       enable,
  output logic       auto_restart,
  output logic       band_override,
  output logic       track_enable,
  output logic [1:0] trim,
  output logic [4:0] band_value
);

  localparam logic [3:0] ADDR_CONTROL    = 4'd0;
  localparam logic [3:0] ADDR_BAND_VALUE = 4'd1;
  localparam logic [3:0] ADDR_STATUS     = 4'd2;
  localparam logic [3:0] ADDR_BAND       = 4'd3;
  localparam logic [3:0] ADDR_COUNT_LOW  = 4'd4;
  localparam logic [3:0] ADDR_COUNT_HIGH = 4'd5;

  logic [5:0] control;
  logic [7:0] count_low;
  logic [1:0] count_high;
  logic       unused_wdata;

  assign enable        = control[0];
  assign auto_restart  = control[1];
  assign band_override = control[2];
  assign track_enable  = control[3];
  assign trim          = control[5:4];
  assign unused_wdata  = &{1'b0, wdata[7:6]};
  assign count_low     = count[7:0];
  assign count_high    = count[9:8];

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control    <= 6'h28;
      band_value <= 5'h10;
    end else if (we) begin
      if (addr == ADDR_CONTROL)
        control <= wdata[5:0];
      if (addr == ADDR_BAND_VALUE)
        band_value <= wdata[4:0];
    end
  end

  // READS
  always_comb begin
    case (addr)
      ADDR_CONTROL:    rdata = {2'b00, control};
      ADDR_BAND_VALUE: rdata = {3'b000, band_value};
      ADDR_STATUS:     rdata = {3'b000, cal_fail, lock, state};
      ADDR_BAND:       rdata = {3'b000, band};
      ADDR_COUNT_LOW:  rdata = count_low;
      ADDR_COUNT_HIGH: rdata = {6'b000000, count_high};
      default:         rdata = 8'h00;
    endcase
  end

endmodule
