// Written by onpitch verilog (make views) from the cell's declared logic and the
// typical Liberty. Each path delay is the Liberty table's value at its middle point
// (0.489 ns input transition, 0.0448 pF load on S, 0.00464 pF load on CO).
`timescale 1ns/1ps
`celldefine
module onp_fa8n (A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;

  assign S = A^B^CI;

  specify
    if ((!B & !CI) | (B & CI)) (A +=> S) = (0.9609, 0.9511);
    if ((!B & CI) | (B & !CI)) (A -=> S) = (1.1338, 0.7794);
    if ((!A & !CI) | (A & CI)) (B +=> S) = (1.0908, 0.9043);
    if ((!A & CI) | (A & !CI)) (B -=> S) = (1.0906, 0.9096);
    if ((!A & !B) | (A & B)) (CI +=> S) = (0.6476, 0.5339);
    if ((!A & B) | (A & !B)) (CI -=> S) = (0.8543, 0.5435);
  endspecify
  assign CO = A&B | CI&(A|B);

  specify
    if ((!B & CI) | (B & !CI)) (A +=> CO) = (0.3801, 0.5867);
    if ((!A & CI) | (A & !CI)) (B +=> CO) = (0.6390, 0.4592);
    if ((!A & B) | (A & !B)) (CI +=> CO) = (0.0373, 0.1421);
  endspecify
endmodule
`endcelldefine
