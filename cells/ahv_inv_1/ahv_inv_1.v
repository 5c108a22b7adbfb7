// Thick-oxide inverter, functional model until the characteriser gives its delays.
`timescale 1ns/1ps
module ahv_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
