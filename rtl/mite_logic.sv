// Logic of the transmitter slice on clk500: registers, bring-up sequencer, termination calibration and PRBS7.
module mite_logic (
  input  logic        clk500,
  input  logic        rst_n,          // asynchronous, active low
  input  logic [3:0]  addr,           // register port
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,          // combinational read of the addressed register
  input  logic [31:0] words_in,       // parallel data from the host
  output logic [31:0] words_out,      // to the serializer
  output logic        driver_enable,  // driver tails on
  output logic [19:0] deemph_code,    // thermometer, bit j high when n > j
  output logic [6:0]  term_code,      // both terminations and the replica
  output logic        cal_enable,     // replica, divider and comparator on
  output logic        comp_swap,      // comparator inputs swapped
  input  logic        comp_out        // comparator decision
);

  logic [1:0]  reset_sync_q;  // rst_n released on clk500
  logic        reset_n;
  logic        sequencer_driver_enable;
  logic        sequencer_cal_enable;
  logic        enable;
  logic        prbs_select;
  logic        start_cal;
  logic [4:0]  deemph;
  logic [6:0]  term_register;
  logic        term_override;
  logic [2:0]  state;
  logic        cal_done;
  logic        cal_fail;
  logic        timeout;
  logic        term_load;
  logic        term_restore;
  logic        cal_finished;
  logic        cal_failed;
  logic [6:0]  cal_code;
  logic [6:0]  trial_code;
  logic        trial_swap;
  logic [31:0] prbs_word;
  logic [31:0] words_q, words_d;

  // RESET SYNCHRONISER
  // Asserted at once, released two clk500 edges after rst_n rises. clk500 stops while rst_n is
  // low, so the blocks behind it take their synchronous reset on those two edges.
  always_ff @(posedge clk500 or negedge rst_n) begin
    if (!rst_n) reset_sync_q <= 2'b00;
    else        reset_sync_q <= {reset_sync_q[0], 1'b1};
  end

  assign reset_n = reset_sync_q[1];

  // BLOCKS
  registers u_registers (
    .clk500,
    .rst_n (reset_n),
    .addr,
    .wdata,
    .we,
    .rdata,
    .state,
    .cal_done,
    .cal_fail,
    .timeout,
    .term_load,
    .term_restore,
    .cal_code,
    .enable,
    .prbs_select,
    .start_cal,
    .deemph,
    .term_code     (term_register),
    .term_override
  );

  sequencer u_sequencer (
    .clk500,
    .rst_n (reset_n),
    .enable,
    .term_override,
    .start_cal,
    .cal_finished,
    .cal_failed,
    .state,
    .driver_enable (sequencer_driver_enable),
    .cal_enable    (sequencer_cal_enable),
    .term_load,
    .term_restore,
    .cal_done,
    .cal_fail,
    .timeout
  );

  termcal u_termcal (
    .clk500,
    .rst_n    (reset_n),
    .enable   (cal_enable),
    .comp_out,
    .code     (trial_code),
    .swap     (trial_swap),
    .finished (cal_finished),
    .fail     (cal_failed),
    .result   (cal_code)
  );

  prbs7 u_prbs7 (
    .clk500,
    .rst_n  (reset_n),
    .enable (prbs_select),
    .word   (prbs_word)
  );

  // WORDS TO THE SERIALIZER
  // The serializer captures on the falling edge of clk500, half a cycle after these flops.
  assign words_d = prbs_select ? prbs_word : words_in;

  always_ff @(posedge clk500) begin
    if (!reset_n) words_q <= '0;
    else          words_q <= words_d;
  end

  assign words_out = words_q;

  // ANALOG CONTROLS
  // The enables are cleared by the reset itself, because clk500 is stopped while rst_n is low.
  // The sequencer's flops are cleared by the time the synchroniser lets go, so the gate cannot
  // pulse at release.
  assign driver_enable = sequencer_driver_enable & reset_n;
  assign cal_enable    = sequencer_cal_enable & reset_n;

  always_comb begin : thermometer
    for (int j = 0; j < 20; j++) deemph_code[j] = deemph > 5'(j);
  end

  assign term_code = cal_enable ? trial_code : term_register;
  assign comp_swap = cal_enable & trial_swap;

endmodule
