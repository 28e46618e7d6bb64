// Self-checking bench for the serializer.
`timescale 1ps / 1fs

module tb_serializer;

  localparam real PERIOD = 500.0;
  localparam real UI     = 62.5;
  localparam int  WORDS  = 12;

  logic        clk2g = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] words = 32'bx;
  logic [7:0]  d;
  logic        clk500;

  logic [31:0] sent [WORDS];
  int          passed = 0;
  int          failed = 0;
  int          rising = 0;
  int          seed = 7;
  bit          checking = 1'b0;

  serializer dut (.clk2g, .rst_n, .words, .d, .clk500);

  always #(PERIOD / 2) clk2g = ~clk2g;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ps: %s", $realtime, what);
    end
  endtask

  // BIT STREAM AT THE RETIMER SAMPLE POINTS
  // Rising edge n (R1 first) is the n-th rising edge that samples rst_n high. The reset
  // synchroniser holds the divider through R1 and R2, so word m is captured on R(4m+6). Bit k
  // of the cycle that starts on R(j) is sampled (k+4) UI after R(j), as its retimer does.
  task automatic sample_cycle(input int j);
    int word, cycle;
    word  = (j - 6) / 4;
    cycle = (j - 6) % 4;
    for (int k = 0; k < 8; k++) begin
      #(k == 0 ? 4 * UI : UI);
      if (word < WORDS)
        check(d[k] === sent[word][8 * cycle + k],
              $sformatf("word %0d cycle %0d bit %0d: d=%b expected %b",
                        word, cycle, k, d[k], sent[word][8 * cycle + k]));
    end
  endtask

  always @(posedge clk2g) if (rst_n) begin
    rising = rising + 1;
    if (checking && rising >= 6) fork sample_cycle(rising); join_none
  end

  // OUTPUT CHANGES ONLY ON THEIR OWN EDGE
  real rise_time = -1.0;
  real fall_time = -1.0;
  always @(posedge clk2g) rise_time = $realtime;
  always @(negedge clk2g) fall_time = $realtime;
  always @(d[3:0]) if (checking) check($realtime == rise_time, "d[3:0] changed away from a rising edge");
  always @(d[7:4]) if (checking) check($realtime == fall_time, "d[7:4] changed away from a falling edge");

  // CLK500 PHASE AND NO UNKNOWN
  // Sampled mid-cycle: low in reset and through R1 to R3, then high after R4m and R4m+1.
  always @(negedge clk2g) if (checking) begin
    check(^{d, clk500} !== 1'bx, $sformatf("unknown output d=%b clk500=%b", d, clk500));
    check(clk500 === (rst_n && rising >= 4 && (rising % 4) < 2),
          $sformatf("clk500=%b after R%0d", clk500, rising));
  end

  // WAITS WITH A BOUND
  // clk2g runs whether or not the divider does, so each wait gives up after WaitLimit cycles of
  // clk2g and fails, instead of keeping vvp waiting for ever.
  localparam int WaitLimit = 8;  // two clk500 cycles

  int clk500_rises = 0;
  always @(posedge clk500) clk500_rises = clk500_rises + 1;

  // rising moves once a clk2g cycle while rst_n is high, so a wait on its changes is a count of
  // clk2g cycles. The waits count them instead of forking a watchdog, because under Verilator
  // (the coverage run) a fork with disable fork moved the words against the capture edges.
  task automatic clk500_rise(input string what);
    int target;
    target = clk500_rises + 1;
    for (int waited = 0; clk500_rises < target && waited < WaitLimit; waited++) @(clk500_rises or rising);
    if (clk500_rises < target)
      check(1'b0, $sformatf("no rise of clk500 within %0d cycles of clk2g, %s", WaitLimit, what));
  endtask

  task automatic rising_edge(input int count, input string what);
    for (int waited = 0; rising != count && waited < WaitLimit; waited++) @(rising);
    if (rising != count) check(1'b0, $sformatf("no rising edge R%0d of clk2g within %0d cycles, %s (at R%0d)",
                                               count, WaitLimit, what, rising));
  endtask

  // STIMULUS
  // A word is set on the rising edge of clk500 before its capture edge, as the logic's
  // registers set it, and is unknown from half a cycle after the capture edge to the next
  // rising edge of clk500, so a late capture shows as an error.
  initial begin
    foreach (sent[m]) sent[m] = $random(seed);
    sent[0] = 32'h8000_0001;
    sent[1] = 32'h5555_aaaa;

    // reset
    repeat (3) @(posedge clk2g);
    #(PERIOD / 4);
    checking = 1'b1;
    repeat (3) @(posedge clk2g);
    check(d === 8'h00 && clk500 === 1'b0, "outputs not cleared in reset");
    #(3 * PERIOD / 4) rst_n = 1'b1;

    // words
    for (int m = 0; m < WORDS; m++) begin
      clk500_rise($sformatf("before word %0d", m));
      words = sent[m];
      rising_edge(4 * m + 6, $sformatf("capture of word %0d", m));
      if (m < WORDS - 1) #(PERIOD / 2) words = 32'bx;
    end
    rising_edge(4 * WORDS + 8, "end of the last word");
    #(PERIOD / 2);

    if (passed < 8 * 4 * WORDS) failed++;
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

endmodule
