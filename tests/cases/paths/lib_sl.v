// The eight kinds of the SL flavour
module lib_sl (a, nand2_b, xor_b, maj_a, maj_b, oai_a1, oai_b, aoi_a1, aoi_a2, aoi_b1, nand3_a, nand3_b, y);
  input a, nand2_b, xor_b, maj_a, maj_b, oai_a1, oai_b, aoi_a1, aoi_a2, aoi_b1, nand3_a, nand3_b;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7;

  NAND2xp33_ASAP7_75t_SL u1 (.A(a), .B(nand2_b), .Y(n1));
  XOR2xp5_ASAP7_75t_SL u2 (.A(n1), .B(xor_b), .Y(n2));
  MAJx2_ASAP7_75t_SL u3 (.A(maj_a), .B(maj_b), .C(n2), .Y(n3));
  INVx1_ASAP7_75t_SL u4 (.A(n3), .Y(n4));
  OAI21xp5_ASAP7_75t_SL u5 (.A1(oai_a1), .A2(n4), .B(oai_b), .Y(n5));
  AOI22xp33_ASAP7_75t_SL u6 (.A1(aoi_a1), .A2(aoi_a2), .B1(aoi_b1), .B2(n5), .Y(n6));
  NAND3xp33_ASAP7_75t_SL u7 (.A(nand3_a), .B(nand3_b), .C(n6), .Y(n7));
  BUFx4_ASAP7_75t_SL u8 (.A(n7), .Y(y));
endmodule
