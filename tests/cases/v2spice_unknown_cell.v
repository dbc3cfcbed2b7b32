module unknown(A, Y);
  input A;
  output Y;
  sg13g2_inv_9 _0_ (
    .A(A),
    .Y(Y)
  );
endmodule
