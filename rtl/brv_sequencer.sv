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
  logic wordline_clk;
  logic write_clk;
  logic read_clk;
  logic wordline_late;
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

  // The pulses run behind a gate that takes RST_N as it stands at R, so a reset released while CLK is
  // high waits for the next access instead of opening a runt wordline with the registers still cleared.
  brv_clock_gate wordline_gate (
    .CLK  (access_clk),
    .EN   (RST_N),
    .GCLK (wordline_clk)
  );

  brv_clock_gate write_gate (
    .CLK  (wordline_clk),
    .EN   (WE),
    .GCLK (write_clk)
  );

  brv_clock_gate read_gate (
    .CLK  (wordline_clk),
    .EN   (!WE),
    .GCLK (read_clk)
  );

  // address, mode and data, taken at the access's own edge
  always_ff @(posedge access_clk or negedge RST_N) begin
    if (!RST_N) {MARGIN_Q, ADDR_Q} <= '0;
    else        {MARGIN_Q, ADDR_Q} <= {MARGIN, ADDR};
  end

  always_ff @(posedge data_low_clk or negedge RST_N) begin
    if (!RST_N) data_low <= '0;
    else        data_low <= DIN[7:0];
  end

  always_ff @(posedge data_high_clk or negedge RST_N) begin
    if (!RST_N) data_high <= '0;
    else        data_high <= DIN[15:8];
  end

  assign DIN_Q = {data_high, data_low};

  // WLEN rises through a delay cell, so that ADDR_Q leaves its registers before the rows see WLEN, and
  // falls with CLK through one gate
`ifdef SYNTHESIS
  sg13g2_dlygate4sd1_1 wordline_delay (
    .A (wordline_clk),
    .X (wordline_late)
  );
`else
  assign wordline_late = wordline_clk;
`endif

  // RST_N ends every pulse at once, also inside an access
  assign PRE_N     = access_clk;
  assign WLEN      = wordline_clk && wordline_late && RST_N;
  assign WDEN      = write_clk && RST_N;
  assign SENSE_ARM = read_clk && RST_N;
endmodule
