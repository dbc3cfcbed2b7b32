module unknown(A, Y);
  input A;
  output Y;
  sg13g2_inv_1 _0_ (
    .A(A),
    .Z(Y)
  );
endmodule
