`timescale 1ns / 1ps

module brv_sequencer (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CEN,
  input  logic        WE,
  input  logic [3:0]  ADDR,
  input  logic [15:0] DIN,
  input  logic        MARGIN,
  output logic        PRE_N,
  output logic        WLEN,
  output logic        WDEN,
  output logic        SENSE_ARM,
  output logic        MARGIN_Q,
  output logic [3:0]  ADDR_Q,
  output logic [15:0] DIN_Q
);
  logic access_clk;
  logic data_low_clk;
  logic data_high_clk;
  logic wordline_enable;
  logic address_reset_n;
  logic write_clk;
  logic read_clk;
  logic [4:0] address_next;
  logic [4:0] address_held;
  logic [7:0] data_low;
  logic [7:0] data_high;

  // Each enable is decoded from the pins, so every pulse belongs to the access that opens it. The master
  // gate and the data gates also open in reset, so that a reset held from power-up clears the registers.
  // Every gate drives eight loads at most, the kit's fanout limit, so no clock tree is built.
  brv_clock_gate access_gate (
    .CLK  (CLK),
    .EN   (!CEN || !RST_N),
    .GCLK (access_clk)
  );

  brv_clock_gate data_low_gate (
    .CLK  (access_clk),
    .EN   (WE || !RST_N),
    .GCLK (data_low_clk)
  );

  brv_clock_gate data_high_gate (
    .CLK  (access_clk),
    .EN   (WE || !RST_N),
    .GCLK (data_high_clk)
  );

  brv_clock_gate write_gate (
    .CLK  (access_clk),
    .EN   (WE && RST_N),
    .GCLK (write_clk)
  );

  brv_clock_gate read_gate (
    .CLK  (access_clk),
    .EN   (!WE && RST_N),
    .GCLK (read_clk)
  );

  // WLEN is CLK ANDed with an enable latch and RST_N, one gate from CLK, so RST_N ends the pulse before
  // it clears ADDR_Q. The latch is a clock gate's own latch with its reset on RST_N, so a reset released
  // while CLK is high waits for the next access instead of opening a runt wordline.
`ifdef SYNTHESIS
  sg13g2_dllrq_1 wordline_latch (
    .D       (!CEN && RST_N),
    .GATE_N  (CLK),
    .RESET_B (RST_N),
    .Q       (wordline_enable)
  );

  sg13g2_and3_1 wordline_and (
    .A (CLK),
    .B (wordline_enable),
    .C (RST_N),
    .X (WLEN)
  );
`else
  always_latch begin
    if (!RST_N)   wordline_enable = 1'b0;
    else if (!CLK) wordline_enable = !CEN;
  end

  assign WLEN = CLK && wordline_enable && RST_N;
`endif

  // The address and mode latches shut at the R of an access, so ADDR_Q has settled before WLEN rises,
  // and reopen a delay after F. The delay must outlast the end of a write (wordline off, then the write
  // driver), which the control driver takes after F, or the closing row would see the next address.
  // They run from the master gate and stay open between accesses, because every cell on CLK itself
  // adds about a microwatt to the idle macro.
  assign address_next = {MARGIN, ADDR};

  // The latches clear on RST_N || WLEN. That equals RST_N, since WLEN needs RST_N, but it holds ADDR_Q
  // until WLEN has fallen.
`ifdef SYNTHESIS
  sg13g2_or2_1 address_reset_gate (
    .A (RST_N),
    .B (WLEN),
    .X (address_reset_n)
  );
`else
  assign address_reset_n = RST_N || WLEN;
`endif
  assign {MARGIN_Q, ADDR_Q} = address_held;

`ifdef VERILATOR
`ifndef VERILATOR_TIMING
`define VERILATOR_UNTIMED
`endif
`endif

`ifdef SYNTHESIS
  logic clock_early;
  logic clock_late;
  logic address_hold;

  sg13g2_dlygate4sd3_1 reopen_delay_0 (
    .A (access_clk),
    .X (clock_early)
  );

  sg13g2_dlygate4sd3_1 reopen_delay_1 (
    .A (clock_early),
    .X (clock_late)
  );

  sg13g2_or2_1 address_hold_gate (
    .A (access_clk),
    .B (clock_late),
    .X (address_hold)
  );

  for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : address_latch
    sg13g2_dllrq_1 latch (
      .D       (address_next[bit_index]),
      .GATE_N  (address_hold),
      .RESET_B (address_reset_n),
      .Q       (address_held[bit_index])
    );
  end
`elsif VERILATOR_UNTIMED
  // Without --timing (the cosim library), Verilator cannot keep the reopening delay, so there the
  // address is taken at the access edge, which the routed latches already hold from before R.
  always_ff @(posedge access_clk or negedge address_reset_n) begin
    if (!address_reset_n) address_held <= '0;
    else        address_held <= address_next;
  end
`else
  logic clock_late;
  logic address_hold;

  /* verilator lint_off ASSIGNDLY */
  assign #1.0 clock_late = access_clk;
  /* verilator lint_on ASSIGNDLY */
  assign address_hold = access_clk || clock_late;

  always_latch begin
    if (!address_reset_n)   address_held = '0;
    else if (!address_hold) address_held = address_next;
  end
`endif
`undef VERILATOR_UNTIMED

  // data, taken at a write's own edge
  always_ff @(posedge data_low_clk or negedge RST_N) begin
    if (!RST_N) data_low <= '0;
    else        data_low <= DIN[7:0];
  end

  always_ff @(posedge data_high_clk or negedge RST_N) begin
    if (!RST_N) data_high <= '0;
    else        data_high <= DIN[15:8];
  end

  assign DIN_Q = {data_high, data_low};

  // RST_N ends every pulse at once, also inside an access
  assign PRE_N     = access_clk;
  assign WDEN      = write_clk && RST_N;
  assign SENSE_ARM = read_clk && RST_N;
endmodule
