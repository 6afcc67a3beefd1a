// Written by onpitch verilog (make views) from the cell's declared logic and the
// typical Liberty. Each path delay is the Liberty table's value at its middle point
// (0.3294 ns input transition, 0.00316 pF load).
`timescale 1ns/1ps
`celldefine
module onp_mux2pt2_1 (D0, D1, S, Y);
  input D0;
  input D1;
  input S;
  output Y;

  assign Y = (S&D1)|(~S&D0);

  specify
    if ((!D1 & !S) | (D1 & !S)) (D0 +=> Y) = (0.0953, 0.0482);
    if ((!D0 & S) | (D0 & S)) (D1 +=> Y) = (0.0399, 0.0863);
    if (!D0 & D1) (S +=> Y) = (0.2573, 0.2612);
    if (D0 & !D1) (S -=> Y) = (0.0700, 0.0653);
  endspecify
endmodule
`endcelldefine
