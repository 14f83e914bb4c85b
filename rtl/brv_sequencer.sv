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
  output logic [3:0]  ADDR_Q,
  output logic        ISO,
  output logic        SAE,
  output logic        WDEN,
  output logic [15:0] DIN_Q
);
  // Gray-coded phase with idle and the last phase sharing 00, so that phase[0]
  // spans the first two phases and phase[1] the middle two
  localparam logic [1:0] LAST   = 2'b00;
  localparam logic [1:0] FIRST  = 2'b01;
  localparam logic [1:0] SECOND = 2'b11;
  localparam logic [1:0] THIRD  = 2'b10;

  logic [1:0] phase;
  logic       capture_clk;
  logic       data_clk;
  logic       start;
  logic       write_mode;
  logic       margin_mode;
  logic       sense;
  logic       extend;

  assign start = !CEN && phase == LAST;

  // The phase runs on CLK itself. A run clock gate would stay open through
  // back-to-back accesses and draw more there than these two flip-flops draw in idle.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) phase <= LAST;
    else begin
      case (phase)
        LAST:    phase <= CEN ? LAST : FIRST;
        FIRST:   phase <= SECOND;
        SECOND:  phase <= THIRD;
        default: phase <= LAST;
      endcase
    end
  end

  // Address capture, once per access. Both gates also open during reset, so
  // that a reset held from power-up clears their registers without an RST_N edge.
  brv_clock_gate capture_gate (
    .CLK  (CLK),
    .EN   (start || !RST_N),
    .GCLK (capture_clk)
  );

  always_ff @(posedge capture_clk or negedge RST_N) begin
    if (!RST_N) ADDR_Q <= 4'd0;
    else        ADDR_Q <= ADDR;
  end

  // Write data, loaded by writes only. Its gate runs on the capture clock, so
  // its latch moves once an access rather than at every CLK edge (48 fJ a read
  // at tt); DIN_Q then leaves later, which the write driver has until 2R to take.
  brv_clock_gate data_gate (
    .CLK  (capture_clk),
    .EN   (WE || !RST_N),
    .GCLK (data_clk)
  );

  always_ff @(posedge data_clk or negedge RST_N) begin
    if (!RST_N) DIN_Q <= 16'd0;
    else        DIN_Q <= DIN;
  end

  // Falling-edge latches, each open only in the low halves where it may
  // change. Their blocking terms move only while CLK is high, or while a phase
  // term beside them holds the latch shut, so no latch opens by a glitch.
  // CLK enters each window through one plain NOR input: the kit's cells with
  // an inverted input would toggle an inner inverter on every CLK edge.
  (* keep *) logic sense_blocked, extend_blocked;
  logic sense_open, extend_open, mode_open;

  assign sense_blocked  = !(phase[0] && !write_mode && !margin_mode);
  assign extend_blocked = !(phase != LAST && (write_mode || margin_mode));
  assign sense_open     = !(CLK || sense_blocked);
  assign extend_open    = !(CLK || extend_blocked);
  assign mode_open      = phase == LAST && !capture_clk;

  // The request's kind is taken in the last phase up to the capture edge and
  // held until the next one, which gives WE and MARGIN the setup and hold of ADDR.
  always_latch begin
    if (!RST_N) begin
      write_mode  = 1'b0;
      margin_mode = 1'b0;
    end else if (mode_open) begin
      write_mode  = WE;
      margin_mode = MARGIN && !WE;
    end
  end

  // sense in the default read from 0F to 1F, and precharge held past 1R, to
  // 1F in the margin read and to 2F in the write
  logic sense_next, extend_next;

  assign sense_next  = !phase[1];
  assign extend_next = phase[0] && (!phase[1] || write_mode);

  always_latch begin
    if (!RST_N)          sense = 1'b0;
    else if (sense_open) sense = sense_next;
  end

  always_latch begin
    if (!RST_N)           extend = 1'b0;
    else if (extend_open) extend = extend_next;
  end

  // At each edge exactly one term of every output moves, and the others hold
  // it, so none can glitch. The mode latches move only in the last phase, where
  // phase[0] is low.
  (* keep *) logic wordline_release;
  logic wordline_phase;
  logic first;

  // WLEN rises through a kit delay cell. Without it the wordline pulse grows by
  // about 0.1 ns and the low bitline discharges further, which costs more precharge
  // energy than the cell draws, and ADDR_Q leads WLEN by only about 40 ps at tt.
`ifdef SYNTHESIS
  sg13g2_dlygate4sd1_1 wordline_delay (
    .A (phase[0]),
    .X (wordline_phase)
  );
`else
  assign wordline_phase = phase[0];
`endif

  assign wordline_release = sense || (phase[1] && !write_mode);
  assign first            = phase == FIRST;
  assign PRE_N            = first || extend;
  assign WDEN             = write_mode && (first || extend);
  // RST_N gates WLEN itself: a reset in a read clears the sense latch, which
  // holds WLEN low, before the phase register has fallen
  assign WLEN             = wordline_phase && !wordline_release && RST_N;
  assign SAE              = sense || (margin_mode && phase == SECOND);
  assign ISO              = SAE;
endmodule
