// 4-bit ripple-carry adder

module full_adder (
  input  wire a,
  input  wire b,
  input  wire ci,
  output wire s,
  output wire co
);

  assign s  = a ^ b ^ ci;
  assign co = (a & b) | (ci & (a ^ b));

endmodule

module adder4 (
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       ci,
  output wire [3:0] s,
  output wire       co
);

  wire [4:0] carry;

  assign carry[0] = ci;

  // Chain the full adders
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : stage
      full_adder bit_adder (
        .a  (a[i]),
        .b  (b[i]),
        .ci (carry[i]),
        .s  (s[i]),
        .co (carry[i + 1])
      );
    end
  endgenerate

  assign co = carry[4];

endmodule
