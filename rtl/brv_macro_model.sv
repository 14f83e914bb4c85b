`timescale 1ns / 1ps

module brv_macro_model #(
  // bitline: split(t) = read_ua * (t - t_wordline) / c_bl_ff, in V for ns, uA and fF
  parameter real WORDLINE_NS   = 0.45,   // WLEN at the drivers to the wordline on
  parameter real WORDLINE_OFF_NS = 0.05, // replica trip, or WLEN low, to the wordline off
  parameter real READ0_UA      = 18.0,   // stored 0: BL through PG_A and PD_A
  parameter real READ1_UA      = 22.0,   // stored 1: BLB through PG_B and PD_B
  parameter real C_BL_FF       = 65.0,
  parameter real READ0_SIGMA_UA = 0.0,   // cell to cell, one draw a cell and stored value
  parameter real READ1_SIGMA_UA = 0.0,

  // replica bitline: wordline on to its trip, in the default and the margin read
  parameter real REPLICA_NS    = 0.6,
  parameter real MARGIN_REPLICA_NS = 1.1,

  // sense: decision time of a regenerative latch, t = SENSE_NS + TAU_NS * ln(SENSE_REF_MV / |input|)
  parameter real SAE_NS        = 0.15,   // replica trip to SAE at the tails
  parameter real SENSE_NS      = 0.35,
  parameter real TAU_NS        = 0.06,
  parameter real SENSE_REF_MV  = 100.0,
  parameter real OUTPUT0_NS    = 0.50,   // latch decision to DOUT falling, through the sr latch and buffer
  parameter real OUTPUT1_NS    = 0.35,   // latch decision to DOUT rising
  parameter real OFFSET_MEAN_MV  = 0.0,
  parameter real OFFSET_SIGMA_MV = 7.3,
  parameter int  SEED          = 1,
  parameter real PRECHARGE_NS  = 1.0,    // PRE_N low long enough to restore a bitline after a write

  // standby leakage of one bit, by stored value
  parameter real LEAK0_PA      = 0.5,
  parameter real LEAK1_PA      = 10.0
) (
  input  logic        PRE_N,
  input  logic        WLEN,
  input  logic        WDEN,
  input  logic        SENSE_ARM,
  input  logic        MARGIN_Q,
  input  logic [3:0]  ADDR_Q,
  input  logic [15:0] DIN_Q,
  output logic [15:0] DOUT
);
  // an event model: each edge computes from the times of the edges before it, in order
  /* verilator lint_off BLKSEQ */
  /* verilator lint_off ZERODLY */
  /* verilator lint_off SYNCASYNCNET */
  localparam int WORDS = 16;
  localparam int BITS = 16;
  localparam real PI = 3.141592653589793;

  logic [BITS-1:0] memory [WORDS];
  real offset_mv [BITS];
  real read0_ua [WORDS * BITS];
  real read1_ua [WORDS * BITS];
  real wordline_on_ns;
  real wordline_off_ns;
  real trip_ns;
  real wordline_rise_ns;
  logic [3:0] row;
  logic writing;
  logic reading;
  logic sensing;
  real precharge_fall_ns;
  real precharge_rise_ns;
  logic bitlines_ready;

  // figures of the array, for benches
  real standby_pa;
  int  read_failures;
  int  sequence_errors;

  // one offset a column, drawn once, Box-Muller on all 32 bits of each draw, so the tails reach 6.6 sigma
  initial begin
    int state;
    real u1, u2;
    state = SEED;
    for (int column = 0; column < BITS; column++) begin
      u1 = (real'($urandom(state)) + 1.0) / 4294967297.0;
      state = state + 7919;
      u2 = real'($urandom(state)) / 4294967296.0;
      state = state + 7919;
      offset_mv[column] = OFFSET_MEAN_MV + OFFSET_SIGMA_MV * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    end

    // read currents after the offsets, so a seed keeps its offsets; both halves of each Box-Muller pair
    for (int index = 0; index < WORDS * BITS; index++) begin
      u1 = (real'($urandom(state)) + 1.0) / 4294967297.0;
      state = state + 7919;
      u2 = real'($urandom(state)) / 4294967296.0;
      state = state + 7919;
      read0_ua[index] = READ0_UA + READ0_SIGMA_UA * $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
      read1_ua[index] = READ1_UA + READ1_SIGMA_UA * $sqrt(-2.0 * $ln(u1)) * $sin(2.0 * PI * u2);
      if (read0_ua[index] < 0.0) read0_ua[index] = 0.0;
      if (read1_ua[index] < 0.0) read1_ua[index] = 0.0;
    end
    read_failures = 0;
    sequence_errors = 0;
    wordline_on_ns = 0.0;
    wordline_off_ns = 0.0;
    trip_ns = 0.0;
    wordline_rise_ns = 0.0;
    writing = 1'b0;
    reading = 1'b0;
    sensing = 1'b0;
    precharge_fall_ns = 0.0;
    precharge_rise_ns = 0.0;
    bitlines_ready = 1'b0;
  end

  always @(negedge PRE_N) precharge_fall_ns = $realtime;
  always @(posedge PRE_N) precharge_rise_ns = $realtime;

  // An access needs restored bitlines and the precharge off before the wordline opens. The row decoder
  // takes ADDR_Q on a replica of WLEN's path, so the row is the one that ADDR_Q names as WLEN rises; the
  // RTL moves both in one time step, so the row is read a picosecond later.
  always @(posedge WLEN) begin
    if (PRE_N !== 1'b1) sequence_errors++;
    wordline_rise_ns = $realtime;
    writing = WDEN === 1'b1;
    reading = SENSE_ARM === 1'b1;
    wordline_on_ns = $realtime + WORDLINE_NS;
    wordline_off_ns = 1.0e9;
    bitlines_ready = 1'b0;
    #0.001;
    row = ADDR_Q;
    #(WORDLINE_NS - 0.001);
    bitlines_ready = PRE_N === 1'b1 && precharge_rise_ns - precharge_fall_ns >= PRECHARGE_NS;
    if (!bitlines_ready) sequence_errors++;

    // the replica wordline rises with the selected one; its bitline's trip, gated by SENSE_ARM, fires
    // the sense amplifiers and ends the wordline
    #(MARGIN_Q === 1'b1 ? MARGIN_REPLICA_NS : REPLICA_NS);
    if (WLEN === 1'b1 && SENSE_ARM === 1'b1 && WDEN !== 1'b1) begin
      trip_ns = $realtime;
      sensing = 1'b1;
      if (wordline_off_ns > trip_ns + WORDLINE_OFF_NS) wordline_off_ns = trip_ns + WORDLINE_OFF_NS;
    end
  end

  // an address that moves under an open wordline opens a second row; in a write both rows take the data
  always @(ADDR_Q) begin
    if (WLEN !== 1'b0 && $realtime > wordline_rise_ns) begin
      sequence_errors++;
      if (WDEN !== 1'b0) memory[ADDR_Q] = 'x;
      if (ADDR_Q !== row) memory[row] = 'x;
    end
  end

  // The write driver may rise with WLEN or a little after it, and falls after it at the end of the
  // access; the write lands when the wordline closes if the driver was on while it was open.
  always @(posedge WDEN) begin
    if (PRE_N !== 1'b1 || SENSE_ARM === 1'b1) sequence_errors++;
    if (WLEN === 1'b1) writing = 1'b1;
  end

  always @(negedge WLEN) begin
    if (wordline_off_ns > $realtime + WORDLINE_OFF_NS) wordline_off_ns = $realtime + WORDLINE_OFF_NS;
    // PRE_N may fall in the same step as WLEN at the CLK fall, but never earlier
    if (writing || WDEN === 1'b1)
      memory[row] = bitlines_ready && (precharge_fall_ns < wordline_rise_ns || precharge_fall_ns == $realtime) ? DIN_Q : 'x;
    writing = 1'b0;
  end

  always @(posedge SENSE_ARM) begin
    if (PRE_N !== 1'b1 || WDEN === 1'b1) sequence_errors++;
    if (WLEN === 1'b1) reading = 1'b1;
  end

  // SENSE_ARM falls with CLK and resets the sense amplifiers; a read that has not fired by then fails
  always @(negedge SENSE_ARM) begin
    if (reading && !sensing) read_failures += BITS;
    reading = 1'b0;
    sensing = 1'b0;
  end

  // one sense amplifier a column, judged when SAE reaches the tails
  for (genvar column = 0; column < BITS; column++) begin : sense
    real split_mv, input_mv, sense_ns, developed_ns, tails_ns;
    logic stored, decided;

    always @(posedge sensing) begin
      #(SAE_NS);
      if (sensing) begin
        stored = memory[row][column];
        tails_ns = $realtime;
        developed_ns = (wordline_off_ns < tails_ns ? wordline_off_ns : tails_ns) - wordline_on_ns;
        if (developed_ns < 0.0) developed_ns = 0.0;

        // a stored 1 discharges BLB, so SA_P (on BL) ends above SA_N
        split_mv = 1000.0 * (stored ? read1_ua[row * BITS + column] : read0_ua[row * BITS + column]) * developed_ns / C_BL_FF;
        input_mv = (stored ? split_mv : -split_mv) - offset_mv[column];
        decided = bitlines_ready && PRE_N === 1'b1 ? input_mv > 0.0 : 1'bx;
        if (decided !== stored) read_failures++;

        if (input_mv < 0.0) input_mv = -input_mv;
        if (input_mv < 1.0e-3) input_mv = 1.0e-3;
        sense_ns = SENSE_NS + TAU_NS * $ln(SENSE_REF_MV / input_mv);
        if (sense_ns < 0.0) sense_ns = 0.0;
        DOUT[column] <= #(sense_ns + (decided ? OUTPUT1_NS : OUTPUT0_NS)) decided;
      end
    end
  end

  always @* begin
    standby_pa = 0.0;
    for (int word = 0; word < WORDS; word++) begin
      for (int column = 0; column < BITS; column++) begin
        standby_pa = standby_pa + (memory[word][column] ? LEAK1_PA : LEAK0_PA);
      end
    end
  end
  /* verilator lint_on SYNCASYNCNET */
  /* verilator lint_on ZERODLY */
  /* verilator lint_on BLKSEQ */
endmodule
