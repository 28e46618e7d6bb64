// Serializer of 32-bit words into eight bits per clk2g cycle.
module serializer (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [31:0] words,
  output logic [7:0]  d,
  output logic        clk500
);

  // Words is captured on R6, R10, R14, ..., with R1 the first rising edge of clk2g that
  // samples rst_n high; clk500 rises on R4, R8, ... and falls on the capture edges. Other
  // edges ignore words, so it may change on a rising edge of clk500. Cycle c = 0..3 from the
  // capture edge carries words[8c+7:8c]: d[3:0] from the capture edge itself and d[7:4] from
  // the falling edge after it.

  logic [1:0]  reset_sync_q;  // rst_n released on clk2g
  logic        reset_n;
  logic [1:0]  count;
  logic [31:0] shift;
  logic [3:0]  high;
  logic        load;

  // RESET SYNCHRONISER
  // Asserted at once, released two edges after rst_n rises.
  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) reset_sync_q <= 2'b00;
    else        reset_sync_q <= {reset_sync_q[0], 1'b1};
  end

  assign reset_n = reset_sync_q[1];
  assign load    = count == 2'd3;

  // CYCLE COUNT AND WORD SHIFT
  // Reset is synchronous so that the output flops drive d with no gate behind them. clk2g runs
  // through reset, so the divider and d are cleared on its first edge.
  always_ff @(posedge clk2g) begin
    if (!reset_n) begin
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
