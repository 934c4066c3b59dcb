// Forms that the reader takes: a block comment, a reversed range, several names in one declaration,
// a wire that repeats its port, escaped identifiers, an open pin and an instance without connections.
module forms (A, B, \Y[0] , Z);
  /* inputs
     and outputs */
  input A, B;
  output \Y[0] ;
  output [0:1] Z;
  wire [0:1] Z;
  wire n1, \n2/x ;

  INV_X1 u1 (.A(A), .Y(n1));
  INV_X1 \u2/inv  (.A(n1), .Y(\n2/x ));
  ISOLO_X1 u3 (.A(\n2/x ), .ISO(B), .Y(Z[1]));
  INV_X1 u4 (.A(B), .Y(\Y[0] ));
  INV_X1 u5 (.A(B), .Y());
  INV_X1 u6 (.A(A), .Y(Z[0]));
  TAP u7 ();
endmodule
