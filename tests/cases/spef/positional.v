// The chain with one positional instance
module chain (a, b, c, d, e, f, y);
  input a, b, c, d, e, f;
  output y;
  wire n1, n2, n3, n4;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND2xp33_ASAP7_75t_R u2 (n1, b, n2);
  AOI22xp33_ASAP7_75t_R u3 (.A1(n2), .A2(c), .B1(d), .B2(e), .Y(n3));
  BUFx4_ASAP7_75t_SL u4 (.A(n3), .Y(n4));
  XOR2xp5_ASAP7_75t_L u5 (.A(n4), .B(f), .Y(y));
endmodule
