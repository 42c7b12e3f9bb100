// TINV_X1: Z = !A while EN is high, else high impedance
`timescale 1ns / 1ps
`celldefine
module TINV_X1 (Z, A, EN);
  output Z;
  input A, EN;

  notif1 (Z, A, EN);
endmodule
`endcelldefine
