`timescale 1ns / 1ps

module brv_clock_gate (
  input  logic CLK,
  input  logic EN,
  output logic GCLK
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
    .CLK  (CLK),
    .GATE (EN),
    .GCLK (GCLK)
  );
`else
  logic enable_latched;

  // transparent while CLK is low, so EN is held through the high phase
  always_latch begin
    if (!CLK) enable_latched = EN;
  end

  assign GCLK = CLK & enable_latched;
`endif
endmodule
