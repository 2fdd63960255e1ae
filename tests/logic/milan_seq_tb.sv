// Self-checking testbench of milan_seq against a cycle model of the wake-up sequence.
`timescale 1us / 1ns

module milan_seq_tb;

  localparam realtime Period = 1000.0;  // 1 kHz
  localparam realtime Settle = 1.0;     // output delay allowed after a clock or en edge
  localparam int MaxReports = 20;

  // REFERENCE SEQUENCE
  // Counted in rising clock edges since en rose. en_a comes out of a two-stage
  // synchroniser, and the count starts on the edge after en_a.
  localparam int SyncEdges      = 2;
  localparam int CountReleaseCm = 30;
  localparam int CountReleaseDm = 45;
  localparam int CountReady     = 120;

  logic clk = 1'b0;
  logic en  = 1'b1;  // dropped at 100 us to leave the unknown power-up state
  logic en_a, hold_cm_n, hold_dm_n, ready;

  int      edges;
  int      samples;
  int      failures;
  realtime last_cause;

  milan_seq dut (
    .clk       (clk),
    .en        (en),
    .en_a      (en_a),
    .hold_cm_n (hold_cm_n),
    .hold_dm_n (hold_dm_n),
    .ready     (ready)
  );

  // CLOCK
  // Rising edges fall on whole periods, so the phase of any time is its
  // remainder in the period.
  initial begin
    #(Period / 2);
    forever #(Period / 2) clk = ~clk;
  end

  // REFERENCE MODEL
  always @(posedge clk) if (en === 1'b1) edges += 1;
  always @(negedge en) edges = 0;

  function automatic logic [3:0] expected(int edges_seen);
    int count;
    count = edges_seen - SyncEdges;
    if (count < 0) count = 0;
    if (count > CountReady) count = CountReady;
    return {edges_seen >= SyncEdges, count >= CountReleaseCm, count >= CountReleaseDm,
            count == CountReady};
  endfunction

  // CHECKS
  task automatic check(string where);
    logic [3:0] want;
    logic [3:0] got;
    want = expected(edges);
    got  = {en_a, hold_cm_n, hold_dm_n, ready};
    samples += 1;
    if (got !== want) begin
      failures += 1;
      if (failures <= MaxReports)
        $display("MISMATCH %s at %0.3f ms, %0d edges: {en_a, hold_cm_n, hold_dm_n, ready} = %b, model %b",
                 where, $realtime / 1000.0, edges, got, want);
    end
  endtask

  always @(posedge clk) begin
    #(Period / 4);
    check("cycle");
  end

  always @(en) begin
    #(Settle);
    check(en ? "en rise" : "en fall");
  end

  // Every output change must follow a rising clock edge or a falling en.
  always @(posedge clk or negedge en) last_cause = $realtime;

  always @(en_a or hold_cm_n or hold_dm_n or ready) begin
    if ($realtime > Settle && $realtime - last_cause > Settle) begin
      failures += 1;
      if (failures <= MaxReports)
        $display("STRAY EVENT at %0.3f ms: {en_a, hold_cm_n, hold_dm_n, ready} = %b",
                 $realtime / 1000.0, {en_a, hold_cm_n, hold_dm_n, ready});
    end
  end

  // STIMULUS
  // Wait for a number of rising clock edges, then until a phase of the period.
  // en never moves within 1 us of a clock edge or of a sample, because the
  // synchroniser's outcome there is a race in simulation and metastable in silicon.
  task automatic wait_phase(int edge_count, real phase);
    realtime now_phase;
    repeat (edge_count) @(posedge clk);
    now_phase = $realtime - Period * $floor($realtime / Period);
    if (phase * Period <= now_phase) $fatal(1, "phase %0.2f already passed", phase);
    #(phase * Period - now_phase);
  endtask

  // Drop en once the model has seen a number of edges, then raise it again.
  task automatic drop_enable(int high_edges, real fall_phase, int low_edges, real rise_phase);
    wait_phase(high_edges, fall_phase);
    en = 1'b0;
    wait_phase(low_edges, rise_phase);
    en = 1'b1;
  endtask

  initial begin
    #100 en = 1'b0;
    wait_phase(1, 0.10);
    en = 1'b1;

    // EN DROPPED AT EVERY PHASE
    drop_enable(0,   0.40, 0, 0.70);  // shorter than a period, no clock while low
    drop_enable(1,   0.90, 1, 0.10);  // before en_a
    drop_enable(2,   0.40, 2, 0.90);  // en_a just raised
    drop_enable(15,  0.70, 0, 0.90);  // between en_a and hold_cm release
    drop_enable(31,  0.40, 3, 0.70);  // one edge before hold_cm release
    drop_enable(32,  0.10, 1, 0.40);  // on the edge after hold_cm release
    drop_enable(40,  0.70, 5, 0.10);  // between hold_cm and hold_dm release
    drop_enable(46,  0.40, 1, 0.90);  // one edge before hold_dm release
    drop_enable(47,  0.90, 2, 0.40);  // on the edge after hold_dm release
    drop_enable(100, 0.40, 0, 0.70);  // before ready
    drop_enable(121, 0.70, 1, 0.10);  // one edge before ready
    drop_enable(122, 0.10, 4, 0.90);  // on the edge after ready
    drop_enable(300, 0.40, 2, 0.40);  // long after ready, past the 7-bit wrap

    // FULL WAKE
    wait_phase(130, 0.70);
    en = 1'b0;
    wait_phase(3, 0.40);

    if (samples == 0) failures += 1;
    $display("milan_seq_tb: %0d samples checked", samples);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
