// Kit clock buffer as the Icarus benches of the digital top see it.
module BUFx4f_ASAP7_75t_L (input logic A, output logic Y); assign Y = A; endmodule
