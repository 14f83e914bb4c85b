`timescale 1ns / 1ps

module sequencer_bench;
  // monitors that note the times of edges, in the order they come
  /* verilator lint_off BLKSEQ */
  /* verilator lint_off PROCASSINIT */
  /* verilator lint_off SYNCASYNCNET */
  /* verilator lint_off ZERODLY */
  localparam real PERIOD_NS = 10.0;
  localparam int  WORDS = 16;
  localparam int  POSITIONS = 20;
  localparam real REOPEN_NS = 0.9;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        CEN = 1'b1;
  logic        WE = 1'b0;
  logic        MARGIN = 1'b0;
  logic [3:0]  ADDR = 4'd0;
  logic [15:0] DIN = 16'd0;

  logic [15:0] DOUT;

`include "sequencer_dut.svh"

  brv_macro_model macro (
    .PRE_N (PRE_N), .WLEN (WLEN), .WDEN (WDEN), .SENSE_ARM (SENSE_ARM), .MARGIN_Q (MARGIN_Q),
    .ADDR_Q (ADDR_Q), .DIN_Q (DIN_Q), .DOUT (DOUT)
  );

  // CLK high time, changed only between periods
  real high_ns = 5.0;

  initial begin
    #(PERIOD_NS / 2);
    forever begin
      CLK = 1'b1;
      #(high_ns);
      CLK = 1'b0;
      #(PERIOD_NS - high_ns);
    end
  end

  logic [15:0] expected [WORDS];
  logic        known [WORDS];
  logic [15:0] pattern [WORDS];
  int failures = 0;
  int checks = 0;
  int reads = 0;
  int writes = 0;
  int resets = 0;
  int cut = 0;
  int seed = 1;
  logic sweep_due = 1'b0;

  // the bench's own generator, so that every simulator draws the same run from a seed
  int unsigned state;

  function automatic int unsigned draw();
    state = state * 32'd1664525 + 32'd1013904223;
    return state >> 8;
  endfunction

  task automatic check(input logic good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20) $display("%.3f ns: %s", $realtime, what);
    end
  endtask

  // the access that each rising edge opens, as the pins give it
  real  edge_ns = -1.0;
  real  fall_ns = -1.0;
  real  reset_fell_ns = -1.0;
  logic opened = 1'b0;
  logic opened_write = 1'b0;
  logic reset_at_edge = 1'b0;

  always @(negedge RST_N) reset_fell_ns = $realtime;
  always @(negedge CLK) fall_ns = $realtime;

  always @(posedge CLK) begin
    edge_ns = $realtime;
    reset_at_edge = RST_N !== 1'b1;
    opened = CEN === 1'b0 && RST_N === 1'b1;
    opened_write = WE === 1'b1;
    if (opened) begin
      fork
        judge(WE === 1'b1, MARGIN, ADDR, DIN, $realtime);
      join_none
    end
  end

  // An access cut by a reset before the CLK fall loses its word; every other word must keep its data. A
  // read is judged at the end of its own period.
  task automatic judge(input logic write, input logic margin, input logic [3:0] address, input logic [15:0] data,
                       input real opened_ns);
    logic cut_short;
    #(0.9 * PERIOD_NS);
    cut_short = reset_fell_ns > opened_ns && reset_fell_ns <= fall_ns && fall_ns > opened_ns;
    if (cut_short) begin
      cut++;
      if (write) known[address] = 1'b0;
      sweep_due = 1'b1;
    end else if (write) begin
      expected[address] = data;
      known[address] = 1'b1;
      writes++;
    end else if (known[address]) begin
      reads++;
      check(DOUT === expected[address], $sformatf("%s read of word %0d gave %h, expected %h",
                                                  margin ? "margin" : "default", address, DOUT, expected[address]));
    end
  endtask

  // pulses only in the access that opened them, and in its high half; judged a picosecond after each edge,
  // once the edge's own monitor has run
  always @(posedge WLEN) #0.001 check(opened && RST_N === 1'b1 && CLK === 1'b1, "WLEN outside an access");
  always @(posedge WDEN) #0.001 check(opened && opened_write && CLK === 1'b1, $sformatf("WDEN outside a write (opened %b, write %b, CLK %b)", opened, opened_write, CLK));
  always @(posedge SENSE_ARM) #0.001 check(opened && !opened_write && CLK === 1'b1, "SENSE_ARM outside a read");
  always @(posedge PRE_N) #0.001 check((opened || reset_at_edge) && CLK === 1'b1, "PRE_N outside an access or reset");

  always @(negedge CLK or negedge RST_N) begin
    #0.001;
    check({WLEN, WDEN, SENSE_ARM} === 3'b000, $sformatf("pulses %b after the CLK fall or the reset",
                                                        {WLEN, WDEN, SENSE_ARM}));
    if (!CLK) check(PRE_N === 1'b0, "PRE_N high after the CLK fall");
  end

  // ADDR_Q and MARGIN_Q hold the pins' values from the edge of an access to REOPEN_NS after its CLK fall,
  // and may follow the pins at other times; DIN_Q moves only at the edge of a write, or in reset
  always @(ADDR_Q or MARGIN_Q) begin
    if (RST_N === 1'b1 && opened) check(CLK === 1'b0 && $realtime >= fall_ns + REOPEN_NS,
                                        "ADDR_Q or MARGIN_Q moved in an access or before the latches reopened");
  end

  always @(posedge CLK) begin
    if (RST_N === 1'b1 && CEN === 1'b0) begin
      #0.001 check(ADDR_Q === ADDR && MARGIN_Q === MARGIN, $sformatf("ADDR_Q %h and MARGIN_Q %b at the edge, pins %h and %b",
                                                                  ADDR_Q, MARGIN_Q, ADDR, MARGIN));
    end
  end

  always @(DIN_Q) begin
    if (RST_N === 1'b1) check($realtime == edge_ns && opened && opened_write, "DIN_Q moved outside a write edge");
  end

  // positions away from every edge of the three duty cycles
  function automatic real position_ns(input int position);
    return (position + 0.5) * PERIOD_NS / POSITIONS;
  endfunction

  // One period: from a rising edge, the next access's pins change at one position and RST_N at another.
  // reset_edge is 0 for none, 1 to assert and 2 to release.
  task automatic period(input logic request, input logic write, input logic margin, input logic [3:0] address,
                        input logic [15:0] data, input int position, input int reset_edge, input int reset_position);
    @(posedge CLK);
    fork
      begin
        #(position_ns(position));
        CEN = !request;
        WE = write;
        MARGIN = margin;
        ADDR = address;
        DIN = write ? data : 16'(draw());
      end
      begin
        if (reset_edge != 0) begin
          #(position_ns(reset_position));
          RST_N = reset_edge == 2;
          if (reset_edge == 1) resets++;
        end
      end
    join
  endtask

  int next_position = 0;

  task automatic access(input logic write, input logic margin, input logic [3:0] address, input logic [15:0] data);
    period(1'b1, write, margin, address, data, next_position, 0, 0);
    next_position = (next_position + 7) % POSITIONS;
  endtask

  task automatic idle(input int periods);
    repeat (periods) begin
      period(1'b0, 1'b0, 1'b0, 4'(draw()), 16'(draw()), next_position, 0, 0);
      next_position = (next_position + 7) % POSITIONS;
    end
  endtask

  task automatic sweep(input logic margin);
    for (int word = 0; word < WORDS; word++) begin
      if (known[word]) access(1'b0, margin, word[3:0], 16'h0000);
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

  // random reads and writes, idle periods and resets; the reset edges step through every position
  task automatic random_run(input int steps);
    int reset_events = 0;
    logic write, margin, request;
    logic [3:0] address;
    for (int count = 0; count < steps; count++) begin
      request = draw() % 6 != 0;
      write = draw() % 3 == 0;
      margin = draw() % 4 == 0;
      address = 4'(draw() % WORDS);
      if (!write && !known[address]) write = 1'b1;

      if (count % 7 == 3) begin
        // a reset asserted here, released one to three periods later
        period(request, write, margin, address, 16'(draw()), count % POSITIONS, 1,
               reset_events % POSITIONS);
        repeat (draw() % 3) begin
          period(1'b1, 1'b1, 1'b0, 4'(draw()), 16'(draw()), next_position, 0, 0);
          next_position = (next_position + 7) % POSITIONS;
        end
        period(1'(draw() % 2), 1'b0, 1'b0, 4'(draw()), 16'(draw()), count % POSITIONS, 2,
               (reset_events * 7 + 3) % POSITIONS);
        reset_events++;
      end else begin
        period(request, write, margin, address, 16'(draw()), count % POSITIONS, 0, 0);
      end

      if (sweep_due) begin
        // settle the last access's judgement, then read back every word that is still known
        period(1'b0, 1'b0, 1'b0, 4'd0, 16'd0, next_position, 0, 0);
        @(posedge CLK);
        sweep_due = 1'b0;
        sweep(1'b0);
      end
    end
  endtask

  initial begin
    string path;
    real duties [3];
    duties[0] = 4.0;
    duties[1] = 5.0;
    duties[2] = 6.0;

    if (!$value$plusargs("pattern=%s", path)) path = "tests/cases/zeros87.txt";
    void'($value$plusargs("seed=%d", seed));
    state = seed;
    load_pattern(path);
    for (int word = 0; word < WORDS; word++) known[word] = 1'b0;

    // reset held from power-up with CLK running, then released in a low half
    repeat (3) @(posedge CLK);
    #6.5 RST_N = 1'b1;
    idle(4);

    foreach (duties[index]) begin
      high_ns = duties[index];

      // the pattern and its complement, each read back in both modes
      for (int word = 0; word < WORDS; word++) access(1'b1, 1'b0, word[3:0], pattern[word]);
      sweep(1'b0);
      sweep(1'b1);
      idle(5);
      for (int word = 0; word < WORDS; word++) access(1'b1, 1'b0, word[3:0], ~pattern[word]);
      sweep(1'b1);
      sweep(1'b0);

      // RST_N asserted 1 ns into a write of word 9, with word 0 holding data
      access(1'b1, 1'b0, 4'd0, 16'h5A5A);
      period(1'b1, 1'b1, 1'b0, 4'd9, 16'hFFFF, next_position, 0, 0);
      @(posedge CLK);
      #1.0 RST_N = 1'b0;
      resets++;
      @(negedge CLK);
      #1.0 RST_N = 1'b1;
      idle(2);
      access(1'b0, 1'b0, 4'd0, 16'h0000);
      idle(2);
      sweep(1'b0);

      random_run(300);
      idle(3);
      sweep(1'b0);
    end
    idle(3);

    if (macro.sequence_errors != 0) check(1'b0, $sformatf("%0d accesses out of sequence at the macro", macro.sequence_errors));
    $display("reads = %0d", reads);
    $display("writes = %0d", writes);
    $display("resets = %0d", resets);
    $display("cut_accesses = %0d", cut);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
  /* verilator lint_on ZERODLY */
  /* verilator lint_on SYNCASYNCNET */
  /* verilator lint_on PROCASSINIT */
  /* verilator lint_on BLKSEQ */
endmodule
