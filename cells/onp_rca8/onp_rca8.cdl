* onp_rca8: 8-bit ripple-carry adder, eight onp_fa28 slices between two end-caps
* {CO, S} = A + B + CI, the carry passing from slice to slice on Metal3
.SUBCKT onp_rca8 A[0] A[1] A[2] A[3] A[4] A[5] A[6] A[7] B[0] B[1] B[2] B[3] B[4] B[5] B[6] B[7] CI
+ S[0] S[1] S[2] S[3] S[4] S[5] S[6] S[7] CO VDD VSS
*.PININFO A[0]:I A[1]:I A[2]:I A[3]:I A[4]:I A[5]:I A[6]:I A[7]:I B[0]:I B[1]:I B[2]:I B[3]:I B[4]:I B[5]:I B[6]:I B[7]:I CI:I S[0]:O S[1]:O S[2]:O S[3]:O S[4]:O S[5]:O S[6]:O S[7]:O CO:O VDD:B VSS:B
* Left end-cap joins CI to slice 0, the right one joins slice 7 to CO
XLEFT CI VDD VSS onp_endcap
XBIT0 A[0] B[0] CI S[0] C1 VDD VSS onp_fa28
XBIT1 A[1] B[1] C1 S[1] C2 VDD VSS onp_fa28
XBIT2 A[2] B[2] C2 S[2] C3 VDD VSS onp_fa28
XBIT3 A[3] B[3] C3 S[3] C4 VDD VSS onp_fa28
XBIT4 A[4] B[4] C4 S[4] C5 VDD VSS onp_fa28
XBIT5 A[5] B[5] C5 S[5] C6 VDD VSS onp_fa28
XBIT6 A[6] B[6] C6 S[6] C7 VDD VSS onp_fa28
XBIT7 A[7] B[7] C7 S[7] CO VDD VSS onp_fa28
XRIGHT CO VDD VSS onp_endcap
.ENDS
