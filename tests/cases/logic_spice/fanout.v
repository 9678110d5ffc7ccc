module fanout(a, y, z);
  input a;
  wire a;
  output y;
  wire y;
  output z;
  wire z;
  wire n1;
  wire w;
  sg13g2_inv_1 u1 (
    .A(a),
    .Y(n1)
  );
  sg13g2_nand2_1 u2 (
    .A(n1),
    .B(a),
    .Y(y)
  );
  sg13g2_inv_1 u3 (
    .A(n1),
    .Y(z)
  );
  sg13g2_nor2_1 u4 (
    .A(n1),
    .B(y),
    .Y(w)
  );
endmodule
