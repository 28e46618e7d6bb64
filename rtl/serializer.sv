// Serializer of 32-bit words into eight bits per clk2g cycle.
module serializer (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [31:0] words,
  output logic [7:0]  d,
  output logic        clk500
);

  // Words is captured on R4, R8, R12, ..., with R1 the first rising edge of clk2g that
  // samples rst_n high; clk500 falls on these edges. Other edges ignore words, so it may
  // change mid-way, on R4m+2. Cycle c = 0..3 from the capture edge carries words[8c+7:8c]:
  // d[3:0] from the capture edge itself and d[7:4] from the falling edge after it.

  logic [1:0]  count;
  logic [31:0] shift;
  logic [3:0]  high;
  logic        load;

  assign load = count == 2'd3;

  // CYCLE COUNT AND WORD SHIFT
  // Reset is synchronous so that the output flops drive d with no gate behind them.
  always_ff @(posedge clk2g) begin
    if (!rst_n) begin
      count <= 2'd0;
      shift <= 32'd0;
    end else begin
      count <= count + 2'd1;
      shift <= load ? words : {8'd0, shift[31:8]};
    end
  end

  // HIGH NIBBLE ON THE FALLING EDGE
  always_ff @(negedge clk2g) high <= shift[7:4];

  // OUTPUTS
  assign d      = {high, shift[3:0]};
  assign clk500 = count[1];

endmodule
