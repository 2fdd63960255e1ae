// Wake-up sequencer that releases the MILAN filter from reset on a fixed 1 kHz count.
module milan_seq (
  input  logic clk,
  input  logic en,
  output logic en_a,
  output logic hold_cm_n,  // low while the common-mode switches are held closed
  output logic hold_dm_n,  // low while the differential switch is held closed
  output logic ready
);

  localparam int Width = 7;
  localparam logic [Width-1:0] CountReleaseCm = 7'd30;
  localparam logic [Width-1:0] CountReleaseDm = 7'd45;
  localparam logic [Width-1:0] CountReady     = 7'd120;

  logic [1:0]       sync;
  logic [Width-1:0] count;
  logic [Width-1:0] count_next;

  // ENABLE SYNCHRONISER
  always_ff @(posedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  // en_a is the second synchroniser stage itself, so the bias starts one
  // cycle before the counter does.
  assign en_a = sync[1];

  // COUNTER
  always_comb begin
    if (sync[1] && count != CountReady) count_next = count + 1'b1;
    else                                count_next = count;
  end

  // Outputs are decoded from count_next so that each one is a flop that
  // switches on the same edge as the counter reaches its value. Every output
  // is low in reset, so the core's power-down state is the all-zero one.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      count     <= '0;
      hold_cm_n <= 1'b0;
      hold_dm_n <= 1'b0;
      ready     <= 1'b0;
    end else begin
      count     <= count_next;
      hold_cm_n <= count_next >= CountReleaseCm;
      hold_dm_n <= count_next >= CountReleaseDm;
      ready     <= count_next == CountReady;
    end
  end

endmodule
