// INVx1_R into NAND2xp33_R pin B
module pair (a, nand_a, y);
  input a, nand_a;
  output y;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  NAND2xp33_ASAP7_75t_R u2 (.A(nand_a), .B(n1), .Y(y));
endmodule
