  // the sequencer's outputs and the sequencer, wired by name; the bench that includes this declares and
  // drives CLK, RST_N, CEN, WE, MARGIN, ADDR and DIN
  logic        PRE_N, WLEN, WDEN, SENSE_ARM, MARGIN_Q;
  logic [3:0]  ADDR_Q;
  logic [15:0] DIN_Q;

  brv_sequencer sequencer (
    .CLK (CLK), .RST_N (RST_N), .CEN (CEN), .WE (WE), .ADDR (ADDR), .DIN (DIN), .MARGIN (MARGIN),
    .PRE_N (PRE_N), .WLEN (WLEN), .WDEN (WDEN), .SENSE_ARM (SENSE_ARM), .MARGIN_Q (MARGIN_Q),
    .ADDR_Q (ADDR_Q), .DIN_Q (DIN_Q)
  );
