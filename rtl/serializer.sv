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
  logic [31:4] shift;         // bits 3:0 are the d registers
  logic [7:0]  d_next;
  logic [7:0]  d_register;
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
  // Reset is synchronous so that no gate sits between the d registers and their port buffers.
  // clk2g runs through reset, so the divider and d are cleared on its first edge.
  always_ff @(posedge clk2g) begin
    if (!reset_n) begin
      count <= 2'd0;
      shift <= '0;
    end else begin
      count <= count + 2'd1;
      shift <= load ? words[31:4] : {8'd0, shift[31:12]};
    end
  end

  assign d_next[3:0] = !reset_n ? 4'd0 : load ? words[3:0] : shift[11:8];
  assign d_next[7:4] = shift[7:4];

  // D PATH
  // Kit cells, so that the routed block and the netlist that the lane simulates carry the same
  // path. The d registers are clocked from the clk2g pin's own net, ahead of the tree, and each
  // drives its d port through a BUFx3. The high nibble is taken on the falling edge.
  DFFHQx4_ASAP7_75t_L u_d_register_0 (.CLK (clk2g), .D (d_next[0]), .Q (d_register[0]));
  DFFHQx4_ASAP7_75t_L u_d_register_1 (.CLK (clk2g), .D (d_next[1]), .Q (d_register[1]));
  DFFHQx4_ASAP7_75t_L u_d_register_2 (.CLK (clk2g), .D (d_next[2]), .Q (d_register[2]));
  DFFHQx4_ASAP7_75t_L u_d_register_3 (.CLK (clk2g), .D (d_next[3]), .Q (d_register[3]));
  DFFLQx4_ASAP7_75t_L u_d_register_4 (.CLK (clk2g), .D (d_next[4]), .Q (d_register[4]));
  DFFLQx4_ASAP7_75t_L u_d_register_5 (.CLK (clk2g), .D (d_next[5]), .Q (d_register[5]));
  DFFLQx4_ASAP7_75t_L u_d_register_6 (.CLK (clk2g), .D (d_next[6]), .Q (d_register[6]));
  DFFLQx4_ASAP7_75t_L u_d_register_7 (.CLK (clk2g), .D (d_next[7]), .Q (d_register[7]));

  BUFx3_ASAP7_75t_L u_d_port_0 (.A (d_register[0]), .Y (d[0]));
  BUFx3_ASAP7_75t_L u_d_port_1 (.A (d_register[1]), .Y (d[1]));
  BUFx3_ASAP7_75t_L u_d_port_2 (.A (d_register[2]), .Y (d[2]));
  BUFx3_ASAP7_75t_L u_d_port_3 (.A (d_register[3]), .Y (d[3]));
  BUFx3_ASAP7_75t_L u_d_port_4 (.A (d_register[4]), .Y (d[4]));
  BUFx3_ASAP7_75t_L u_d_port_5 (.A (d_register[5]), .Y (d[5]));
  BUFx3_ASAP7_75t_L u_d_port_6 (.A (d_register[6]), .Y (d[6]));
  BUFx3_ASAP7_75t_L u_d_port_7 (.A (d_register[7]), .Y (d[7]));

  // CLK500 PORT
  // The divider's clock leaves through a fixed buffer, which the comparator, the host and the
  // logic's own tree take.
  BUFx4f_ASAP7_75t_L u_clk500_port (.A (count[1]), .Y (clk500));

endmodule
