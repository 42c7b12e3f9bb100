// DFF_TGMS_X1: Q takes D on the rising edge of CLK
`timescale 1ns / 1ps
`celldefine
module DFF_TGMS_X1 (Q, D, CLK);
  output Q;
  input D, CLK;
  reg Q;

  always @(posedge CLK)
    Q <= D;
endmodule
`endcelldefine
