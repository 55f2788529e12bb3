// The chain's first two stages, the inverter connected by position.

module fo4_chain(in, out);
  input in;
  wire in;
  output out;
  wire out;
  wire stage0;
  sg13g2_buf_1 buffer (
    .A(in),
    .X(stage0)
  );
  sg13g2_inv_1 inv1 (stage0, out);
endmodule
