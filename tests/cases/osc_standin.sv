// Oscillator stand-in whose divided clock depends on the band code until the loop closes.
`timescale 1ns / 1ps
module osc_standin #(
  parameter real REF_PERIOD = 4.0,
  parameter int  TARGET     = 13,     // code at which fb equals ref
  parameter real STEP       = 0.01,   // fractional period change per code
  parameter real SLIP       = 0.02    // fractional fb speed-up while slip is set
) (
  input  logic       div_en,
  input  logic       pfd_en,
  input  logic       slip,
  input  logic [4:0] band,
  output logic       fb_clk
);

  function automatic real half_period();
    real period;
    if (pfd_en)
      period = REF_PERIOD / (slip ? 1.0 + SLIP : 1.0);
    else
      period = REF_PERIOD * (1.0 + STEP * ($itor(band) - TARGET));
    return period / 2.0;
  endfunction

  // fb is held low while div_en is low, and starts off the ref edges
  initial fb_clk = 1'b0;
  always begin
    wait (div_en);
    #1.3;
    while (div_en) begin
      #(half_period()) fb_clk = ~fb_clk;
    end
    fb_clk = 1'b0;
  end

endmodule
