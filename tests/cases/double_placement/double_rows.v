// Two EBUF_X8 on double-height rows among kit cells and TINV_X1, for tests/test_double_placement.py
module double_rows (a, b, d, en, x, bus);
  input a, b, d, en, x;
  output bus;
  wire en_n, a0, a1;

  sg13g2_inv_1 u_inv (.A(en), .Y(en_n));
  sg13g2_buf_1 u_buf (.A(x), .X(a0));
  sg13g2_nand2_1 u_nand (.A(a), .B(b), .Y(a1));
  TINV_X1 u_tinv (.A(d), .EN(en), .Z(bus));
  EBUF_X8 u_ebuf_low (.A(a0), .EN(en), .Z(bus));
  EBUF_X8 u_ebuf_high (.A(a1), .EN(en_n), .Z(bus));
endmodule
