// Reset test of milan_seq, whose flops start unknown and are cleared by en alone.
`timescale 1us / 1ns

module milan_seq_reset_tb;

  localparam realtime Period = 1000.0;  // 1 kHz
  localparam int MaxReports = 20;

  logic clk = 1'b0;
  logic en_power_up;  // unknown, then low before the first clock edge
  logic en_late;      // high from the start, low after five clock edges
  logic [3:0] out_power_up;
  logic [3:0] out_late;
  logic armed_power_up = 1'b0;
  logic armed_late     = 1'b0;

  int samples;
  int unknown_outputs;

  // Both instances share the clock. Neither has an initial block, so every
  // flop holds x until its own en falls.
  milan_seq power_up (
    .clk       (clk),
    .en        (en_power_up),
    .en_a      (out_power_up[3]),
    .hold_cm_n (out_power_up[2]),
    .hold_dm_n (out_power_up[1]),
    .ready     (out_power_up[0])
  );

  milan_seq late (
    .clk       (clk),
    .en        (en_late),
    .en_a      (out_late[3]),
    .hold_cm_n (out_late[2]),
    .hold_dm_n (out_late[1]),
    .ready     (out_late[0])
  );

  // CLOCK
  initial begin
    #(Period / 2);
    forever #(Period / 2) clk = ~clk;
  end

  // UNKNOWN COUNT
  task automatic count_unknown(string name, logic [3:0] outputs);
    samples += 1;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs += 1;
        if (unknown_outputs <= MaxReports)
          $display("UNKNOWN %s output %0d at %0.3f ms: {en_a, hold_cm_n, hold_dm_n, ready} = %b",
                   name, 3 - bit_index, $realtime / 1000.0, outputs);
      end
    end
  endtask

  always @(posedge clk) begin
    #(Period / 4);
    if (armed_power_up) count_unknown("power_up", out_power_up);
    if (armed_late)     count_unknown("late", out_late);
  end

  always @(negedge en_power_up) begin
    armed_power_up = 1'b1;
    #1 count_unknown("power_up", out_power_up);
  end

  always @(negedge en_late) begin
    armed_late = 1'b1;
    #1 count_unknown("late", out_late);
  end

  // STIMULUS
  // en_power_up leaves x for 0 at 10 us, as en is held low while vddd ramps.
  // en_late rises with the flops still unknown, so the synchroniser fills while
  // the counter stays unknown, and its fall must clear every flop.
  initial begin
    en_late = 1'b1;
    #10 en_power_up = 1'b0;

    #(5 * Period + 390.0) en_late = 1'b0;
    #(Period) en_power_up = 1'b1;
    #(2 * Period) en_late = 1'b1;

    #(130 * Period) en_power_up = 1'b0;
    #(10.0) en_late = 1'b0;
    #(2 * Period) begin
      en_power_up = 1'b1;
      en_late = 1'b1;
    end
    #(60 * Period);

    if (samples == 0) unknown_outputs += 1;
    $display("milan_seq_reset_tb: %0d samples checked", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
