// The eight kinds, with the flavours mixed along the path
module lib_mixed (a, maj_a, maj_c, nand3_b, nand3_c, oai_a1, oai_a2, aoi_a2, aoi_b1, aoi_b2, xor_b, nand2_a, y);
  input a, maj_a, maj_c, nand3_b, nand3_c, oai_a1, oai_a2, aoi_a2, aoi_b1, aoi_b2, xor_b, nand2_a;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7;

  INVx1_ASAP7_75t_SL u1 (.A(a), .Y(n1));
  MAJx2_ASAP7_75t_R u2 (.A(maj_a), .B(n1), .C(maj_c), .Y(n2));
  NAND3xp33_ASAP7_75t_L u3 (.A(n2), .B(nand3_b), .C(nand3_c), .Y(n3));
  OAI21xp5_ASAP7_75t_R u4 (.A1(oai_a1), .A2(oai_a2), .B(n3), .Y(n4));
  AOI22xp33_ASAP7_75t_SL u5 (.A1(n4), .A2(aoi_a2), .B1(aoi_b1), .B2(aoi_b2), .Y(n5));
  XOR2xp5_ASAP7_75t_L u6 (.A(n5), .B(xor_b), .Y(n6));
  NAND2xp33_ASAP7_75t_R u7 (.A(nand2_a), .B(n6), .Y(n7));
  BUFx4_ASAP7_75t_L u8 (.A(n7), .Y(y));
endmodule
