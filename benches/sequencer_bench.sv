`timescale 1ns / 1ps

module sequencer_bench;
  localparam real PERIOD_NS = 2.5;
  localparam int  WORDS = 16;

  logic        CLK;
  logic        RST_N = 1'b0;
  logic        CEN = 1'b1;
  logic        WE = 1'b0;
  logic        MARGIN = 1'b0;
  logic [3:0]  ADDR = 4'd0;
  logic [15:0] DIN = 16'd0;

  logic [15:0] DOUT;

`include "sequencer_dut.svh"

  brv_macro_model macro (
    .PRE_N (PRE_N), .WLEN (WLEN), .ADDR_Q (ADDR_Q), .ISO (ISO), .SAE (SAE), .WDEN (WDEN), .DIN_Q (DIN_Q),
    .DOUT (DOUT)
  );

  initial CLK = 1'b0;
  always #(PERIOD_NS / 2) CLK = ~CLK;

  logic [15:0] expected [WORDS];
  logic        known [WORDS];
  logic [15:0] pattern [WORDS];
  int failures = 0;
  int reads = 0;
  int writes = 0;
  int seed = 1;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("%0t ps: %s", $time, what);
  endtask

  // inputs change at the falling edge before the rising edge that samples them
  task automatic present(input logic request, input logic write, input logic margin, input logic [3:0] address,
                         input logic [15:0] data);
    @(negedge CLK);
    CEN = !request;
    WE = write;
    MARGIN = margin;
    ADDR = address;
    DIN = data;
  endtask

  // one access; with next set, the following one is presented in its last period so that they run back to back
  task automatic access(input logic write, input logic margin, input logic [3:0] address, input logic [15:0] data,
                        input logic next);
    present(1'b1, write, margin, address, data);
    @(posedge CLK);
    if (write) begin
      expected[address] = data;
      known[address] = 1'b1;
      writes++;
    end
    repeat (3) @(posedge CLK);
    if (!next) begin
      @(negedge CLK);
      CEN = 1'b1;
    end
    if (!write) begin
      #(PERIOD_NS / 2 - 0.1);
      reads++;
      if (!known[address]) begin
        if (!$isunknown(DOUT) && DOUT !== expected[address] && expected[address] !== 'x) fail("unwritten word");
      end else if (DOUT !== expected[address]) begin
        fail($sformatf("read of word %0d gave %h, expected %h", address, DOUT, expected[address]));
      end
    end
  endtask

  task automatic read_all(input logic margin);
    for (int word = 0; word < WORDS; word++) access(1'b0, margin, word[3:0], 16'h0000, 1'b0);
  endtask

  task automatic write_all(input logic invert);
    for (int word = 0; word < WORDS; word++) access(1'b1, 1'b0, word[3:0], invert ? ~pattern[word] : pattern[word], 1'b0);
  endtask

  // CEN held high: no control line may move
  task automatic idle(input int periods);
    logic [3:0] controls;
    @(negedge CLK);
    CEN = 1'b1;
    @(posedge CLK);
    repeat (periods) begin
      @(posedge CLK or negedge CLK);
      #0.05;
      controls = {PRE_N, WLEN, SAE, WDEN};
      if (controls !== 4'b0000) fail($sformatf("controls %b while idle", controls));
    end
  endtask

  task automatic load_pattern(input string path);
    int file, word;
    logic [15:0] value;
    string line;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    word = 0;
    while (!$feof(file) && word < WORDS) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%h", value) == 1) begin
        pattern[word] = value;
        word++;
      end
    end
    $fclose(file);
    if (word != WORDS) begin
      $display("error: %s holds %0d words, expected %0d", path, word, WORDS);
      $finish;
    end
  endtask

  initial begin
    string path;
    logic [15:0] data;
    logic [3:0] address;
    logic write;

    if (!$value$plusargs("pattern=%s", path)) path = "tests/cases/zeros87.txt";
    void'($value$plusargs("seed=%d", seed));
    load_pattern(path);
    for (int word = 0; word < WORDS; word++) known[word] = 1'b0;

    // reset held from power-up, then released between edges
    repeat (3) @(posedge CLK);
    #0.7 RST_N = 1'b1;
    idle(6);

    // the pattern, its complement, and both read in margin mode
    write_all(1'b0);
    read_all(1'b0);
    read_all(1'b1);
    idle(5);
    write_all(1'b1);
    read_all(1'b0);
    write_all(1'b0);
    read_all(1'b1);

    // random accesses back to back, CEN low throughout
    for (int step = 0; step < 200; step++) begin
      write = $urandom(seed + step) % 3 == 0;
      address = 4'($urandom(seed + 1000 + step) % WORDS);
      data = 16'($urandom(seed + 2000 + step));
      if (!write && !known[address]) write = 1'b1;
      access(write, 1'($urandom(seed + 3000 + step) % 4 == 0), address, data, step != 199 && step % 37 != 36);
    end
    idle(8);

    // reset in the middle of a write: the word is lost to the reference and written again
    present(1'b1, 1'b1, 1'b0, 4'd7, 16'hBEEF);
    @(posedge CLK);
    @(negedge CLK);
    CEN = 1'b1;
    #0.4 RST_N = 1'b0;
    known[7] = 1'b0;
    #3.0 RST_N = 1'b1;
    idle(4);
    access(1'b1, 1'b0, 4'd7, 16'h1234, 1'b0);
    access(1'b0, 1'b0, 4'd7, 16'h0000, 1'b0);

    // reset in the middle of a read, during SAE, then the same word again
    present(1'b1, 1'b0, 1'b0, 4'd3, 16'h0000);
    @(posedge CLK);
    @(negedge CLK);
    CEN = 1'b1;
    #0.3 RST_N = 1'b0;
    #2.0 RST_N = 1'b1;
    idle(4);
    read_all(1'b0);

    if (macro.sequence_errors != 0) fail($sformatf("%0d accesses out of sequence at the macro", macro.sequence_errors));
    $display("reads = %0d", reads);
    $display("writes = %0d", writes);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
