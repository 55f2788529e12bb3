// A fan-out-of-four chain of nine inverters behind a buffer.

module fo4_chain(in, out);
  input in;
  wire in;
  output out;
  wire out;
  wire stage0;
  wire stage1;
  wire stage2;
  wire stage3;
  wire stage4;
  wire stage5;
  wire stage6;
  wire stage7;
  wire stage8;
  wire branch0_1;
  wire branch0_2;
  wire branch0_3;
  wire branch1_1;
  wire branch1_2;
  wire branch1_3;
  wire branch2_1;
  wire branch2_2;
  wire branch2_3;
  wire branch3_1;
  wire branch3_2;
  wire branch3_3;
  wire branch4_1;
  wire branch4_2;
  wire branch4_3;
  wire branch5_1;
  wire branch5_2;
  wire branch5_3;
  wire branch6_1;
  wire branch6_2;
  wire branch6_3;
  wire branch7_1;
  wire branch7_2;
  wire branch7_3;
  wire branch8_1;
  wire branch8_2;
  wire branch8_3;
  sg13g2_buf_1 buffer (
    .A(in),
    .X(stage0)
  );
  sg13g2_inv_1 inv1 (
    .A(stage0),
    .Y(stage1)
  );
  sg13g2_inv_1 inv2 (
    .A(stage1),
    .Y(stage2)
  );
  sg13g2_inv_1 inv3 (
    .A(stage2),
    .Y(stage3)
  );
  sg13g2_inv_1 inv4 (
    .A(stage3),
    .Y(stage4)
  );
  sg13g2_inv_1 inv5 (
    .A(stage4),
    .Y(stage5)
  );
  sg13g2_inv_1 inv6 (
    .A(stage5),
    .Y(stage6)
  );
  sg13g2_inv_1 inv7 (
    .A(stage6),
    .Y(stage7)
  );
  sg13g2_inv_1 inv8 (
    .A(stage7),
    .Y(stage8)
  );
  sg13g2_inv_1 inv9 (
    .A(stage8),
    .Y(out)
  );
  sg13g2_inv_1 fanout0_1 (
    .A(stage0),
    .Y(branch0_1)
  );
  sg13g2_inv_1 leaf0_1 (
    .A(branch0_1),
    .Y()
  );
  sg13g2_inv_1 fanout0_2 (
    .A(stage0),
    .Y(branch0_2)
  );
  sg13g2_inv_1 leaf0_2 (
    .A(branch0_2),
    .Y()
  );
  sg13g2_inv_1 fanout0_3 (
    .A(stage0),
    .Y(branch0_3)
  );
  sg13g2_inv_1 leaf0_3 (
    .A(branch0_3),
    .Y()
  );
  sg13g2_inv_1 fanout1_1 (
    .A(stage1),
    .Y(branch1_1)
  );
  sg13g2_inv_1 leaf1_1 (
    .A(branch1_1),
    .Y()
  );
  sg13g2_inv_1 fanout1_2 (
    .A(stage1),
    .Y(branch1_2)
  );
  sg13g2_inv_1 leaf1_2 (
    .A(branch1_2),
    .Y()
  );
  sg13g2_inv_1 fanout1_3 (
    .A(stage1),
    .Y(branch1_3)
  );
  sg13g2_inv_1 leaf1_3 (
    .A(branch1_3),
    .Y()
  );
  sg13g2_inv_1 fanout2_1 (
    .A(stage2),
    .Y(branch2_1)
  );
  sg13g2_inv_1 leaf2_1 (
    .A(branch2_1),
    .Y()
  );
  sg13g2_inv_1 fanout2_2 (
    .A(stage2),
    .Y(branch2_2)
  );
  sg13g2_inv_1 leaf2_2 (
    .A(branch2_2),
    .Y()
  );
  sg13g2_inv_1 fanout2_3 (
    .A(stage2),
    .Y(branch2_3)
  );
  sg13g2_inv_1 leaf2_3 (
    .A(branch2_3),
    .Y()
  );
  sg13g2_inv_1 fanout3_1 (
    .A(stage3),
    .Y(branch3_1)
  );
  sg13g2_inv_1 leaf3_1 (
    .A(branch3_1),
    .Y()
  );
  sg13g2_inv_1 fanout3_2 (
    .A(stage3),
    .Y(branch3_2)
  );
  sg13g2_inv_1 leaf3_2 (
    .A(branch3_2),
    .Y()
  );
  sg13g2_inv_1 fanout3_3 (
    .A(stage3),
    .Y(branch3_3)
  );
  sg13g2_inv_1 leaf3_3 (
    .A(branch3_3),
    .Y()
  );
  sg13g2_inv_1 fanout4_1 (
    .A(stage4),
    .Y(branch4_1)
  );
  sg13g2_inv_1 leaf4_1 (
    .A(branch4_1),
    .Y()
  );
  sg13g2_inv_1 fanout4_2 (
    .A(stage4),
    .Y(branch4_2)
  );
  sg13g2_inv_1 leaf4_2 (
    .A(branch4_2),
    .Y()
  );
  sg13g2_inv_1 fanout4_3 (
    .A(stage4),
    .Y(branch4_3)
  );
  sg13g2_inv_1 leaf4_3 (
    .A(branch4_3),
    .Y()
  );
  sg13g2_inv_1 fanout5_1 (
    .A(stage5),
    .Y(branch5_1)
  );
  sg13g2_inv_1 leaf5_1 (
    .A(branch5_1),
    .Y()
  );
  sg13g2_inv_1 fanout5_2 (
    .A(stage5),
    .Y(branch5_2)
  );
  sg13g2_inv_1 leaf5_2 (
    .A(branch5_2),
    .Y()
  );
  sg13g2_inv_1 fanout5_3 (
    .A(stage5),
    .Y(branch5_3)
  );
  sg13g2_inv_1 leaf5_3 (
    .A(branch5_3),
    .Y()
  );
  sg13g2_inv_1 fanout6_1 (
    .A(stage6),
    .Y(branch6_1)
  );
  sg13g2_inv_1 leaf6_1 (
    .A(branch6_1),
    .Y()
  );
  sg13g2_inv_1 fanout6_2 (
    .A(stage6),
    .Y(branch6_2)
  );
  sg13g2_inv_1 leaf6_2 (
    .A(branch6_2),
    .Y()
  );
  sg13g2_inv_1 fanout6_3 (
    .A(stage6),
    .Y(branch6_3)
  );
  sg13g2_inv_1 leaf6_3 (
    .A(branch6_3),
    .Y()
  );
  sg13g2_inv_1 fanout7_1 (
    .A(stage7),
    .Y(branch7_1)
  );
  sg13g2_inv_1 leaf7_1 (
    .A(branch7_1),
    .Y()
  );
  sg13g2_inv_1 fanout7_2 (
    .A(stage7),
    .Y(branch7_2)
  );
  sg13g2_inv_1 leaf7_2 (
    .A(branch7_2),
    .Y()
  );
  sg13g2_inv_1 fanout7_3 (
    .A(stage7),
    .Y(branch7_3)
  );
  sg13g2_inv_1 leaf7_3 (
    .A(branch7_3),
    .Y()
  );
  sg13g2_inv_1 fanout8_1 (
    .A(stage8),
    .Y(branch8_1)
  );
  sg13g2_inv_1 leaf8_1 (
    .A(branch8_1),
    .Y()
  );
  sg13g2_inv_1 fanout8_2 (
    .A(stage8),
    .Y(branch8_2)
  );
  sg13g2_inv_1 leaf8_2 (
    .A(branch8_2),
    .Y()
  );
  sg13g2_inv_1 fanout8_3 (
    .A(stage8),
    .Y(branch8_3)
  );
  sg13g2_inv_1 leaf8_3 (
    .A(branch8_3),
    .Y()
  );
endmodule
