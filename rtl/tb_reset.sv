// Reset test of the digital top: outputs known after power-up, enables off at once on a reset.
`timescale 1ns / 1ps

module tb_reset;

  localparam real Clk2gPeriod  = 0.5;
  localparam real Clk500Period = 2.0;
  localparam real PowerUpReset = 20.0;   // rst_n low from power-up
  localparam real HeldReset    = 100.0;  // a reset in data or in calibration
  localparam real EnableOff    = 5.0;    // driver_enable and cal_enable low within this
  localparam int  StartCycles  = 20;     // clk500 cycles from release to every output known
  localparam int  BringUpLimit = 1000;   // clk500 cycles from enable to the state sought

  localparam logic [3:0] AddrCtrl   = 4'd0;
  localparam logic [3:0] AddrDeemph = 4'd1;
  localparam logic [3:0] AddrTerm   = 4'd2;
  localparam logic [3:0] AddrStatus = 4'd3;

  localparam logic [2:0] StateCalibration = 3'd2;
  localparam logic [2:0] StateData        = 3'd4;
  localparam logic [6:0] TermResetCode    = 7'd71;

  logic        clk2g = 1'b0;
  logic        rst_n;
  logic [3:0]  addr = AddrStatus;
  logic [7:0]  wdata = 8'h00;
  logic        we = 1'b0;
  logic [7:0]  rdata;
  logic [31:0] words_in = 32'h5a5a_0ff0;
  logic [7:0]  d;
  logic        driver_enable;
  logic [19:0] deemph_code;
  logic [6:0]  term_code;
  logic        cal_enable;
  logic        comp_swap;
  logic        comp_out = 1'b0;
  logic        clk500;

  int passed = 0;
  int failed = 0;
  int unknown_bits = 0;

  mite_digital dut (.*);

  always #(Clk2gPeriod / 2) clk2g = ~clk2g;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // CLK500 EDGES AT THE PORT
  real last_rise = -1.0;
  real previous_rise = -1.0;

  always @(posedge clk500) begin
    previous_rise = last_rise;
    last_rise = $realtime;
  end

  // ENABLES HELD OFF
  // From a reset until the bench sets CTRL.enable again, any rise of an enable is a failure,
  // a zero-width one at release included.
  bit enables_allowed = 1'b0;

  always @(posedge driver_enable or posedge cal_enable)
    if (!enables_allowed)
      check(1'b0, $sformatf("enable rose while reset or not yet enabled: driver_enable=%b cal_enable=%b",
                            driver_enable, cal_enable));

  // UNKNOWN BITS
  function automatic int count_unknown(input logic [63:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++) if ($isunknown(value[i])) count++;
    return count;
  endfunction

  task automatic check_port(input string name, input logic [63:0] value, input int width, input string when);
    int count;
    count = count_unknown(value, width);
    unknown_bits += count;
    check(count == 0, $sformatf("%s: %0d unknown bits in %s = %b", when, count, name, value[31:0]));
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    addr = address;
    #0.1;
    value = rdata;
    addr = AddrStatus;
  endtask

  // Every output of the top, rdata at every address.
  task automatic check_outputs(input string when);
    logic [7:0] value;
    check_port("d", 64'(d), 8, when);
    check_port("driver_enable", 64'(driver_enable), 1, when);
    check_port("deemph_code", 64'(deemph_code), 20, when);
    check_port("term_code", 64'(term_code), 7, when);
    check_port("cal_enable", 64'(cal_enable), 1, when);
    check_port("comp_swap", 64'(comp_swap), 1, when);
    check_port("clk500", 64'(clk500), 1, when);
    for (int a = 0; a < 16; a++) begin
      read_register(4'(a), value);
      check_port($sformatf("rdata at address %0d", a), 64'(value), 8, when);
    end
  endtask

  task automatic check_clk500_running(input string when);
    check(last_rise >= 0.0 && $realtime - last_rise <= Clk500Period
          && last_rise - previous_rise == Clk500Period,
          $sformatf("%s: clk500 not running (rising edges at %0.3f and %0.3f ns)", when, previous_rise, last_rise));
  endtask

  // The logic's reset state: STATUS, the registers and the codes.
  task automatic check_reset_state(input string when);
    logic [7:0] value;
    read_register(AddrStatus, value);
    check(value === 8'h00, $sformatf("%s: STATUS = %h, not reset", when, value));
    read_register(AddrCtrl, value);
    check(value === 8'h00, $sformatf("%s: CTRL = %h, not reset", when, value));
    read_register(AddrDeemph, value);
    check(value === 8'h00, $sformatf("%s: DEEMPH = %h, not reset", when, value));
    read_register(AddrTerm, value);
    check(value === {1'b0, TermResetCode}, $sformatf("%s: TERM = %h, not reset", when, value));
    check(term_code === TermResetCode, $sformatf("%s: term_code = %0d, not the reset code", when, term_code));
    check(deemph_code === '0, $sformatf("%s: deemph_code = %b, not reset", when, deemph_code));
    check(driver_enable === 1'b0 && cal_enable === 1'b0 && comp_swap === 1'b0,
          $sformatf("%s: driver_enable=%b cal_enable=%b comp_swap=%b", when, driver_enable, cal_enable, comp_swap));
  endtask

  // CLK500 EDGES WITH A BOUND
  // clk2g runs whether or not the divider does, so a wait on clk500 gives up after EdgeLimit
  // cycles of clk2g and fails, instead of keeping vvp waiting for ever.
  localparam int EdgeLimit = 8;  // two clk500 cycles

  task automatic clk500_fall(input string what);
    bit seen = 1'b0;
    fork
      begin
        @(negedge dut.clk500);
        seen = 1'b1;
      end
      repeat (EdgeLimit) @(posedge clk2g);
    join_any
    disable fork;
    if (!seen) check(1'b0, $sformatf("no falling edge of clk500 within %0d cycles of clk2g, %s", EdgeLimit, what));
  endtask

  // HOST PORT
  // Writes are set up on the falling edge of clk500 and taken on its rising edge.
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    clk500_fall($sformatf("writing %h to address %0d", value, address));
    addr = address;
    wdata = value;
    we = 1'b1;
    clk500_fall($sformatf("writing %h to address %0d", value, address));
    we = 1'b0;
    addr = AddrStatus;
  endtask

  task automatic wait_for_state(input logic [2:0] state, input string name);
    int cycles = 0;
    logic [7:0] value;
    do begin
      clk500_fall($sformatf("waiting for %s", name));
      read_register(AddrStatus, value);
      cycles++;
    end while (value[2:0] !== state && cycles < BringUpLimit);
    check(value[2:0] === state, $sformatf("no %s within %0d cycles (STATUS = %h)", name, BringUpLimit, value));
  endtask

  // RESET AND RELEASE
  // rst_n falls away from any clock edge. Within EnableOff the enables, comp_swap and term_code
  // must have left the sequencer's state, while the registers still hold theirs because clk500
  // is stopped. After release every output must be known, clk500 running and the logic in its
  // reset state within StartCycles.
  task automatic reset_and_release(input real hold, input string when);
    logic [7:0] term;
    read_register(AddrTerm, term);
    @(posedge clk2g);
    #(0.13);
    enables_allowed = 1'b0;
    rst_n = 1'b0;

    #(EnableOff);
    check(driver_enable === 1'b0, $sformatf("%s: driver_enable = %b %0.1f ns into reset", when, driver_enable, EnableOff));
    check(cal_enable === 1'b0, $sformatf("%s: cal_enable = %b %0.1f ns into reset", when, cal_enable, EnableOff));
    check(comp_swap === 1'b0, $sformatf("%s: comp_swap = %b %0.1f ns into reset", when, comp_swap, EnableOff));
    if (!$isunknown(term))
      check(term_code === term[6:0], $sformatf("%s: term_code = %0d, not TERM (%0d), in reset", when, term_code, term[6:0]));
    check(d === 8'h00, $sformatf("%s: d = %b in reset", when, d));

    #(hold - EnableOff);
    rst_n = 1'b1;

    #(StartCycles * Clk500Period);
    check_outputs($sformatf("%0d clk500 cycles after %s", StartCycles, when));
    check_clk500_running($sformatf("%0d clk500 cycles after %s", StartCycles, when));
    check_reset_state($sformatf("%0d clk500 cycles after %s", StartCycles, when));
  endtask

  // STIMULUS
  initial begin
    // power-up from unknown state
    rst_n = 1'b0;
    #(EnableOff);
    check(driver_enable === 1'b0, $sformatf("driver_enable = %b %0.1f ns into power-up reset", driver_enable, EnableOff));
    check(cal_enable === 1'b0, $sformatf("cal_enable = %b %0.1f ns into power-up reset", cal_enable, EnableOff));
    #(PowerUpReset - EnableOff);
    rst_n = 1'b1;
    #(StartCycles * Clk500Period);
    check_outputs("after power-up");
    check_clk500_running("after power-up");
    check_reset_state("after power-up");

    // reset in data
    // The override skips calibration, so the sequencer reaches data with the driver on.
    write_register(AddrDeemph, 8'd12);
    write_register(AddrTerm, 8'h85);
    enables_allowed = 1'b1;
    write_register(AddrCtrl, 8'h03);
    wait_for_state(StateData, "data");
    check(driver_enable === 1'b1, $sformatf("driver_enable = %b in data", driver_enable));
    reset_and_release(HeldReset, "a reset in data");

    // reset in calibration
    // Held well into the second search, so comp_swap is high and term_code is a trial code.
    enables_allowed = 1'b1;
    write_register(AddrCtrl, 8'h01);
    wait_for_state(StateCalibration, "calibration");
    repeat (70) clk500_fall("waiting for the second search");
    check(cal_enable === 1'b1 && comp_swap === 1'b1,
          $sformatf("calibration not in its second search: cal_enable=%b comp_swap=%b", cal_enable, comp_swap));
    reset_and_release(HeldReset, "a reset in calibration");

    $display("reset_unknown_bits = %0d", unknown_bits);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || passed == 0) $fatal(1, "reset test failed");
    $finish(0);
  end

endmodule
