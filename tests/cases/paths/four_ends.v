// Four endpoints for the choice of paths. Input a reaches y through u1 and u3,
// whose other input n2 switches with it, so that path is false; through u2 and
// u3 it is true with b low. Input b reaches z through u1 and u4 with a and c
// high, and x through u1 and u5 with a high. Input c reaches w through u6.
module four_ends(a, b, c, w, x, y, z);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output w;
  wire w;
  output x;
  wire x;
  output y;
  wire y;
  output z;
  wire z;
  wire n1;
  wire n2;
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
    .Y(y)
  );
  sg13g2_nand2_2 u4 (
    .A(n1),
    .B(c),
    .Y(z)
  );
  sg13g2_inv_1 u5 (
    .A(n1),
    .Y(x)
  );
  sg13g2_inv_1 u6 (
    .A(c),
    .Y(w)
  );
endmodule
