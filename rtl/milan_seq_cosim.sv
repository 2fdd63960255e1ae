// Single-vector wrapper of milan_seq for d_cosim.
`timescale 1us / 1ns

module milan_seq_cosim (
  input  logic [1:0] in_vec,  // {en, clk}
  output logic [3:0] out_vec  // {en_a, hold_cm, hold_dm, ready}
);

  milan_seq sequencer (
    .clk     (in_vec[0]),
    .en      (in_vec[1]),
    .en_a    (out_vec[3]),
    .hold_cm (out_vec[2]),
    .hold_dm (out_vec[1]),
    .ready   (out_vec[0])
  );

  // The compiled model sees no falling edge on en at time zero, so its flops
  // would start at zero and wait for the first clock. Start them in the state
  // that en low holds instead.
  initial begin
    sequencer.hold_cm = 1'b1;
    sequencer.hold_dm = 1'b1;
  end

endmodule
