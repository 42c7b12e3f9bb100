// MUX2_X1: X = S ? A1 : A0
`timescale 1ns / 1ps
`celldefine
module MUX2_X1 (X, A0, A1, S);
  output X;
  input A0, A1, S;

  assign X = S ? A1 : A0;
endmodule
`endcelldefine
