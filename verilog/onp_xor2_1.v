// Written by onpitch verilog (make views) from the cell's declared logic and the
// typical Liberty. Each path delay is the Liberty table's value at its middle point
// (0.3294 ns input transition, 0.0648 pF load).
`timescale 1ns/1ps
`celldefine
module onp_xor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = A^B;

  specify
    if (!B) (A +=> Y) = (0.6953, 0.3557);
    if (B) (A -=> Y) = (0.7205, 0.4247);
    if (!A) (B +=> Y) = (0.7052, 0.3454);
    if (A) (B -=> Y) = (0.7105, 0.4300);
  endspecify
endmodule
`endcelldefine
