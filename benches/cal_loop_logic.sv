// Termcal alone as the top of the calibration loop testbench, for ngspice's d_cosim with Icarus.
`timescale 1ps / 1ps

module cal_loop_logic (
  input  logic       clk500,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       comp_out,
  output logic [6:0] code,
  output logic       swap,
  output logic       finished,
  output logic       fail,
  output logic [6:0] result
);

  // The shim takes inputs, then outputs, in declaration order, and each vector most
  // significant bit first, so the deck lists code6 to code0.
  termcal u_termcal (
    .clk500   (clk500),
    .rst_n    (rst_n),
    .enable   (enable),
    .comp_out (comp_out),
    .code     (code),
    .swap     (swap),
    .finished (finished),
    .fail     (fail),
    .result   (result)
  );

endmodule
