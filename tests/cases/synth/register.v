// Test input for tests/synth.rs: a flip-flop, which the script leaves unmapped
// Made for these tests.

module register (
  input  wire clk,
  input  wire d,
  output reg  q
);

  always @(posedge clk)
    q <= ~d;

endmodule
