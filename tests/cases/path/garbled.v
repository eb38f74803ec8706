module three(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_inv_1 u1 (
    .A(a),
    .Y(y) +
  );
endmodule
