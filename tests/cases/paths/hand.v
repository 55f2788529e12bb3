// Input a reaches y by two branches that meet again at u3, so no level of the
// other inputs holds u3's second input while a switches. Input b reaches z
// through u1 and u4 with a and c held high.
module hand(a, b, c, y, z);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  output z;
  wire z;
  wire n1;
  wire n2;
  wire n3;
  sg13g2_nand2_2 u1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sg13g2_inv_1 u2 (
    .A(a),
    .Y(n2)
  );
  sg13g2_nand2_2 u3 (
    .A(n1),
    .B(n2),
    .Y(n3)
  );
  sg13g2_nand2_2 u4 (
    .A(n1),
    .B(c),
    .Y(z)
  );
  assign y = n3;
endmodule
