// EBUF_X8: Z = A while EN is high, else high impedance
`timescale 1ns / 1ps
`celldefine
module EBUF_X8 (Z, A, EN);
  output Z;
  input A, EN;

  bufif1 (Z, A, EN);
endmodule
`endcelldefine
