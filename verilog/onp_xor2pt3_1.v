// Written by onpitch verilog (make views) from the cell's declared logic and the
// typical Liberty. Each path delay is the Liberty table's value at its middle point
// (0.3294 ns input transition, 0.00316 pF load).
`timescale 1ns/1ps
`celldefine
module onp_xor2pt3_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = A^B;

  specify
    if (!B) (A +=> Y) = (0.1835, -0.0288);
    if (B) (A -=> Y) = (0.1162, 0.1518);
    if (!A) (B +=> Y) = (0.1399, 0.1037);
    if (A) (B -=> Y) = (0.2272, -0.1330);
  endspecify
endmodule
`endcelldefine
