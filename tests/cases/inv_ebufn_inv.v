module inv_ebufn_inv (a, te_b, y);
  input a, te_b;
  output y;
  wire n, z;
  sg13g2_inv_1 u0 (.A(a), .Y(n));
  sg13g2_ebufn_2 u1 (.A(n), .TE_B(te_b), .Z(z));
  sg13g2_inv_1 u2 (.A(z), .Y(y));
endmodule
