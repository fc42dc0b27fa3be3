// Four cells of CI's sample on short wires, ending in XOR2xp5_L
module ci_short (a, nand_a, aoi_a1, aoi_a2, aoi_b2, xor_b, y);
  input a, nand_a, aoi_a1, aoi_a2, aoi_b2, xor_b;
  output y;
  wire n1, n2, n3;

  NAND2xp33_ASAP7_75t_R u1 (.A(nand_a), .B(a), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(n2));
  AOI22xp33_ASAP7_75t_R u3 (.A1(aoi_a1), .A2(aoi_a2), .B1(n2), .B2(aoi_b2), .Y(n3));
  XOR2xp5_ASAP7_75t_L u4 (.A(n3), .B(xor_b), .Y(y));
endmodule
