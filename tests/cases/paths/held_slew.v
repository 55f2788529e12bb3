// Input b reaches y through u1 and u2 with c held high. Input c drives u1's
// other pin, whose arc gives a far slower slew than b's in held_slew.lib.
module held_slew(b, c, y);
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  wire z;
  sg13g2_nand2_2 u1 (
    .A(c),
    .B(b),
    .Y(z)
  );
  sg13g2_inv_1 u2 (
    .A(z),
    .Y(y)
  );
endmodule
