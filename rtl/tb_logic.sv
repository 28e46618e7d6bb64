// Self-checking bench of the logic around a behavioural replica and comparator.
module tb_logic;

  // Delays are in bench steps, four to a clk500 half cycle, because the RTL carries no time unit.
  localparam int HalfCycle = 4;
  localparam int Cycle     = 2 * HalfCycle;

  localparam logic [3:0] AddrCtrl   = 4'd0;
  localparam logic [3:0] AddrDeemph = 4'd1;
  localparam logic [3:0] AddrTerm   = 4'd2;
  localparam logic [3:0] AddrStatus = 4'd3;

  localparam int StateReset       = 0;
  localparam int StateBiasWait    = 1;
  localparam int StateCalibration = 2;
  localparam int StateDriverOn    = 3;
  localparam int StateData        = 4;

  localparam int  ResetCode    = 71;
  localparam int  BringUpLimit = 2000;   // cycles from enable to data
  localparam int  FinishLimit  = 176;    // cycles from calibration to termcal's finished, the time-out
  localparam int  ResetRelease = 8;      // register writes tried after rst_n rises
  localparam real VddMv        = 700.0;
  localparam real ReferenceMv  = 525.0;  // 3/4 vdd from the divider
  localparam int  NodeSettle   = 12;     // bench steps, 3 ns from a code or swap change

  // Divider settling at ss_hot, from the divider transient of the calibration bench
  // (scripts/mite_bench calibration --corner ss_hot) on the circuits of 86ddbb0, schematic transistors
  localparam real SlowTauNs         = 3.324;
  localparam real SlowFirstExcessMv = 88.893;  // above the settled reference at the first decision

  logic        clk500 = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  addr = AddrStatus;
  logic [7:0]  wdata = 8'h00;
  logic        we = 1'b0;
  logic [7:0]  rdata;
  logic [31:0] words_in = 32'h0;
  logic [31:0] words_out;
  logic        driver_enable;
  logic [19:0] deemph_code;
  logic [6:0]  term_code;
  logic        cal_enable;
  logic        comp_swap;
  logic        comp_out = 1'bx;

  mite_logic dut (.*);

  always #HalfCycle clk500 = ~clk500;

  // CHECK COUNTS
  int    failures = 0;
  int    cases = 0;
  int    checks = 0;
  int    case_failures = 0;
  string case_name = "";
  bit    in_case = 1'b0;

  // A check that fails between cases counts as a failed case of its own.
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      if (in_case) case_failures++;
      else failures++;
      if (in_case) $display("FAIL [%s] at cycle %0d: %s", case_name, $time / Cycle, what);
      else         $display("FAIL between cases at cycle %0d: %s", $time / Cycle, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    in_case = 1'b1;
  endtask

  task automatic end_case();
    cases++;
    in_case = 1'b0;
    if (case_failures != 0) failures++;
    $display("case %-68s %s", case_name, case_failures == 0 ? "pass" : "FAIL");
  endtask

  // REPLICA AND COMPARATOR
  // The replica node falls linearly with the code and equals the reference at ideal_code.
  // The comparator decides on each rising edge and its output is unknown while it is off
  // or while its inputs are still settling, so any early or stray use shows as an X.
  // With reference_tau_ns set, the reference stands reference_first_mv above its settled
  // level at the first decision after cal_enable rises and falls from there, as the divider
  // does on the die.
  typedef enum int {Linear, StuckLow, StuckHigh, ReferenceOpen, ReferenceShort} fault_t;

  fault_t fault = Linear;
  real    slope_mv = 1.0;     // node change per code
  real    ideal_code = 71.0;
  real    offset_mv = 0.0;    // latch offset, added after the swap
  real    reference_tau_ns = 0.0;
  real    reference_first_mv = 0.0;
  time    input_change = 0;
  time    enable_rise = 0;

  function automatic real node_mv(input int code);
    case (fault)
      ReferenceOpen:  return VddMv;
      ReferenceShort: return 0.0;
      default:        return ReferenceMv + slope_mv * (ideal_code - real'(code));
    endcase
  endfunction

  always @(term_code or comp_swap or cal_enable) input_change = $time;
  always @(posedge cal_enable) enable_rise = $time;

  // Bench steps are a quarter of a nanosecond, and the first decision comes one cycle after enable.
  function automatic real reference_mv();
    real elapsed_ns;
    if (reference_tau_ns <= 0.0) return ReferenceMv;
    elapsed_ns = real'($time - enable_rise - Cycle) / 4.0;
    return ReferenceMv + reference_first_mv * $exp(-elapsed_ns / reference_tau_ns);
  endfunction

  always @(posedge clk500) begin
    real inp, inn;
    logic decision;
    if (comp_swap) begin
      inp = reference_mv();
      inn = node_mv(int'(term_code));
    end else begin
      inp = node_mv(int'(term_code));
      inn = reference_mv();
    end
    if (!cal_enable || $isunknown(term_code) || $isunknown(comp_swap) || $time - input_change < NodeSettle) decision = 1'bx;
    else if (fault == StuckLow)  decision = 1'b0;
    else if (fault == StuckHigh) decision = 1'b1;
    else                         decision = inp - inn + offset_mv > 0.0;
    comp_out <= #1 decision;
  end

  // SEQUENCER MONITOR
  // Every cycle after reset: outputs known, enables consistent with the state, and the
  // time spent in each state recorded.
  int bias_wait_cycles = dut.u_sequencer.BiasWaitCycles;
  int cal_timeout_cycles = dut.u_sequencer.CalTimeoutCycles;
  int cal_wait_cycles = dut.u_sequencer.CalWaitCycles;
  int cal_search_cycles = dut.u_sequencer.CalSearchCycles;
  int reference_wait_cycles = dut.u_termcal.ReferenceWaitCycles;
  int settle_cycles = dut.u_termcal.SettleCycles;
  int driver_settle_cycles = dut.u_sequencer.DriverSettleCycles;

  // Each port is tested alone because Icarus can report an unknown bit in a concatenation
  // of known signals.
  function automatic bit unknown_output();
    return $isunknown(rdata) || $isunknown(words_out) || $isunknown(driver_enable) ||
           $isunknown(deemph_code) || $isunknown(term_code) || $isunknown(cal_enable) ||
           $isunknown(comp_swap);
  endfunction

  // STATUS as the register reads it, checked against the port whenever the port selects it
  function automatic logic [7:0] status_value();
    return {2'd0, dut.timeout, dut.cal_fail, dut.cal_done, dut.state};
  endfunction

  bit monitor = 1'b0;

  // The port is compared just before each rising edge, where no bench write is under way.
  always @(posedge clk500) if (monitor && addr == AddrStatus && !we)
    check(rdata === status_value(), $sformatf("STATUS reads %b, expected %b", rdata, status_value()));

  int present_state = StateReset;
  int state_cycles = 0;
  int last_bias_wait = -1;
  int last_calibration = -1;
  int last_driver_on = -1;
  int calibration_visits = 0;
  int data_with_driver = 0;
  int first_search = -1;
  int second_search = -1;

  // WAITS MEASURED FROM THE OUTPUTS
  // Each wait is counted in clk500 cycles between changes of the enables, the trial code and
  // swap, and STATUS, and checked against the count that the logic's parameters give.
  // termcal acts on the decision that the comparator took one edge before the trial code moves,
  // so the reference wait ends one cycle before that move.
  typedef enum int {BiasWait, ReferenceWait, DriverSettle, CalTimeout} wait_t;
  localparam int Waits = 4;

  string wait_name[Waits] = '{"bias wait", "reference wait", "driver settle", "calibration time-out"};
  string wait_figure[Waits] = '{"bias_wait_cycles", "reference_wait_cycles", "driver_settle_cycles",
                                "cal_timeout_cycles"};
  int    wait_expected[Waits];
  int    wait_count[Waits] = '{0, 0, 0, 0};  // waits measured
  int    wait_smallest[Waits];
  int    wait_largest[Waits];
  int    wait_last[Waits] = '{-1, -1, -1, -1};
  int    longest_calibration = 0;  // cycles of cal_enable in a calibration that finished

  int         monitor_cycle = 0;
  int         bias_start = -1;
  int         cal_start = -1;
  int         driver_start = -1;
  bit         decided = 1'b0;
  logic [7:0] entry_trial;
  logic       previous_cal_enable = 1'b0;
  logic       previous_driver_enable = 1'b0;
  int         previous_state = StateReset;

  task automatic record(input wait_t which, input int cycles);
    check(cycles == wait_expected[which],
          $sformatf("%s measured %0d cycles, expected %0d", wait_name[which], cycles, wait_expected[which]));
    if (wait_count[which] == 0 || cycles < wait_smallest[which]) wait_smallest[which] = cycles;
    if (wait_count[which] == 0 || cycles > wait_largest[which]) wait_largest[which] = cycles;
    wait_last[which] = cycles;
    wait_count[which]++;
  endtask

  task automatic measure_waits(input int state);
    logic [7:0] trial;
    trial = {comp_swap, term_code};

    if (state == StateBiasWait && previous_state != StateBiasWait) bias_start = monitor_cycle;
    if (previous_state == StateBiasWait && state != StateBiasWait) begin
      if (cal_enable === 1'b1 || driver_enable === 1'b1) record(BiasWait, monitor_cycle - bias_start);
      bias_start = -1;
    end

    if (cal_enable === 1'b1 && previous_cal_enable !== 1'b1) begin
      cal_start   = monitor_cycle;
      entry_trial = trial;
      decided     = 1'b0;
    end else if (cal_enable === 1'b1 && !decided && trial !== entry_trial) begin
      record(ReferenceWait, monitor_cycle - cal_start - 1);
      decided = 1'b1;
    end
    if (cal_enable !== 1'b1 && previous_cal_enable === 1'b1 && state == StateDriverOn) begin
      if (dut.timeout === 1'b1) record(CalTimeout, monitor_cycle - cal_start);
      else if (monitor_cycle - cal_start > longest_calibration) longest_calibration = monitor_cycle - cal_start;
    end

    if (driver_enable === 1'b1 && previous_driver_enable !== 1'b1) driver_start = monitor_cycle;
    if (driver_enable !== 1'b1) driver_start = -1;
    if (state == StateData && previous_state != StateData && driver_start >= 0) begin
      record(DriverSettle, monitor_cycle - driver_start);
      driver_start = -1;
    end

    previous_cal_enable    = cal_enable;
    previous_driver_enable = driver_enable;
    previous_state         = state;
    monitor_cycle++;
  endtask

  always @(negedge clk500) if (monitor) begin
    int state;
    state = int'(dut.state);
    check(!unknown_output(),
          $sformatf("unknown output: rdata=%b driver_enable=%b term_code=%b cal_enable=%b comp_swap=%b",
                    rdata, driver_enable, term_code, cal_enable, comp_swap));
    check(cal_enable === (state == StateCalibration), $sformatf("cal_enable=%b in state %0d", cal_enable, state));
    check(driver_enable === (state == StateDriverOn || state == StateData),
          $sformatf("driver_enable=%b in state %0d", driver_enable, state));
    check(!comp_swap || cal_enable, "comp_swap high outside calibration");
    if (state == StateData && driver_enable === 1'b1) data_with_driver++;
    if (dut.u_termcal.finished) begin
      first_search = int'(dut.u_termcal.first_q);
      second_search = int'(dut.u_termcal.code_q);
    end
    measure_waits(state);

    if (state != present_state) begin
      case (present_state)
        StateBiasWait:    last_bias_wait = state_cycles;
        StateCalibration: last_calibration = state_cycles;
        StateDriverOn:    last_driver_on = state_cycles;
        default: ;
      endcase
      if (state == StateCalibration) calibration_visits++;
      present_state = state;
      state_cycles = 1;
    end else begin
      state_cycles++;
    end
  end

  // Host writes in the cycle that a calibration offers its code, TERM overrides apart
  int term_loads_with_override = 0;
  int term_loads_with_write = 0;

  always @(posedge clk500) begin
    if (we && addr == AddrTerm && wdata[7] && (dut.term_load || dut.term_restore)) term_loads_with_override++;
    else if (we && (dut.term_load || dut.term_restore)) term_loads_with_write++;
  end

  // HOST PORT
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk500);
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(negedge clk500);
    we    = 1'b0;
    addr  = AddrStatus;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge clk500);
    addr = address;
    #1;
    value = rdata;
    addr = AddrStatus;
  endtask

  // The logic may hold its reset a few cycles past rst_n, so a DEEMPH write is repeated until
  // it reads back before any case writes the registers.
  task automatic apply_reset();
    logic [7:0] value;
    int         tries;
    monitor = 1'b0;
    @(negedge clk500);
    rst_n = 1'b0;
    repeat (2) @(negedge clk500);
    rst_n = 1'b1;

    // The reset synchroniser holds the logic through the next two rising edges.
    repeat (2) @(negedge clk500);
    present_state = StateReset;
    state_cycles = 0;
    last_bias_wait = -1;
    last_calibration = -1;
    last_driver_on = -1;
    calibration_visits = 0;
    data_with_driver = 0;
    first_search = -1;
    second_search = -1;
    bias_start = -1;
    cal_start = -1;
    driver_start = -1;
    decided = 1'b0;
    previous_cal_enable = 1'b0;
    previous_driver_enable = 1'b0;
    previous_state = StateReset;
    monitor = 1'b1;

    tries = 0;
    do begin
      write_register(AddrDeemph, 8'd1);
      read_register(AddrDeemph, value);
      tries++;
    end while (value != 8'd1 && tries < ResetRelease);
    check(value == 8'd1, $sformatf("registers still in reset %0d cycles after rst_n rose", 3 * tries));
    write_register(AddrDeemph, 8'd0);
  endtask

  int waited_cycles = 0;

  task automatic wait_for_data(input int limit);
    waited_cycles = 0;
    while (int'(dut.state) != StateData && waited_cycles < limit) begin
      @(negedge clk500);
      waited_cycles++;
    end
    check(int'(dut.state) == StateData, $sformatf("no data state within %0d cycles", limit));
    repeat (4) @(negedge clk500);
  endtask

  task automatic wait_for_state(input int state, input int limit);
    int waited = 0;
    while (int'(dut.state) != state && waited < limit) begin
      @(negedge clk500);
      waited++;
    end
    check(int'(dut.state) == state, $sformatf("no state %0d within %0d cycles", state, limit));
  endtask

  // A wait on an edge gives up after its limit, because with clk500 free-running a missing
  // edge would keep vvp waiting for ever.
  task automatic wait_for_finished(input int limit);
    bit risen = 1'b0;
    fork
      begin
        @(posedge dut.u_termcal.finished);
        risen = 1'b1;
      end
      repeat (limit) @(negedge clk500);
    join_any
    disable fork;
    if (!risen) check(1'b0, $sformatf("no rise of termcal's finished within %0d cycles", limit));
  endtask

  task automatic start_calibration();
    int waited = 0;
    write_register(AddrCtrl, 8'h05);
    while (int'(dut.state) != StateCalibration && waited < 4) begin
      @(negedge clk500);
      waited++;
    end
    check(int'(dut.state) == StateCalibration, "start_cal did not reach calibration");
  endtask

  task automatic set_comparator(input fault_t kind, input real slope, input real ideal, input real offset);
    fault            = kind;
    slope_mv         = slope;
    ideal_code       = ideal;
    offset_mv        = offset;
    reference_tau_ns = 0.0;
  endtask

  task automatic set_reference(input real tau_ns, input real first_mv);
    reference_tau_ns   = tau_ns;
    reference_first_mv = first_mv;
  endtask

  // END OF A BRING-UP
  // Status, the TERM register and the pins must agree, with the sequencer in data.
  task automatic check_data(input bit done, input bit fail, input bit timed_out);
    logic [7:0] status, term;
    read_register(AddrStatus, status);
    read_register(AddrTerm, term);
    check(status[2:0] == 3'(StateData), $sformatf("STATUS.state = %0d, expected data", status[2:0]));
    check(status[3] === done, $sformatf("cal_done = %b, expected %b", status[3], done));
    check(status[4] === fail, $sformatf("cal_fail = %b, expected %b", status[4], fail));
    check(status[5] === timed_out, $sformatf("timeout = %b, expected %b", status[5], timed_out));
    check(term_code === term[6:0], $sformatf("term_code pin %0d against TERM.code %0d", term_code, term[6:0]));
    check(driver_enable === 1'b1, "driver_enable low in data");
    check(data_with_driver > 0, "data never seen with driver_enable high");
    check(bias_wait_cycles == last_bias_wait,
          $sformatf("bias wait lasted %0d cycles, expected %0d", last_bias_wait, bias_wait_cycles));
    check(driver_settle_cycles == last_driver_on,
          $sformatf("driver on lasted %0d cycles, expected %0d", last_driver_on, driver_settle_cycles));
  endtask

  // A failure with no good calibration since reset loads the reset code.
  task automatic check_reset_code();
    check(term_code == 7'(ResetCode), $sformatf("term_code %0d after a failure, expected %0d", term_code, ResetCode));
  endtask

  task automatic calibration_case(input string name, input fault_t kind, input real slope, input real ideal,
                                  input real offset, input bit good);
    real error;
    int  bring_up;
    begin_case(name);
    set_comparator(kind, slope, ideal, offset);
    apply_reset();
    write_register(AddrTerm, 8'd20);
    write_register(AddrCtrl, 8'h01);
    wait_for_data(BringUpLimit);
    bring_up = waited_cycles;
    check_data(good, !good, 1'b0);
    if (!good) check_reset_code();
    check(calibration_visits == 1, $sformatf("%0d visits to calibration", calibration_visits));
    error = real'(term_code) - ideal;
    if (good) check(error <= 1.0 && error >= -1.0,
                    $sformatf("code %0d, ideal %0.2f", term_code, ideal));
    $display("  first_search_code = %0d, second_search_code = %0d, term_code = %0d, calibration_cycles = %0d, bring_up_cycles = %0d",
             first_search, second_search, term_code, last_calibration, bring_up);
    end_case();
  endtask

  // KNOWN ANSWERS
  // On the linear node with slope 1 mV a code, the search with swap low ends on the last code
  // below ideal + offset and the swapped search on the last code below ideal - offset, so both
  // searches and the code are known exactly.
  task automatic known_answer_case(input string name, input real ideal, input real offset, input int first,
                                   input int second, input int code, input bit good);
    begin_case(name);
    set_comparator(Linear, 1.0, ideal, offset);
    apply_reset();
    write_register(AddrTerm, 8'd20);
    write_register(AddrCtrl, 8'h01);
    wait_for_data(BringUpLimit);
    check_data(good, !good, 1'b0);
    check(first_search == first && second_search == second,
          $sformatf("searches ended on %0d and %0d, expected %0d and %0d", first_search, second_search, first, second));
    check(int'(term_code) == code, $sformatf("term_code %0d, expected %0d", term_code, code));
    end_case();
  endtask

  // PRBS7 REFERENCE
  // The sequence as the lane's bench script computes it, one new bit a step.
  function automatic logic [31:0] prbs_word(input int index);
    logic [6:0]  state;
    logic        fresh;
    logic [31:0] word;
    state = 7'h7f;
    word  = '0;
    for (int k = 0; k < 32 * (index + 1); k++) begin
      fresh = state[6] ^ state[5];
      state = {state[5:0], fresh};
      if (k >= 32 * index) word[k - 32 * index] = fresh;
    end
    return word;
  endfunction

  // CASES
  initial begin
    logic [7:0]  value;
    int          expected;
    int          seed;
    logic [31:0] sent;

    seed = 11;
    wait_expected[BiasWait]      = bias_wait_cycles;
    wait_expected[ReferenceWait] = reference_wait_cycles + settle_cycles;
    wait_expected[DriverSettle]  = driver_settle_cycles;
    wait_expected[CalTimeout]    = cal_timeout_cycles;

    // BENCH CONSTANTS
    // Words 0 and 11 of the reference are those of the lane's bench script.
    begin_case("bench constants");
    check(bias_wait_cycles > 0 && cal_timeout_cycles > 0 && driver_settle_cycles > 0, "sequencer counts not read");
    check(cal_wait_cycles == reference_wait_cycles,
          $sformatf("sequencer takes a reference wait of %0d cycles, termcal waits %0d", cal_wait_cycles, reference_wait_cycles));
    check(cal_search_cycles == 2 * 7 * settle_cycles,
          $sformatf("sequencer takes %0d search cycles, termcal needs %0d", cal_search_cycles, 2 * 7 * settle_cycles));
    check(prbs_word(0) == 32'h4f14_3040 && prbs_word(11) == 32'h1fd5_33ba, "bench PRBS7 reference disagrees with the lane's");
    end_case();

    // CALIBRATION
    calibration_case("good calibration, tt slope", Linear, 1.0, 71.3, 0.0, 1'b1);
    calibration_case("ff slope, offset +15 mV", Linear, 1.2, 99.4, 15.0, 1'b1);
    calibration_case("ff slope, offset -15 mV", Linear, 1.2, 99.4, -15.0, 1'b1);
    calibration_case("ss slope, offset +20 mV", Linear, 0.7, 40.2, 20.0, 1'b1);
    calibration_case("ss slope, offset -20 mV", Linear, 0.7, 40.2, -20.0, 1'b1);
    calibration_case("comparator stuck low", StuckLow, 1.0, 71.3, 0.0, 1'b0);
    calibration_case("comparator stuck high", StuckHigh, 1.0, 71.3, 0.0, 1'b0);
    calibration_case("reference open, node at vdd", ReferenceOpen, 1.0, 71.3, 0.0, 1'b0);
    calibration_case("reference shorted, node at 0", ReferenceShort, 1.0, 71.3, 0.0, 1'b0);
    calibration_case("searches 86 codes apart", Linear, 0.7, 64.0, 30.0, 1'b0);

    // KNOWN ANSWERS
    // The mean is taken half a code up, which moves the code only when the searches sum to an
    // even code. The searches may lie 80 codes apart, and a code next to a rail stands.
    known_answer_case("known answer, searches 70 and 70", 70.6, 0.0, 70, 70, 71, 1'b1);
    known_answer_case("known answer, searches 52 and 28", 40.4, 12.3, 52, 28, 41, 1'b1);
    known_answer_case("known answer, searches 53 and 28", 40.9, 12.3, 53, 28, 41, 1'b1);
    known_answer_case("known answer, searches 80 codes apart", 64.3, 40.0, 104, 24, 65, 1'b1);
    known_answer_case("known answer, searches 81 codes apart", 64.3, 40.5, 104, 23, ResetCode, 1'b0);
    known_answer_case("known answer, searches 126 and 126", 126.6, 0.0, 126, 126, 127, 1'b1);
    known_answer_case("known answer, searches 1 and 1", 1.4, 0.0, 1, 1, 2, 1'b1);

    // CALIBRATION TIME-OUT, TERMCAL HUNG BY A BENCH FORCE ON ITS FINISHED OUTPUT
    begin_case("calibration time-out");
    set_comparator(Linear, 1.0, 71.3, 0.0);
    apply_reset();
    write_register(AddrTerm, 8'd20);
    force dut.u_termcal.finished = 1'b0;
    write_register(AddrCtrl, 8'h01);
    wait_for_data(BringUpLimit);
    release dut.u_termcal.finished;
    check_data(1'b0, 1'b1, 1'b1);
    check_reset_code();
    check(wait_last[CalTimeout] == cal_timeout_cycles,
          $sformatf("time-out measured %0d cycles, expected %0d", wait_last[CalTimeout], cal_timeout_cycles));
    check(longest_calibration > 0 && wait_last[CalTimeout] > longest_calibration,
          $sformatf("time-out of %0d cycles against a calibration of %0d", wait_last[CalTimeout], longest_calibration));
    $display("  time-out %0d cycles, longest calibration %0d cycles", wait_last[CalTimeout], longest_calibration);
    end_case();

    // STATUS AT A RECALIBRATION
    begin_case("recalibration clears STATUS at its start");
    set_comparator(Linear, 1.0, 71.3, 0.0);
    apply_reset();
    write_register(AddrCtrl, 8'h01);
    wait_for_data(BringUpLimit);
    check_data(1'b1, 1'b0, 1'b0);
    force dut.u_termcal.finished = 1'b0;
    start_calibration();
    read_register(AddrStatus, value);
    check(value[5:3] == 3'b000, $sformatf("timeout, cal_fail, cal_done read %b in a recalibration, expected 000", value[5:3]));
    wait_for_data(BringUpLimit);
    release dut.u_termcal.finished;
    check_data(1'b0, 1'b1, 1'b1);
    start_calibration();
    read_register(AddrStatus, value);
    check(value[5:3] == 3'b000, $sformatf("timeout, cal_fail, cal_done read %b in a recalibration, expected 000", value[5:3]));
    wait_for_data(BringUpLimit);
    check_data(1'b1, 1'b0, 1'b0);
    check(calibration_visits == 3, $sformatf("%0d visits to calibration, expected 3", calibration_visits));
    end_case();

    // TERM OVERRIDE DURING A CALIBRATION
    // The calibration runs to its end and STATUS gives its verdict, but TERM keeps the override.
    begin_case("TERM override written during a calibration stands");
    set_comparator(Linear, 1.0, 71.3, 0.0);
    apply_reset();
    write_register(AddrCtrl, 8'h01);
    wait_for_state(StateCalibration, BringUpLimit);
    repeat (40) @(negedge clk500);
    write_register(AddrTerm, 8'h80 | 8'd33);
    wait_for_data(BringUpLimit);
    check_data(1'b1, 1'b0, 1'b0);
    read_register(AddrTerm, value);
    check(value == (8'h80 | 8'd33) && term_code == 7'd33,
          $sformatf("TERM reads %h and term_code %0d, written 80 | 33", value, term_code));
    write_register(AddrTerm, 8'd20);
    start_calibration();
    wait_for_finished(FinishLimit);
    expected = term_loads_with_override;
    write_register(AddrTerm, 8'h80 | 8'd44);
    check(term_loads_with_override == expected + 1, "the override write missed the cycle of the calibration's load");
    wait_for_data(BringUpLimit);
    read_register(AddrTerm, value);
    check(value == (8'h80 | 8'd44) && term_code == 7'd44,
          $sformatf("TERM reads %h and term_code %0d, written 80 | 44 with the calibration's load", value, term_code));
    end_case();

    // HOST WRITES IN THE CYCLE OF A LOAD
    // A plain TERM write and a write of another register give way to the calibrated code.
    begin_case("host writes in a load's cycle leave the calibrated code");
    set_comparator(Linear, 1.0, 71.3, 0.0);
    apply_reset();
    write_register(AddrCtrl, 8'h01);
    wait_for_data(BringUpLimit);
    check_data(1'b1, 1'b0, 1'b0);
    set_comparator(Linear, 1.0, 52.6, 0.0);
    start_calibration();
    wait_for_finished(FinishLimit);
    expected = term_loads_with_write;
    write_register(AddrTerm, 8'd20);
    check(term_loads_with_write == expected + 1, "the TERM write missed the cycle of the calibration's load");
    wait_for_data(BringUpLimit);
    read_register(AddrTerm, value);
    check(value == 8'd53 && term_code == 7'd53,
          $sformatf("TERM reads %h and term_code %0d, expected the calibrated 53 over a write of 20", value, term_code));
    set_comparator(Linear, 1.0, 70.6, 0.0);
    start_calibration();
    wait_for_finished(FinishLimit);
    expected = term_loads_with_write;
    write_register(AddrDeemph, 8'd5);
    check(term_loads_with_write == expected + 1, "the DEEMPH write missed the cycle of the calibration's load");
    wait_for_data(BringUpLimit);
    read_register(AddrTerm, value);
    check(value == 8'd71 && term_code == 7'd71,
          $sformatf("TERM reads %h and term_code %0d, expected the calibrated 71 beside a DEEMPH write", value, term_code));
    read_register(AddrDeemph, value);
    check(value == 8'd5, $sformatf("DEEMPH reads %0d, written 5 in the cycle of the load", value));
    end_case();

    begin_case("TERM override stands against a failed calibration");
    set_comparator(StuckHigh, 1.0, 71.3, 0.0);
    apply_reset();
    write_register(AddrCtrl, 8'h01);
    wait_for_state(StateCalibration, BringUpLimit);
    repeat (40) @(negedge clk500);
    write_register(AddrTerm, 8'h80 | 8'd33);
    wait_for_data(BringUpLimit);
    check_data(1'b0, 1'b1, 1'b0);
    check(term_code == 7'd33, $sformatf("term_code %0d after a failed calibration, override 33", term_code));
    end_case();

    // START_CAL OUTSIDE DATA
    begin_case("start_cal in bias wait is served by the calibration that follows");
    set_comparator(Linear, 1.0, 71.3, 0.0);
    apply_reset();
    write_register(AddrCtrl, 8'h01);
    wait_for_state(StateBiasWait, BringUpLimit);
    repeat (20) @(negedge clk500);
    write_register(AddrCtrl, 8'h05);
    check(int'(dut.state) == StateBiasWait, $sformatf("state %0d after start_cal in bias wait", dut.state));
    wait_for_data(BringUpLimit);
    check_data(1'b1, 1'b0, 1'b0);
    repeat (2 * cal_timeout_cycles) @(negedge clk500);
    check(calibration_visits == 1 && int'(dut.state) == StateData,
          $sformatf("%0d visits to calibration, expected 1, state %0d", calibration_visits, dut.state));
    end_case();

    begin_case("start_cal in calibration is served by the calibration that runs");
    set_comparator(Linear, 1.0, 71.3, 0.0);
    apply_reset();
    write_register(AddrCtrl, 8'h01);
    wait_for_state(StateCalibration, BringUpLimit);
    repeat (20) @(negedge clk500);
    write_register(AddrCtrl, 8'h05);
    wait_for_data(BringUpLimit);
    check_data(1'b1, 1'b0, 1'b0);
    repeat (2 * cal_timeout_cycles) @(negedge clk500);
    check(calibration_visits == 1 && int'(dut.state) == StateData,
          $sformatf("%0d visits to calibration, expected 1, state %0d", calibration_visits, dut.state));
    end_case();

    begin_case("start_cal in driver-on is held until data and then runs");
    set_comparator(Linear, 1.0, 71.3, 0.0);
    apply_reset();
    write_register(AddrCtrl, 8'h01);
    wait_for_state(StateDriverOn, BringUpLimit);
    set_comparator(Linear, 1.0, 52.6, 0.0);
    write_register(AddrCtrl, 8'h05);
    check(int'(dut.state) == StateDriverOn, $sformatf("state %0d after start_cal in driver-on", dut.state));
    wait_for_state(StateData, BringUpLimit);
    @(negedge clk500);
    check(int'(dut.state) == StateCalibration, $sformatf("state %0d a cycle into data, expected calibration", dut.state));
    wait_for_data(BringUpLimit);
    check_data(1'b1, 1'b0, 1'b0);
    check(term_code == 7'd52 || term_code == 7'd53, $sformatf("recalibrated code %0d, ideal 52.6", term_code));
    repeat (2 * cal_timeout_cycles) @(negedge clk500);
    check(calibration_visits == 2 && int'(dut.state) == StateData,
          $sformatf("%0d visits to calibration, expected 2, state %0d", calibration_visits, dut.state));
    end_case();

    // TERM OVERRIDE
    begin_case("TERM override skips calibration");
    set_comparator(StuckLow, 1.0, 71.3, 0.0);
    apply_reset();
    write_register(AddrTerm, 8'h80 | 8'd33);
    write_register(AddrCtrl, 8'h01);
    wait_for_state(StateDriverOn, BringUpLimit);
    write_register(AddrCtrl, 8'h05);
    wait_for_data(BringUpLimit);
    check_data(1'b0, 1'b0, 1'b0);
    check(calibration_visits == 0, "calibration ran under override");
    check(term_code == 7'd33, $sformatf("term_code %0d, expected the written 33", term_code));
    write_register(AddrCtrl, 8'h05);
    repeat (8) @(negedge clk500);
    check(calibration_visits == 0 && int'(dut.state) == StateData, "start_cal acted on under override");
    end_case();

    // RECALIBRATION FROM DATA
    begin_case("start_cal recalibrates from data");
    set_comparator(Linear, 1.0, 71.3, 0.0);
    apply_reset();
    write_register(AddrCtrl, 8'h01);
    wait_for_data(BringUpLimit);
    set_comparator(Linear, 1.0, 52.6, 0.0);
    start_calibration();
    read_register(AddrCtrl, value);
    check(value == 8'h01, $sformatf("CTRL reads %h after start_cal, expected 01", value));
    wait_for_data(BringUpLimit);
    check(calibration_visits == 2, $sformatf("%0d visits to calibration, expected 2", calibration_visits));
    check(term_code == 7'd52 || term_code == 7'd53, $sformatf("recalibrated code %0d, ideal 52.6", term_code));
    end_case();

    // FAILED RECALIBRATION AND TIME-OUT KEEP THE GOOD CODE
    begin_case("failed recalibration keeps the good code");
    expected = int'(term_code);
    set_comparator(StuckHigh, 1.0, 52.6, 0.0);
    start_calibration();
    wait_for_data(BringUpLimit);
    check(calibration_visits == 3, $sformatf("%0d visits to calibration, expected 3", calibration_visits));
    check_data(1'b0, 1'b1, 1'b0);
    check(int'(term_code) == expected, $sformatf("term_code %0d after a failed recalibration, expected %0d", term_code, expected));
    end_case();

    begin_case("recalibration time-out keeps the good code");
    set_comparator(Linear, 1.0, 30.2, 0.0);
    force dut.u_termcal.settle_q = '0;
    start_calibration();
    wait_for_data(BringUpLimit);
    release dut.u_termcal.settle_q;
    check_data(1'b0, 1'b1, 1'b1);
    check(int'(term_code) == expected, $sformatf("term_code %0d after a time-out, expected %0d", term_code, expected));
    end_case();

    // REFERENCE SETTLING
    begin_case("calibration on the settling reference at ss_hot");
    set_comparator(Linear, 0.70, 39.2, 0.0);
    set_reference(SlowTauNs, SlowFirstExcessMv);
    apply_reset();
    write_register(AddrCtrl, 8'h01);
    wait_for_data(BringUpLimit);
    check_data(1'b1, 1'b0, 1'b0);
    check(term_code == 7'd39 || term_code == 7'd40, $sformatf("code %0d, ideal 39.2", term_code));
    set_comparator(Linear, 0.70, 45.6, 0.0);
    set_reference(SlowTauNs, SlowFirstExcessMv);
    start_calibration();
    wait_for_data(BringUpLimit);
    check_data(1'b1, 1'b0, 1'b0);
    check(term_code == 7'd45 || term_code == 7'd46, $sformatf("recalibrated code %0d, ideal 45.6", term_code));
    end_case();

    // ENABLE CLEARED
    begin_case("enable cleared returns to reset");
    write_register(AddrCtrl, 8'h00);
    repeat (2) @(negedge clk500);
    check(int'(dut.state) == StateReset && driver_enable === 1'b0 && cal_enable === 1'b0,
          $sformatf("state %0d driver_enable %b after enable cleared", dut.state, driver_enable));
    write_register(AddrCtrl, 8'h01);
    repeat (100) @(negedge clk500);
    write_register(AddrCtrl, 8'h00);
    repeat (2) @(negedge clk500);
    check(int'(dut.state) == StateReset && driver_enable === 1'b0, "no return to reset from bias wait");
    set_comparator(Linear, 1.0, 71.3, 0.0);
    write_register(AddrCtrl, 8'h01);
    wait_for_data(BringUpLimit);
    check_data(1'b1, 1'b0, 1'b0);
    end_case();

    // DEEMPH CLAMP
    begin_case("DEEMPH clamp at 20");
    for (int v = 0; v < 256; v++) begin
      write_register(AddrDeemph, 8'(v));
      read_register(AddrDeemph, value);
      expected = v > 20 ? 20 : v;
      check(value == 8'(expected), $sformatf("DEEMPH write %0d reads %0d, expected %0d", v, value, expected));
      for (int j = 0; j < 20; j++)
        check(deemph_code[j] === (expected > j), $sformatf("deemph_code %b at n = %0d", deemph_code, expected));
    end
    check(int'(dut.state) == StateData && driver_enable === 1'b1, "left data during DEEMPH writes");
    end_case();

    // PRBS7 WORDS
    // Word 0 appears one cycle after the edge that stores prbs_select, then one word a cycle.
    begin_case("PRBS7 words against the reference");
    write_register(AddrCtrl, 8'h03);
    @(negedge clk500);
    for (int m = 0; m < 12; m++) begin
      check(words_out === prbs_word(m), $sformatf("word %0d = %h, expected %h", m, words_out, prbs_word(m)));
      @(negedge clk500);
    end
    write_register(AddrCtrl, 8'h01);
    write_register(AddrCtrl, 8'h03);
    @(negedge clk500);
    check(words_out === prbs_word(0), "PRBS7 does not restart at word 0 when selected again");
    check(int'(dut.state) == StateData && driver_enable === 1'b1, "left data during PRBS7");
    end_case();

    // HOST WORDS
    begin_case("host words pass with one cycle of latency");
    write_register(AddrCtrl, 8'h01);
    for (int m = 0; m < 16; m++) begin
      sent = $random(seed);
      words_in = sent;
      @(negedge clk500);
      check(words_out === sent, $sformatf("words_out %h, expected %h", words_out, sent));
    end
    check(int'(dut.state) == StateData && driver_enable === 1'b1, "left data during host words");
    end_case();

    // MEASURED WAITS
    // The smallest of each is printed, and every one measured was checked as it ended.
    for (int w = 0; w < Waits; w++) begin
      check(wait_count[w] > 0, $sformatf("no %s measured", wait_name[w]));
      if (wait_count[w] > 0) begin
        $display("%s = %0d", wait_figure[w], wait_smallest[w]);
        $display("  %s measured %0d times, largest %0d cycles, expected %0d", wait_name[w], wait_count[w],
                 wait_largest[w], wait_expected[w]);
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    if (failures != 0 || cases == 0) $fatal(1, "%0d of %0d cases failed", failures, cases);
    $finish(0);
  end

endmodule
