// Written by onpitch verilog (make views) from the cell's declared logic and the
// typical Liberty. Each path delay is the Liberty table's value at its middle point
// (0.3294 ns input transition, 0.0648 pF load).
`timescale 1ns/1ps
`celldefine
module onp_fa28 (A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;

  assign S = A^B^CI;

  specify
    if ((!B & !CI) | (B & CI)) (A +=> S) = (0.9144, 0.6655);
    if ((!B & CI) | (B & !CI)) (A -=> S) = (1.0446, 0.7550);
    if ((!A & !CI) | (A & CI)) (B +=> S) = (0.9339, 0.6888);
    if ((!A & CI) | (A & !CI)) (B -=> S) = (1.0435, 0.7497);
    if ((!A & !B) | (A & B)) (CI +=> S) = (0.9244, 0.6816);
    if ((!A & B) | (A & !B)) (CI -=> S) = (1.0522, 0.7582);
  endspecify
  assign CO = A&B | CI&(A|B);

  specify
    if ((!B & CI) | (B & !CI)) (A +=> CO) = (0.9377, 0.6876);
    if ((!A & CI) | (A & !CI)) (B +=> CO) = (0.9398, 0.6923);
    if ((!A & B) | (A & !B)) (CI +=> CO) = (0.9387, 0.6926);
  endspecify
endmodule
`endcelldefine
