// Single-vector wrapper of milan_seq for d_cosim.
`timescale 1us / 1ns

module milan_seq_cosim (
  input  logic [1:0] in_vec,  // {en, clk}
  output logic [3:0] out_vec  // {en_a, hold_cm_n, hold_dm_n, ready}
);

  milan_seq sequencer (
    .clk       (in_vec[0]),
    .en        (in_vec[1]),
    .en_a      (out_vec[3]),
    .hold_cm_n (out_vec[2]),
    .hold_dm_n (out_vec[1]),
    .ready     (out_vec[0])
  );

endmodule
