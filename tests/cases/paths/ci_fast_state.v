// BUFx4_SL, XOR2xp5_L negative, AOI22xp33_R A1 in its fastest state, NAND2xp33_R B, INVx1_R, BUFx4_SL
module ci_fast_state (a, xor_a, aoi_a2, aoi_b1, aoi_b2, nand_a, y);
  input a, xor_a, aoi_a2, aoi_b1, aoi_b2, nand_a;
  output y;
  wire n1, n2, n3, n4, n5;

  BUFx4_ASAP7_75t_SL u1 (.A(a), .Y(n1));
  XOR2xp5_ASAP7_75t_L u2 (.A(xor_a), .B(n1), .Y(n2));
  AOI22xp33_ASAP7_75t_R u3 (.A1(n2), .A2(aoi_a2), .B1(aoi_b1), .B2(aoi_b2), .Y(n3));
  NAND2xp33_ASAP7_75t_R u4 (.A(nand_a), .B(n3), .Y(n4));
  INVx1_ASAP7_75t_R u5 (.A(n4), .Y(n5));
  BUFx4_ASAP7_75t_SL u6 (.A(n5), .Y(y));
endmodule
