// Eight cells of CI's sample, with two XOR2xp5_L of opposite sense
module ci_long (a, xor1_b, nand_b, aoi_a1, aoi_a2, aoi_b1, xor2_a, y);
  input a, xor1_b, nand_b, aoi_a1, aoi_a2, aoi_b1, xor2_a;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  XOR2xp5_ASAP7_75t_L u2 (.A(n1), .B(xor1_b), .Y(n2));
  NAND2xp33_ASAP7_75t_R u3 (.A(n2), .B(nand_b), .Y(n3));
  AOI22xp33_ASAP7_75t_R u4 (.A1(aoi_a1), .A2(aoi_a2), .B1(aoi_b1), .B2(n3), .Y(n4));
  BUFx4_ASAP7_75t_SL u5 (.A(n4), .Y(n5));
  INVx1_ASAP7_75t_R u6 (.A(n5), .Y(n6));
  XOR2xp5_ASAP7_75t_L u7 (.A(xor2_a), .B(n6), .Y(n7));
  BUFx4_ASAP7_75t_SL u8 (.A(n7), .Y(y));
endmodule
