// Reset test of the logic: no output bit may be unknown after reset.
module tb_reset;
  // Delays are in bench steps, four to a clk500 half cycle, because the RTL carries no time unit.
  localparam int HalfCycle = 4;

  logic        clk500 = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [7:0]  wdata = 8'h00;
  logic        we = 1'b0;
  logic [7:0]  rdata;
  logic [31:0] words_in = 32'h5a5a_0ff0;
  logic [31:0] words_out;
  logic        driver_enable;
  logic [19:0] deemph_code;
  logic [6:0]  term_code;
  logic        cal_enable;
  logic        comp_swap;
  logic        comp_out = 1'b0;

  int passed = 0;
  int failed = 0;
  int unknown_bits = 0;

  mite_logic dut (.*);

  always #HalfCycle clk500 = ~clk500;

  function automatic int count_unknown(input logic [63:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++) if ($isunknown(value[i])) count++;
    return count;
  endfunction

  task automatic check_port(input string name, input logic [63:0] value, input int width, input string when);
    int count;
    count = count_unknown(value, width);
    unknown_bits += count;
    if (count == 0) passed++;
    else begin
      failed++;
      $display("FAIL %s: %0d unknown bits in %s = %b", when, count, name, value[31:0]);
    end
  endtask

  // EVERY OUTPUT BIT AND EVERY ADDRESS
  task automatic check_outputs(input string when);
    check_port("words_out", 64'(words_out), 32, when);
    check_port("driver_enable", 64'(driver_enable), 1, when);
    check_port("deemph_code", 64'(deemph_code), 20, when);
    check_port("term_code", 64'(term_code), 7, when);
    check_port("cal_enable", 64'(cal_enable), 1, when);
    check_port("comp_swap", 64'(comp_swap), 1, when);
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #1;
      check_port($sformatf("rdata at address %0d", a), 64'(rdata), 8, when);
    end
    addr = 4'd0;
  endtask

  // STIMULUS
  // One rising edge in reset is all that a synchronous reset may need.
  initial begin
    @(posedge clk500);
    #(HalfCycle / 2);
    check_outputs("in reset");

    rst_n = 1'b1;
    repeat (4) @(posedge clk500);
    #(HalfCycle / 2);
    check_outputs("after reset");

    $display("reset_unknown_bits = %0d", unknown_bits);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || passed == 0) $fatal(1, "unknown outputs after reset");
    $finish(0);
  end

endmodule
