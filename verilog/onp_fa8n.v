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
    if ((!B & !CI) | (B & CI)) (A +=> S) = (1.0896, 2.0060);
    if ((!B & CI) | (B & !CI)) (A -=> S) = (1.0840, 1.8271);
    if ((!A & !CI) | (A & CI)) (B +=> S) = (1.1473, 1.9655);
    if ((!A & CI) | (A & !CI)) (B -=> S) = (1.0398, 1.9440);
    if ((!A & !B) | (A & B)) (CI +=> S) = (0.6132, 0.5187);
    if ((!A & B) | (A & !B)) (CI -=> S) = (0.8458, 1.4674);
  endspecify
  assign CO = A&B | CI&(A|B);

  specify
    if ((!B & CI) | (B & !CI)) (A +=> CO) = (0.4536, 0.4388);
    if ((!A & CI) | (A & !CI)) (B +=> CO) = (0.5593, 0.4216);
    if ((!A & B) | (A & !B)) (CI +=> CO) = (0.0366, 0.1413);
  endspecify
endmodule
`endcelldefine
