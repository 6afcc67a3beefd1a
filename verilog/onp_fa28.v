// Written by onpitch verilog (make views) from the cell's declared logic and the
// typical Liberty. Each path delay is the Liberty table's value at its middle point
// (0.489 ns input transition, 0.0448 pF load).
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
    if ((!B & !CI) | (B & CI)) (A +=> S) = (0.7536, 0.5900);
    if ((!B & CI) | (B & !CI)) (A -=> S) = (0.8884, 0.6917);
    if ((!A & !CI) | (A & CI)) (B +=> S) = (0.7780, 0.6213);
    if ((!A & CI) | (A & !CI)) (B -=> S) = (0.8957, 0.6894);
    if ((!A & !B) | (A & B)) (CI +=> S) = (0.7706, 0.6205);
    if ((!A & B) | (A & !B)) (CI -=> S) = (0.9019, 0.6951);
  endspecify
  assign CO = A&B | CI&(A|B);

  specify
    if ((!B & CI) | (B & !CI)) (A +=> CO) = (0.7865, 0.6237);
    if ((!A & CI) | (A & !CI)) (B +=> CO) = (0.7927, 0.6372);
    if ((!A & B) | (A & !B)) (CI +=> CO) = (0.7903, 0.6363);
  endspecify
endmodule
`endcelldefine
