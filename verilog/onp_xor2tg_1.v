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
    if (!B) (A +=> Y) = (0.4042, 0.3948);
    if (B) (A -=> Y) = (0.4515, 0.3846);
    if (!A) (B +=> Y) = (0.4540, 0.4186);
    if (A) (B -=> Y) = (0.4434, 0.4012);
  endspecify
endmodule
`endcelldefine
