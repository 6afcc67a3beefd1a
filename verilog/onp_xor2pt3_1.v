// Written by onpitch verilog (make views) from the cell's declared logic and the
// typical Liberty. Each path delay is the Liberty table's value at its middle point
// (0.3294 ns input transition, 0.0648 pF load).
`timescale 1ns/1ps
`celldefine
module onp_xor2pt3_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = A^B;

  specify
    if (!B) (A +=> Y) = (0.5393, 0.6830);
    if (B) (A -=> Y) = (0.4239, 0.5257);
    if (!A) (B +=> Y) = (0.4373, 0.8134);
    if (A) (B -=> Y) = (0.5369, 0.0875);
  endspecify
endmodule
`endcelldefine
