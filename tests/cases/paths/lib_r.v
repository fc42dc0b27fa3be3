// The eight kinds of the R flavour
module lib_r (a, nand2_b, aoi_a1, aoi_b1, aoi_b2, oai_a2, oai_b, maj_b, maj_c, xor_b, nand3_b, nand3_c, y);
  input a, nand2_b, aoi_a1, aoi_b1, aoi_b2, oai_a2, oai_b, maj_b, maj_c, xor_b, nand3_b, nand3_c;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND2xp33_ASAP7_75t_R u2 (.A(n1), .B(nand2_b), .Y(n2));
  AOI22xp33_ASAP7_75t_R u3 (.A1(aoi_a1), .A2(n2), .B1(aoi_b1), .B2(aoi_b2), .Y(n3));
  OAI21xp5_ASAP7_75t_R u4 (.A1(n3), .A2(oai_a2), .B(oai_b), .Y(n4));
  MAJx2_ASAP7_75t_R u5 (.A(n4), .B(maj_b), .C(maj_c), .Y(n5));
  XOR2xp5_ASAP7_75t_R u6 (.A(n5), .B(xor_b), .Y(n6));
  NAND3xp33_ASAP7_75t_R u7 (.A(n6), .B(nand3_b), .C(nand3_c), .Y(n7));
  BUFx4_ASAP7_75t_R u8 (.A(n7), .Y(y));
endmodule
