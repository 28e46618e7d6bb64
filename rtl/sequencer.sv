// Bring-up sequencer from reset to data.
module sequencer (
  input  logic       clk500,
  input  logic       rst_n,
  input  logic       enable,         // CTRL.enable, low returns to reset
  input  logic       term_override,  // calibration skipped, its result dropped
  input  logic       start_cal,      // CTRL.start_cal, one-cycle request
  input  logic       cal_finished,
  input  logic       cal_failed,
  output logic [2:0] state,
  output logic       driver_enable,
  output logic       cal_enable,
  output logic       term_load,      // store the calibrated code
  output logic       term_restore,   // store the reset code, only while no calibration has passed
  output logic       cal_done,
  output logic       cal_fail,
  output logic       timeout
);

  localparam int BiasWaitCycles = 256;  // 512 ns, the bias loops settle in about 200 ns at ss_cold
  localparam int DriverSettleCycles = 16;  // 32 ns for the driver tails and the pads

  // CALIBRATION TIME-OUT
  // The first two are copies of termcal's ReferenceWaitCycles and its two 7-bit searches of
  // SettleCycles a step, and the testbench checks them against termcal. The time-out is twice
  // a whole calibration, so only a hung calibration trips it.
  localparam int CalWaitCycles    = 32;
  localparam int CalSearchCycles  = 2 * 7 * 4;
  localparam int CalTimeoutCycles = 2 * (CalWaitCycles + CalSearchCycles);  // 176

  localparam int Longest    = BiasWaitCycles > CalTimeoutCycles ? BiasWaitCycles : CalTimeoutCycles;
  localparam int CountWidth = $clog2(Longest > DriverSettleCycles ? Longest : DriverSettleCycles);

  typedef enum logic [2:0] {
    Reset       = 3'd0,
    BiasWait    = 3'd1,
    Calibration = 3'd2,
    DriverOn    = 3'd3,
    Data        = 3'd4
  } state_t;

  state_t                state_q, state_d;
  logic [CountWidth-1:0] count_q, count_d;  // cycles in the present state
  logic                  driver_enable_q, driver_enable_d;
  logic                  cal_enable_q, cal_enable_d;
  logic                  cal_done_q, cal_done_d;
  logic                  cal_fail_q, cal_fail_d;
  logic                  timeout_q, timeout_d;
  logic                  calibrated_q, calibrated_d;  // a calibrated code has been loaded since reset
  logic                  cal_request_q, cal_request_d;  // start_cal held from driver-on until data

  // NEXT STATE
  // One counter serves every state's time-out because it restarts on each state change.
  always_comb begin : next_state
    state_d       = state_q;
    count_d       = count_q + 1'b1;
    cal_done_d    = cal_done_q;
    cal_fail_d    = cal_fail_q;
    timeout_d     = timeout_q;
    calibrated_d  = calibrated_q;
    cal_request_d = cal_request_q;
    term_load     = 1'b0;
    term_restore  = 1'b0;

    case (state_q)
      Reset: begin
        count_d = '0;
        if (enable) state_d = BiasWait;
      end

      // A start_cal here needs no record, since the calibration that follows serves it.
      BiasWait: begin
        if (count_q == CountWidth'(BiasWaitCycles - 1)) begin
          if (term_override) state_d = DriverOn;
          else               state_d = Calibration;
          cal_done_d = 1'b0;
          cal_fail_d = 1'b0;
          timeout_d  = 1'b0;
        end
      end

      // A failure keeps the last good code in TERM. The reset code is loaded only when no
      // calibrated code has been loaded since reset, because a failed recalibration must not
      // move a calibrated termination by 20%. Under a TERM override neither is loaded.
      Calibration: begin
        if (cal_finished) begin
          state_d      = DriverOn;
          cal_done_d   = !cal_failed;
          cal_fail_d   = cal_failed;
          term_load    = !cal_failed && !term_override;
          term_restore = cal_failed && !calibrated_q && !term_override;
          calibrated_d = calibrated_q || term_load;
        end else if (count_q == CountWidth'(CalTimeoutCycles - 1)) begin
          state_d      = DriverOn;
          cal_fail_d   = 1'b1;
          timeout_d    = 1'b1;
          term_restore = !calibrated_q && !term_override;
        end
      end

      DriverOn: begin
        if (start_cal) cal_request_d = 1'b1;
        if (count_q == CountWidth'(DriverSettleCycles - 1)) state_d = Data;
      end

      // A request under a TERM override is dropped, as the override skips calibration.
      Data: begin
        count_d       = '0;
        cal_request_d = 1'b0;
        if ((start_cal || cal_request_q) && !term_override) state_d = Calibration;
      end

      default: state_d = Reset;
    endcase

    if (!enable) state_d = Reset;
    if (state_d != state_q) count_d = '0;
    if (state_d != DriverOn && state_d != Data) cal_request_d = 1'b0;

    // NEW CALIBRATION
    // STATUS is cleared on every entry, so a time-out after a good calibration never reads as done.
    if (state_d == Calibration && state_q != Calibration) begin
      cal_done_d = 1'b0;
      cal_fail_d = 1'b0;
      timeout_d  = 1'b0;
    end

    driver_enable_d = state_d == DriverOn || state_d == Data;
    cal_enable_d    = state_d == Calibration;
  end

  // STATE
  // The enables are flops of their own so that the analog blocks see no decode glitch.
  always_ff @(posedge clk500) begin
    if (!rst_n) begin
      state_q         <= Reset;
      count_q         <= '0;
      driver_enable_q <= 1'b0;
      cal_enable_q    <= 1'b0;
      cal_done_q      <= 1'b0;
      cal_fail_q      <= 1'b0;
      timeout_q       <= 1'b0;
      calibrated_q    <= 1'b0;
      cal_request_q   <= 1'b0;
    end else begin
      state_q         <= state_d;
      count_q         <= count_d;
      driver_enable_q <= driver_enable_d;
      cal_enable_q    <= cal_enable_d;
      cal_done_q      <= cal_done_d;
      cal_fail_q      <= cal_fail_d;
      timeout_q       <= timeout_d;
      calibrated_q    <= calibrated_d;
      cal_request_q   <= cal_request_d;
    end
  end

  // OUTPUTS
  assign state         = state_q;
  assign driver_enable = driver_enable_q;
  assign cal_enable    = cal_enable_q;
  assign cal_done      = cal_done_q;
  assign cal_fail      = cal_fail_q;
  assign timeout       = timeout_q;

  // ASSERTIONS
`ifndef SYNTHESIS
  always @(posedge clk500) begin
    if (rst_n) assert (!(driver_enable_q && cal_enable_q)) else $error("driver and calibration on together");
    if (rst_n) assert (!(cal_done_q && cal_fail_q)) else $error("cal_done and cal_fail together");
    if (rst_n) assert (state_q <= Data) else $error("sequencer in an undefined state %0d", state_q);
    if (rst_n) assert (!(timeout_q && !cal_fail_q)) else $error("timeout without cal_fail");
    if (rst_n) assert (!(cal_request_q && state_q != DriverOn && state_q != Data))
      else $error("start_cal held in state %0d", state_q);
  end
`endif

endmodule
