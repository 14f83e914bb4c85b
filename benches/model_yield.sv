`timescale 1ns / 1ps

// read-failure count of many model macros on one sequencer: every word read holding all zeros, then all ones
module model_yield;
  parameter int INSTANCES = 1000;
  parameter int FIRST_SEED = 1;
  localparam real PERIOD_NS = 10.0;
  localparam real FIRST_EDGE_NS = 5.0;
  localparam int  FIRST_ACCESS = 2;
  localparam int  WORDS = 16;

  logic        CLK;
  logic        RST_N;
  logic        CEN;
  logic [3:0]  ADDR;
  logic        PRE_N, WLEN, WDEN, SENSE_ARM, MARGIN_Q;
  logic [3:0]  ADDR_Q;
  logic [15:0] DIN_Q;
  logic [15:0] fill;
  int          failures;
  int          sequence_errors;
  int          failing_macros;
  event        filled;
  event        report;

  brv_sequencer sequencer (
    .CLK (CLK), .RST_N (RST_N), .CEN (CEN), .WE (1'b0), .ADDR (ADDR), .DIN (16'h0000), .MARGIN (1'b0),
    .PRE_N (PRE_N), .WLEN (WLEN), .WDEN (WDEN), .SENSE_ARM (SENSE_ARM), .MARGIN_Q (MARGIN_Q), .ADDR_Q (ADDR_Q),
    .DIN_Q (DIN_Q)
  );

  for (genvar index = 0; index < INSTANCES; index++) begin : macros
    logic [15:0] dout;

    brv_macro_model #(
`include "yield_parameters.svh"
      , .SEED (FIRST_SEED + index)
    ) macro (
      .PRE_N (PRE_N), .WLEN (WLEN), .WDEN (WDEN), .SENSE_ARM (SENSE_ARM), .MARGIN_Q (MARGIN_Q), .ADDR_Q (ADDR_Q),
      .DIN_Q (DIN_Q), .DOUT (dout)
    );

    always @(filled) begin
      for (int word = 0; word < WORDS; word++) macro.memory[word] = fill;
    end

    always @(report) begin
      failures += macro.read_failures;
      sequence_errors += macro.sequence_errors;
      if (macro.read_failures > 0) failing_macros++;
    end
  end

  initial begin
    CLK = 1'b0;
    #(FIRST_EDGE_NS);
    forever begin
      CLK = ~CLK;
      #(PERIOD_NS / 2);
    end
  end

  initial begin
    failures = 0;
    sequence_errors = 0;
    failing_macros = 0;
    RST_N = 1'b0;
    CEN = 1'b1;
    ADDR = 4'd0;
    fill = 16'h0000;
    #1.0 ->filled;
    #2.0 RST_N = 1'b1;

    // the inputs change at the falling edge before each opening edge
    for (int read = 0; read < 2 * WORDS; read++) begin
      #(FIRST_EDGE_NS + PERIOD_NS * (FIRST_ACCESS + read) - PERIOD_NS / 2 - $realtime);
      if (read == WORDS) begin
        fill = 16'hFFFF;
        ->filled;
      end
      CEN = 1'b0;
      ADDR = 4'(read % WORDS);
    end
    #(PERIOD_NS);
    CEN = 1'b1;
    #(PERIOD_NS * 2);

    ->report;
    #1.0;
    $display("macros = %0d", INSTANCES);
    $display("bit_reads = %0d", INSTANCES * 2 * WORDS * 16);
    $display("read_failures = %0d", failures);
    $display("failing_macros = %0d", failing_macros);
    $display("sequence_errors = %0d", sequence_errors);
    // the same in every read, because the sequencer alone sets it
    $display("developed_ns = %f", macros[0].macro.sense[0].developed_ns);
    $finish;
  end
endmodule
