// Digital top of the slice: the logic on clk500 feeding the serializer on clk2g.
module mite_digital (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  input  logic [31:0] words_in,
  output logic [7:0]  d,
  output logic        driver_enable,
  output logic [19:0] deemph_code,
  output logic [6:0]  term_code,
  output logic        cal_enable,
  output logic        comp_swap,
  input  logic        comp_out,
  output logic        clk500
);

  logic        clk500_tree;
  logic [31:0] words;

  serializer u_serializer (
    .clk2g,
    .rst_n,
    .words,
    .d,
    .clk500
  );

  // CLK500 ROOT
  // The logic's clk500 tree starts at this buffer, behind the clk500 port.
  BUFx4f_ASAP7_75t_L u_clk500_root (
    .A (clk500),
    .Y (clk500_tree)
  );

  mite_logic u_logic (
    .clk500 (clk500_tree),
    .rst_n,
    .addr,
    .wdata,
    .we,
    .rdata,
    .words_in,
    .words_out (words),
    .driver_enable,
    .deemph_code,
    .term_code,
    .cal_enable,
    .comp_swap,
    .comp_out
  );

endmodule
