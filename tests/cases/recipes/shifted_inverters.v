// Two level-up shifters, each driving a pair of inverters.
module shifted_inverters (a, b, y, z);
  input a, b;
  output y, z;
  wire a33, b33, an, bn;

  LSUP_X1 up_a (.A(a), .Y(a33));
  LSUP_X1 up_b (.A(b), .Y(b33));
  INV_X1 inv_a1 (.A(a33), .Y(an));
  INV_X1 inv_a2 (.A(an), .Y(y));
  INV_X1 inv_b1 (.A(b33), .Y(bn));
  INV_X1 inv_b2 (.A(bn), .Y(z));
endmodule
