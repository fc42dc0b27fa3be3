// INVx1_R, NAND2xp33_R, AOI22xp33_R A1 in its slowest state, XOR2xp5_L positive, BUFx4_SL
module ci_slow_state (a, nand_b, aoi_a2, aoi_b1, aoi_b2, xor_b, y);
  input a, nand_b, aoi_a2, aoi_b1, aoi_b2, xor_b;
  output y;
  wire n1, n2, n3, n4;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND2xp33_ASAP7_75t_R u2 (.A(n1), .B(nand_b), .Y(n2));
  AOI22xp33_ASAP7_75t_R u3 (.A1(n2), .A2(aoi_a2), .B1(aoi_b1), .B2(aoi_b2), .Y(n3));
  XOR2xp5_ASAP7_75t_L u4 (.A(n3), .B(xor_b), .Y(n4));
  BUFx4_ASAP7_75t_SL u5 (.A(n4), .Y(y));
endmodule
