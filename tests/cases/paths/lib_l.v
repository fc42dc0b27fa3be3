// The eight kinds of the L flavour
module lib_l (a, nand3_a, nand3_c, maj_a, maj_c, oai_a1, oai_a2, xor_a, aoi_a1, aoi_a2, aoi_b2, nand2_a, y);
  input a, nand3_a, nand3_c, maj_a, maj_c, oai_a1, oai_a2, xor_a, aoi_a1, aoi_a2, aoi_b2, nand2_a;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7;

  BUFx4_ASAP7_75t_L u1 (.A(a), .Y(n1));
  NAND3xp33_ASAP7_75t_L u2 (.A(nand3_a), .B(n1), .C(nand3_c), .Y(n2));
  MAJx2_ASAP7_75t_L u3 (.A(maj_a), .B(n2), .C(maj_c), .Y(n3));
  OAI21xp5_ASAP7_75t_L u4 (.A1(oai_a1), .A2(oai_a2), .B(n3), .Y(n4));
  XOR2xp5_ASAP7_75t_L u5 (.A(xor_a), .B(n4), .Y(n5));
  AOI22xp33_ASAP7_75t_L u6 (.A1(aoi_a1), .A2(aoi_a2), .B1(n5), .B2(aoi_b2), .Y(n6));
  NAND2xp33_ASAP7_75t_L u7 (.A(nand2_a), .B(n6), .Y(n7));
  INVx1_ASAP7_75t_L u8 (.A(n7), .Y(y));
endmodule
