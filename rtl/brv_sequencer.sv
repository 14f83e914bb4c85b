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
  // Gray-coded phase, one bit changing at each edge; the last phase doubles as idle
  localparam logic [1:0] FIRST  = 2'b00;
  localparam logic [1:0] SECOND = 2'b01;
  localparam logic [1:0] THIRD  = 2'b11;
  localparam logic [1:0] LAST   = 2'b10;

  logic [1:0] phase;
  logic       write_q;
  logic       margin_q;
  logic       start;
  logic       run_clk;
  logic       capture_clk;
  logic       data_clk;

  assign start = !CEN && phase == LAST;

  // The run clock stops in idle with CEN high. Every gate also opens during
  // reset, so that a reset held from power-up clears its registers without an RST_N edge.
  brv_clock_gate run_gate (
    .CLK  (CLK),
    .EN   (!CEN || phase != LAST || !RST_N),
    .GCLK (run_clk)
  );

  always_ff @(posedge run_clk or negedge RST_N) begin
    if (!RST_N) phase <= LAST;
    else if (start) phase <= FIRST;
    else begin
      case (phase)
        FIRST:   phase <= SECOND;
        SECOND:  phase <= THIRD;
        default: phase <= LAST;
      endcase
    end
  end

  // capture registers, once per access
  brv_clock_gate capture_gate (
    .CLK  (run_clk),
    .EN   (start || !RST_N),
    .GCLK (capture_clk)
  );

  always_ff @(posedge capture_clk or negedge RST_N) begin
    if (!RST_N) begin
      write_q  <= 1'b0;
      margin_q <= 1'b0;
      ADDR_Q   <= 4'd0;
    end else begin
      write_q  <= WE;
      margin_q <= MARGIN;
      ADDR_Q   <= ADDR;
    end
  end

  // write data, loaded by writes only; the gate runs from the capture clock,
  // so its latch toggles once an access rather than every cycle
  brv_clock_gate data_gate (
    .CLK  (capture_clk),
    .EN   (WE || !RST_N),
    .GCLK (data_clk)
  );

  always_ff @(posedge data_clk or negedge RST_N) begin
    if (!RST_N) DIN_Q <= 16'd0;
    else        DIN_Q <= DIN;
  end

  // rising-edge events, decoded from the phase that the edge opens
  logic [1:0] next_phase;
  logic       next_write;
  logic       next_margin;
  logic       precharge_rise, wordline_rise, write_rise, sense_rise;
  logic [3:0] rise_next;

  always_comb begin
    next_write  = start ? WE : write_q;
    next_margin = start ? MARGIN : margin_q;
    case (phase)
      FIRST:   next_phase = SECOND;
      SECOND:  next_phase = THIRD;
      default: next_phase = start ? FIRST : LAST;
    endcase

    // precharge, wordline, write, sense
    rise_next = 4'b0000;
    if (next_write) begin
      case (next_phase)
        FIRST, SECOND: rise_next = 4'b1110;
        THIRD:         rise_next = 4'b1010;
        default:       rise_next = 4'b0000;
      endcase
    end else if (next_margin) begin
      case (next_phase)
        FIRST:   rise_next = 4'b1100;
        SECOND:  rise_next = 4'b1001;
        default: rise_next = 4'b0000;
      endcase
    end else if (next_phase == FIRST) begin
      rise_next = 4'b1100;
    end
  end

  always_ff @(posedge run_clk or negedge RST_N) begin
    if (!RST_N) {precharge_rise, wordline_rise, write_rise, sense_rise} <= 4'b0000;
    else        {precharge_rise, wordline_rise, write_rise, sense_rise} <= rise_next;
  end

  // falling-edge events, decoded from the phase in progress
  logic precharge_hold, sense_fall;
  logic hold_next, sense_next;

  always_comb begin
    hold_next  = !(write_q ? phase == THIRD : margin_q && phase == SECOND);
    sense_next = !write_q && !margin_q && phase == FIRST;
  end

  // latches open while the run clock is low; their inputs only move after rising edges
  always_latch begin
    if (!RST_N) begin
      precharge_hold = 1'b1;
      sense_fall     = 1'b0;
    end else if (!run_clk) begin
      precharge_hold = hold_next;
      sense_fall     = sense_next;
    end
  end

  // Each output combines one rising-edge and one falling-edge register, and
  // never both change at the same edge, so none of them can glitch. WDEN ends
  // with the precharge hold at 2F, and WLEN ends with the default read's sense
  // edge at 0F. ISO follows SAE, because the control driver gates it with SAE.
  assign PRE_N = precharge_rise & precharge_hold;
  assign WDEN  = write_rise & precharge_hold;
  assign WLEN  = wordline_rise & !sense_fall;
  assign SAE   = sense_rise | sense_fall;
  assign ISO   = SAE;
endmodule
