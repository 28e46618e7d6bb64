// Kit cells instantiated in the RTL, as the Icarus benches see them.
module BUFx3_ASAP7_75t_L (input logic A, output logic Y); assign Y = A; endmodule
module BUFx4f_ASAP7_75t_L (input logic A, output logic Y); assign Y = A; endmodule
module DFFHQx4_ASAP7_75t_L (input logic CLK, input logic D, output logic Q); always_ff @(posedge CLK) Q <= D; endmodule
module DFFLQx4_ASAP7_75t_L (input logic CLK, input logic D, output logic Q); always_ff @(negedge CLK) Q <= D; endmodule
