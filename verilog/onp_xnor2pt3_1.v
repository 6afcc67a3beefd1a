// Written by onpitch verilog (make views) from the cell's declared logic and the
// typical Liberty. Each path delay is the Liberty table's value at its middle point
// (0.3294 ns input transition, 0.00316 pF load).
`timescale 1ns/1ps
`celldefine
module onp_xnor2pt3_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A^B);

  specify
    if (B) (A +=> Y) = (0.0210, 0.1155);
    if (!B) (A -=> Y) = (0.1892, 0.0763);
    if (A) (B +=> Y) = (0.0534, 0.1015);
    if (!A) (B -=> Y) = (-0.0117, 0.1258);
  endspecify
endmodule
`endcelldefine
