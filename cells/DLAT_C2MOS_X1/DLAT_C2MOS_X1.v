// DLAT_C2MOS_X1: Q follows D while GATE is high and holds while it is low
`timescale 1ns / 1ps
`celldefine
module DLAT_C2MOS_X1 (Q, D, GATE);
  output Q;
  input D, GATE;
  reg Q;

  always @*
    if (GATE) Q = D;
endmodule
`endcelldefine
