// Written by onpitch verilog (make views) from the cell's declared logic and the
// typical Liberty. Each path delay is the Liberty table's value at its middle point
// (0.3294 ns input transition, 0.0648 pF load).
`timescale 1ns/1ps
`celldefine
module onp_xnor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A^B);

  specify
    if (B) (A +=> Y) = (0.4183, 0.4316);
    if (!B) (A -=> Y) = (0.7190, 0.4278);
    if (A) (B +=> Y) = (0.4194, 0.4450);
    if (!A) (B -=> Y) = (0.7279, 0.4241);
  endspecify
endmodule
`endcelldefine
