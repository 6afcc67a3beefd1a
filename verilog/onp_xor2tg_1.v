// Written by onpitch verilog (make views) from the cell's declared logic and the
// typical Liberty. Each path delay is the Liberty table's value at its middle point
// (0.3294 ns input transition, 0.0648 pF load).
`timescale 1ns/1ps
`celldefine
module onp_xor2tg_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = A^B;

  specify
    if (!B) (A +=> Y) = (0.4039, 0.3946);
    if (B) (A -=> Y) = (0.4497, 0.3830);
    if (!A) (B +=> Y) = (0.4537, 0.4183);
    if (A) (B -=> Y) = (0.4431, 0.4010);
  endspecify
endmodule
`endcelldefine
