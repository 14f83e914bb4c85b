// one vector each way, because vlnggen orders ports by its own rules
module brv_sequencer_cosim (
  input  logic [24:0] in,
  output logic [24:0] out
);
  brv_sequencer sequencer (
    .CLK       (in[0]),
    .RST_N     (in[1]),
    .CEN       (in[2]),
    .WE        (in[3]),
    .ADDR      (in[7:4]),
    .DIN       (in[23:8]),
    .MARGIN    (in[24]),
    .PRE_N     (out[0]),
    .WLEN      (out[1]),
    .WDEN      (out[2]),
    .SENSE_ARM (out[3]),
    .MARGIN_Q  (out[4]),
    .ADDR_Q    (out[8:5]),
    .DIN_Q     (out[24:9])
  );
endmodule
