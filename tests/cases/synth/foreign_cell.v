// Test input for tests/synth.rs: a cell that no library defines
// Made for these tests. HOLD_CELL is a black box of this file only, so it
// survives synthesis unmapped.

(* blackbox *)
module HOLD_CELL (
  input  wire A,
  output wire Y
);
endmodule

module foreign_cell (
  input  wire a,
  input  wire b,
  output wire y
);

  wire both;

  assign both = a & b;

  HOLD_CELL hold (
    .A (both),
    .Y (y)
  );

endmodule
