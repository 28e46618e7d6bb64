// Termination calibration by two successive-approximation searches against the replica.
module termcal (
  input  logic       clk500,
  input  logic       rst_n,
  input  logic       enable,    // sequencer in calibration
  input  logic       comp_out,
  output logic [6:0] code,      // trial code for the replica and terminations
  output logic       swap,
  output logic       finished,  // held until enable falls
  output logic       fail,
  output logic [6:0] result     // mean of the two searches, corrected and rounded
);

  // Each trial code is held for SettleCycles before comp_out is sampled, which gives the
  // replica node a few nanoseconds and the comparator at least one decision on the settled node.
  localparam int         SettleCycles = 4;    // 8 ns a step
  localparam int         SettleWidth  = $clog2(SettleCycles);
  localparam logic [6:0] FirstTrial   = 7'b100_0000;
  localparam logic [7:0] SpreadMax    = 8'd80;  // five sigma of offset at ss is about 68 codes

  // The reference divider rests at vdd while it is off and is switched on with enable, so every
  // entry waits for it before the first decision, a recalibration from data included.
  localparam int ReferenceWaitCycles = 32;  // 64 ns, held by the cal_wait row
  localparam int WaitWidth           = $clog2(ReferenceWaitCycles);

  typedef enum logic [1:0] {
    Idle      = 2'd0,
    Reference = 2'd1,
    Search    = 2'd2,
    Done      = 2'd3
  } phase_t;

  phase_t                 phase_q, phase_d;
  logic                   swap_q, swap_d;
  logic [6:0]             bit_q, bit_d;      // one-hot trial bit
  logic [6:0]             code_q, code_d;
  logic [6:0]             first_q, first_d;  // end of the search with swap low
  logic [SettleWidth-1:0] settle_q, settle_d;
  logic [WaitWidth-1:0]   wait_q, wait_d;
  logic                   fail_q, fail_d;
  logic [6:0]             result_q, result_d;

  logic                   keep;
  logic [6:0]             decided;
  logic [8:0]             sum;
  logic [7:0]             spread;
  logic                   at_rail;

  // DECISION
  // With swap high the comparator sees the node on its negative input, so the sense of
  // comp_out inverts. A kept bit means the replica resistance is still too low.
  assign keep    = comp_out ^ swap_q;
  assign decided = keep ? code_q : code_q & ~bit_q;

  // VERDICT
  // Each search ends on the last code below its crossing, half a code low on average, so the
  // mean is taken half a code up before it is rounded.
  assign sum     = {2'b0, first_q} + {2'b0, decided} + 9'd2;
  assign spread  = first_q > decided ? {1'b0, first_q - decided} : {1'b0, decided - first_q};
  assign at_rail = first_q == '0 || first_q == '1 || decided == '0 || decided == '1;

  // NEXT STATE
  // The first trial is held while idle and through the reference wait, so the replica has
  // settled on it by the first decision.
  always_comb begin : next_state
    phase_d  = phase_q;
    swap_d   = swap_q;
    bit_d    = bit_q;
    code_d   = code_q;
    first_d  = first_q;
    settle_d = settle_q;
    wait_d   = wait_q;
    fail_d   = fail_q;
    result_d = result_q;

    case (phase_q)
      Idle: begin
        swap_d   = 1'b0;
        bit_d    = FirstTrial;
        code_d   = FirstTrial;
        settle_d = '0;
        wait_d   = '0;
        if (enable) phase_d = Reference;
      end

      Reference: begin
        wait_d = wait_q + 1'b1;
        if (wait_q == WaitWidth'(ReferenceWaitCycles - 1)) phase_d = Search;
      end

      Search: begin
        if (settle_q != SettleWidth'(SettleCycles - 1)) begin
          settle_d = settle_q + 1'b1;
        end else begin
          settle_d = '0;
          if (bit_q != 7'd1) begin
            bit_d  = bit_q >> 1;
            code_d = decided | (bit_q >> 1);
          end else if (!swap_q) begin
            first_d = decided;
            swap_d  = 1'b1;
            bit_d   = FirstTrial;
            code_d  = FirstTrial;
          end else begin
            code_d   = decided;
            result_d = 7'(sum >> 1);
            fail_d   = at_rail || spread > SpreadMax;
            phase_d  = Done;
          end
        end
      end

      default: ;
    endcase

    if (!enable) phase_d = Idle;
  end

  // STATE
  always_ff @(posedge clk500) begin
    if (!rst_n) begin
      phase_q  <= Idle;
      swap_q   <= 1'b0;
      bit_q    <= FirstTrial;
      code_q   <= FirstTrial;
      first_q  <= '0;
      settle_q <= '0;
      wait_q   <= '0;
      fail_q   <= 1'b0;
      result_q <= '0;
    end else begin
      phase_q  <= phase_d;
      swap_q   <= swap_d;
      bit_q    <= bit_d;
      code_q   <= code_d;
      first_q  <= first_d;
      settle_q <= settle_d;
      wait_q   <= wait_d;
      fail_q   <= fail_d;
      result_q <= result_d;
    end
  end

  // OUTPUTS
  assign code     = code_q;
  assign swap     = swap_q;
  assign finished = phase_q == Done;
  assign fail     = fail_q;
  assign result   = result_q;

  // ASSERTIONS
`ifndef SYNTHESIS
  always @(posedge clk500) begin
    if (rst_n) assert ($onehot(bit_q)) else $error("trial bit not one-hot: %b", bit_q);
    if (rst_n && phase_q == Reference) assert (code_q == FirstTrial && !swap_q)
      else $error("trial code %0d or swap %b moved during the reference wait", code_q, swap_q);
  end
`endif

endmodule
