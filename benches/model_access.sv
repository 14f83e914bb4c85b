`timescale 1ns / 1ps

// the reads of the model bench's transistor access, on the sequencer RTL and the fitted model
module model_access;
  localparam real PERIOD_NS = 10.0;
  localparam real FIRST_EDGE_NS = 5.0;
  localparam int  FIRST_ACCESS = 2;
  localparam int  READS = 3;

  logic        CLK;
  logic        RST_N;
  logic        CEN;
  logic [3:0]  ADDR;
  logic        PRE_N, WLEN, WDEN, SENSE_ARM, MARGIN_Q;
  logic [3:0]  ADDR_Q;
  logic [15:0] DIN_Q;
  logic [15:0] DOUT;

  brv_sequencer sequencer (
    .CLK (CLK), .RST_N (RST_N), .CEN (CEN), .WE (1'b0), .ADDR (ADDR), .DIN (16'h0000), .MARGIN (1'b0),
    .PRE_N (PRE_N), .WLEN (WLEN), .WDEN (WDEN), .SENSE_ARM (SENSE_ARM), .MARGIN_Q (MARGIN_Q), .ADDR_Q (ADDR_Q),
    .DIN_Q (DIN_Q)
  );

  brv_macro_model #(
`include "model_parameters.svh"
  ) macro (
    .PRE_N (PRE_N), .WLEN (WLEN), .WDEN (WDEN), .SENSE_ARM (SENSE_ARM), .MARGIN_Q (MARGIN_Q), .ADDR_Q (ADDR_Q),
    .DIN_Q (DIN_Q), .DOUT (DOUT)
  );

  logic [3:0] addresses [READS];
  real opened [READS];
  real latest [READS];

  initial begin
    CLK = 1'b0;
    #(FIRST_EDGE_NS);
    forever begin
      CLK = ~CLK;
      #(PERIOD_NS / 2);
    end
  end

  // the time of the last DOUT change in each read, from the edge that opens it
  always @(DOUT) begin
    for (int read = 0; read < READS; read++) begin
      if ($realtime > opened[read] && $realtime < opened[read] + PERIOD_NS) latest[read] = $realtime - opened[read];
    end
  end

  initial begin
    addresses[0] = 4'd15;
    addresses[1] = 4'd0;
    addresses[2] = 4'd5;
    macro.memory[15] = 16'h5555;
    macro.memory[0] = 16'hAAAA;
    macro.memory[5] = 16'h5555;
    for (int read = 0; read < READS; read++) begin
      opened[read] = FIRST_EDGE_NS + PERIOD_NS * (FIRST_ACCESS + read);
      latest[read] = -1.0;
    end
    RST_N = 1'b0;
    CEN = 1'b1;
    ADDR = 4'd0;
    #3.0 RST_N = 1'b1;

    for (int read = 0; read < READS; read++) begin
      #(opened[read] - PERIOD_NS / 2 - $realtime);
      CEN = 1'b0;
      ADDR = addresses[read];
    end
    #(PERIOD_NS);
    CEN = 1'b1;
    #(PERIOD_NS * 2);

    // the first read starts from an unknown DOUT, so the figure comes from the others, as on transistors
    for (int read = 0; read < READS; read++) $display("read %0d of word %0d: %f ns", read, addresses[read], latest[read]);
    $display("access_ns = %f", latest[1] > latest[2] ? latest[1] : latest[2]);
    $display("read_failures = %0d", macro.read_failures);
    $display("sequence_errors = %0d", macro.sequence_errors);
    $finish;
  end
endmodule
