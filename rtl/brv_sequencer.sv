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
  logic       active;
  logic [1:0] phase;
  logic       write_q;
  logic       margin_q;
  logic       start;
  logic       run_clk;
  logic       capture_clk;

  // access request
  assign start = !CEN && (!active || phase == 2'd3);

  // whole sequencer stops while idle with CEN high; open during reset like the capture gate
  brv_clock_gate run_gate (
    .CLK  (CLK),
    .EN   (!CEN || active || !RST_N),
    .GCLK (run_clk)
  );

  // phase counter
  always_ff @(posedge run_clk or negedge RST_N) begin
    if (!RST_N) begin
      active <= 1'b0;
      phase  <= 2'd0;
    end else if (start) begin
      active <= 1'b1;
      phase  <= 2'd0;
    end else if (active) begin
      active <= phase != 2'd3;
      phase  <= phase + 2'd1;
    end
  end

  // capture registers, loaded once per access. The gate also opens during reset,
  // so that a reset applied at power-up clears them even without an RST_N edge.
  brv_clock_gate capture_gate (
    .CLK  (CLK),
    .EN   (start || !RST_N),
    .GCLK (capture_clk)
  );

  always_ff @(posedge capture_clk or negedge RST_N) begin
    if (!RST_N) begin
      write_q  <= 1'b0;
      margin_q <= 1'b0;
      ADDR_Q   <= 4'd0;
      DIN_Q    <= 16'd0;
    end else begin
      write_q  <= WE;
      margin_q <= MARGIN;
      ADDR_Q   <= ADDR;
      DIN_Q    <= DIN;
    end
  end

  // rising-edge events, decoded from the phase that the edge opens
  logic       next_active;
  logic [1:0] next_phase;
  logic       next_write;
  logic       next_margin;

  always_comb begin
    next_active = start || (active && phase != 2'd3);
    next_phase  = start ? 2'd0 : phase + 2'd1;
    next_write  = start ? WE : write_q;
    next_margin = start ? MARGIN : margin_q;
  end

  logic precharge_rise, wordline_rise, write_rise, sense_rise, isolate_rise;

  always_ff @(posedge run_clk or negedge RST_N) begin
    if (!RST_N) begin
      precharge_rise <= 1'b0;
      wordline_rise  <= 1'b0;
      write_rise     <= 1'b0;
      sense_rise     <= 1'b0;
      isolate_rise   <= 1'b0;
    end else begin
      precharge_rise <= 1'b0;
      wordline_rise  <= 1'b0;
      write_rise     <= 1'b0;
      sense_rise     <= 1'b0;
      isolate_rise   <= 1'b0;
      if (next_active) begin
        if (next_write) begin
          precharge_rise <= next_phase <= 2'd2;
          wordline_rise  <= next_phase <= 2'd1;
          write_rise     <= next_phase <= 2'd2;
        end else if (next_margin) begin
          precharge_rise <= next_phase <= 2'd1;
          wordline_rise  <= next_phase == 2'd0;
          sense_rise     <= next_phase == 2'd1;
          isolate_rise   <= next_phase == 2'd1;
        end else begin
          precharge_rise <= next_phase == 2'd0;
          wordline_rise  <= next_phase == 2'd0;
        end
      end
    end
  end

  // falling-edge events, decoded from the phase in progress
  logic precharge_hold, wordline_hold, write_hold, sense_fall, isolate_fall;

  always_ff @(negedge run_clk or negedge RST_N) begin
    if (!RST_N) begin
      precharge_hold <= 1'b1;
      wordline_hold  <= 1'b1;
      write_hold     <= 1'b1;
      sense_fall     <= 1'b0;
      isolate_fall   <= 1'b0;
    end else begin
      precharge_hold <= 1'b1;
      wordline_hold  <= 1'b1;
      write_hold     <= 1'b1;
      sense_fall     <= 1'b0;
      isolate_fall   <= 1'b0;
      if (active) begin
        if (write_q) begin
          precharge_hold <= phase != 2'd2;
          write_hold     <= phase != 2'd2;
        end else if (margin_q) begin
          precharge_hold <= phase != 2'd1;
        end else begin
          wordline_hold  <= phase != 2'd0;
          sense_fall     <= phase == 2'd0;
          isolate_fall   <= phase == 2'd0;
        end
      end
    end
  end

  // a rising-edge and a falling-edge register never change together, so the
  // combined outputs are glitch free
  assign PRE_N = precharge_rise & precharge_hold;
  assign WLEN  = wordline_rise & wordline_hold;
  assign WDEN  = write_rise & write_hold;
  assign SAE   = sense_rise | sense_fall;
  assign ISO   = isolate_rise | isolate_fall;
endmodule
