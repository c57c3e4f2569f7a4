// The sequencer driving the channel model through phase_gen's edge gates.
`timescale 1ns/1ps

module sequenced_channel #(
  parameter real AMPLITUDE_V  = 0.2,
  parameter real FREQUENCY_HZ = 20.0e6
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [4:0]  hold,
  input  real         delay_ns,
  output logic [12:0] lo,        // sequencer enables {phb, phi, rd, rst}
  output logic [12:0] hi,
  output logic [12:0] line,      // switch lines, 1 = closed
  output logic [1:0]  bin,
  output logic        valid,
  output real         vout
);

  logic [3:0] phb_lo, phb_hi, phi_lo, phi_hi, rd_lo, rd_hi;
  logic       rst_lo, rst_hi;

  sequencer frame_sequencer (.*);

  assign lo = {phb_lo, phi_lo, rd_lo, rst_lo};
  assign hi = {phb_hi, phi_hi, rd_hi, rst_hi};

  phase_lines lines (
    .clk  (clk),
    .lo   (lo),
    .hi   (hi),
    .line (line)
  );

  channel_model #(.AMPLITUDE_V(AMPLITUDE_V), .FREQUENCY_HZ(FREQUENCY_HZ)) model (
    .phb      (line[12:9]),
    .phi      (line[8:5]),
    .rd       (line[4:1]),
    .rst      (line[0]),
    .delay_ns (delay_ns),
    .vout     (vout)
  );

endmodule
