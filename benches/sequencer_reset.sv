`timescale 1ns / 1ps

module sequencer_reset;
  // held low from power-up by its initialiser, so the registers see no RST_N edge
  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        CEN = 1'b1;
  logic        WE = 1'b0;
  logic        MARGIN = 1'b0;
  logic [3:0]  ADDR = 4'd0;
  logic [15:0] DIN = 16'd0;

`include "sequencer_dut.svh"

  always #5 CLK = ~CLK;

  localparam int WIDTH = 25;
  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] ever_unknown = '0;
  logic             armed = 1'b0;
  int               idle_mismatches = 0;

  assign outputs = {DIN_Q, ADDR_Q, MARGIN_Q, SENSE_ARM, WDEN, WLEN, PRE_N};

  // every output bit that is ever X or Z once reset has been applied
  always @(outputs or armed) begin
    if (armed) begin
      for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
        if ($isunknown(outputs[bit_index])) ever_unknown[bit_index] = 1'b1;
      end
    end
  end

  // After reset every output is zero, and between accesses the controls are. PRE_N is the master gate's
  // own output, which runs in reset, so it is judged only while CLK is low.
  task automatic expect_idle(input string when, input logic cleared);
    logic [WIDTH-1:0] judged;
    judged = CLK ? {WIDTH{1'b1}} << 1 : {WIDTH{1'b1}};
    if (!cleared) judged[WIDTH-1:4] = '0;
    if ((outputs & judged) !== '0) begin
      idle_mismatches++;
      $display("%s: outputs %b", when, outputs);
    end
  endtask

  // one access opened by the rising edge that follows; returns at that edge
  task automatic request(input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge CLK);
    CEN = 1'b0;
    WE = write;
    ADDR = address;
    DIN = data;
    @(posedge CLK);
    #0.5;
    CEN = 1'b1;
  endtask

  initial begin
    // reset from power-up with the clock running and no access before it
    // the registers clear at the first clock edges through the gates that reset opens
    repeat (2) @(posedge CLK);
    #0.1 armed = 1'b1;
    repeat (2) @(posedge CLK);
    #0.1 expect_idle("reset from power-up", 1'b1);
    @(negedge CLK);
    RST_N = 1'b1;
    repeat (3) @(posedge CLK);
    #0.1 expect_idle("idle after reset", 1'b1);

    // a read and a write, then reset asserted in the middle of each
    request(1'b0, 4'd9, 16'h0000);
    repeat (4) @(posedge CLK);
    request(1'b1, 4'd6, 16'hA5C3);
    repeat (5) @(posedge CLK);

    request(1'b0, 4'd3, 16'h0000);
    #1.0 RST_N = 1'b0;
    #0.1 expect_idle("reset in a read", 1'b1);
    repeat (2) @(posedge CLK);
    @(negedge CLK);
    RST_N = 1'b1;

    request(1'b1, 4'd12, 16'h3C5A);
    #0.5 RST_N = 1'b0;
    #0.1 expect_idle("reset in a write", 1'b1);
    @(posedge CLK);
    #2.0 RST_N = 1'b1;

    // accesses after the last reset
    request(1'b0, 4'd15, 16'h0000);
    repeat (4) @(posedge CLK);
    request(1'b1, 4'd1, 16'hFFFF);
    repeat (6) @(posedge CLK);
    #0.1 expect_idle("idle at the end", 1'b0);

    $display("reset_unknown_outputs = %0d", $countones(ever_unknown));
    $display("reset_idle_mismatches = %0d", idle_mismatches);
    if (ever_unknown != '0) $display("unknown output bits %b", ever_unknown);
    $finish;
  end
endmodule
