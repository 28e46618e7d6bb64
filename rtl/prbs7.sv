// PRBS7 generator giving 32 bits of the sequence each cycle.
module prbs7 #(
  parameter int               Width = 7,
  parameter logic [Width-1:0] Taps  = 7'b110_0000,  // x^7 + x^6 + 1
  parameter int               Bits  = 32
) (
  input  logic            clk500,
  input  logic            rst_n,
  input  logic            enable,
  output logic [Bits-1:0] word
);

  // The register reloads its seed of all ones whenever the generator is deselected, so
  // the first word after selection is always word 0 and the register never locks at zero.
  localparam logic [Width-1:0] Seed = '1;

  logic [Width-1:0] state_q, state_d;

  // NEXT WORD
  // Bit i is the i-th new bit, and the newest bit enters the register at bit 0.
  always_comb begin : next_word
    logic [Width-1:0] state;
    logic             fresh;

    state = state_q;
    word  = '0;
    for (int i = 0; i < Bits; i++) begin
      fresh   = ^(state & Taps);
      state   = (state << 1) | Width'(fresh);
      word[i] = fresh;
    end
    state_d = enable ? state : Seed;
  end

  // STATE
  always_ff @(posedge clk500) begin
    if (!rst_n) state_q <= Seed;
    else        state_q <= state_d;
  end

  // ASSERTIONS
`ifndef SYNTHESIS
  always @(posedge clk500) begin
    if (rst_n) assert (state_q != '0) else $error("PRBS register locked at zero");
  end
`endif

endmodule
