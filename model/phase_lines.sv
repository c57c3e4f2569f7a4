// Edge gates of phase_gen: each line follows its lo enable in the low half and its hi enable in the high half.
`timescale 1ns/1ps

module phase_lines (
  input  logic        clk,
  input  logic [12:0] lo,        // {phb, phi, rd, rst}
  input  logic [12:0] hi,
  output logic [12:0] line
);

  // lo & hi covers the clock edge where a line stays closed across both halves
  assign line = (lo & {13{~clk}}) | (hi & {13{clk}}) | (lo & hi);

endmodule
