// Register block behind the synchronous host port.
module registers (
  input  logic       clk500,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  input  logic [2:0] state,          // sequencer state for STATUS
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic       timeout,
  input  logic       term_load,      // store the calibrated code
  input  logic       term_restore,   // store the reset code after a failed calibration
  input  logic [6:0] cal_code,
  output logic       enable,
  output logic       prbs_select,
  output logic       start_cal,      // one-cycle request
  output logic [4:0] deemph,         // post-cursor units, 0 to 20
  output logic [6:0] term_code,
  output logic       term_override
);

  localparam logic [3:0] AddrCtrl   = 4'd0;
  localparam logic [3:0] AddrDeemph = 4'd1;
  localparam logic [3:0] AddrTerm   = 4'd2;
  localparam logic [3:0] AddrStatus = 4'd3;

  localparam logic [7:0] DeemphMax     = 8'd20;  // steered units of the driver
  localparam logic [6:0] TermResetCode = 7'd71;  // typical code, 31 from ss (40) and 28 from ff (99)

  logic       enable_q, enable_d;
  logic       prbs_select_q, prbs_select_d;
  logic       start_cal_q, start_cal_d;
  logic [4:0] deemph_q, deemph_d;
  logic [6:0] term_code_q, term_code_d;
  logic       term_override_q, term_override_d;

  // WRITES
  // A calibration load takes priority over a host write of a plain TERM code in the same cycle,
  // but never over an override, which the sequencer only sees a cycle later.
  always_comb begin : next_registers
    enable_d        = enable_q;
    prbs_select_d   = prbs_select_q;
    start_cal_d     = 1'b0;
    deemph_d        = deemph_q;
    term_code_d     = term_code_q;
    term_override_d = term_override_q;

    if (we) begin
      case (addr)
        AddrCtrl:   {start_cal_d, prbs_select_d, enable_d} = 3'(wdata);
        AddrDeemph: deemph_d = wdata > DeemphMax ? 5'(DeemphMax) : 5'(wdata);
        AddrTerm:   {term_override_d, term_code_d} = wdata;
        default: ;
      endcase
    end

    if (!term_override_d) begin
      if (term_load)    term_code_d = cal_code;
      if (term_restore) term_code_d = TermResetCode;
    end
  end

  always_ff @(posedge clk500) begin
    if (!rst_n) begin
      enable_q        <= 1'b0;
      prbs_select_q   <= 1'b0;
      start_cal_q     <= 1'b0;
      deemph_q        <= 5'd0;
      term_code_q     <= TermResetCode;
      term_override_q <= 1'b0;
    end else begin
      enable_q        <= enable_d;
      prbs_select_q   <= prbs_select_d;
      start_cal_q     <= start_cal_d;
      deemph_q        <= deemph_d;
      term_code_q     <= term_code_d;
      term_override_q <= term_override_d;
    end
  end

  // READS
  always_comb begin : read_mux
    case (addr)
      AddrCtrl:   rdata = {5'd0, start_cal_q, prbs_select_q, enable_q};
      AddrDeemph: rdata = {3'd0, deemph_q};
      AddrTerm:   rdata = {term_override_q, term_code_q};
      AddrStatus: rdata = {2'd0, timeout, cal_fail, cal_done, state};
      default:    rdata = 8'd0;
    endcase
  end

  // OUTPUTS
  assign enable        = enable_q;
  assign prbs_select   = prbs_select_q;
  assign start_cal     = start_cal_q;
  assign deemph        = deemph_q;
  assign term_code     = term_code_q;
  assign term_override = term_override_q;

  // ASSERTIONS
`ifndef SYNTHESIS
  always @(posedge clk500) begin
    if (rst_n) assert (deemph_q <= 5'(DeemphMax)) else $error("DEEMPH above %0d", DeemphMax);
    if (rst_n) assert (!(term_load && term_restore)) else $error("calibrated and reset code loaded together");
    if (rst_n) assert (!(term_override_q && (term_load || term_restore)))
      else $error("calibration code offered under a TERM override");
  end
`endif

endmodule
