// The end-caps pass CI and CO through without logic, so only the slices appear
module onp_rca8 (
    input  wire [7:0] A,
    input  wire [7:0] B,
    input  wire       CI,
    output wire [7:0] S,
    output wire       CO
);
    wire [7:1] carry;

    onp_fa28 xbit0 (.A(A[0]), .B(B[0]), .CI(CI),       .S(S[0]), .CO(carry[1]));
    onp_fa28 xbit1 (.A(A[1]), .B(B[1]), .CI(carry[1]), .S(S[1]), .CO(carry[2]));
    onp_fa28 xbit2 (.A(A[2]), .B(B[2]), .CI(carry[2]), .S(S[2]), .CO(carry[3]));
    onp_fa28 xbit3 (.A(A[3]), .B(B[3]), .CI(carry[3]), .S(S[3]), .CO(carry[4]));
    onp_fa28 xbit4 (.A(A[4]), .B(B[4]), .CI(carry[4]), .S(S[4]), .CO(carry[5]));
    onp_fa28 xbit5 (.A(A[5]), .B(B[5]), .CI(carry[5]), .S(S[5]), .CO(carry[6]));
    onp_fa28 xbit6 (.A(A[6]), .B(B[6]), .CI(carry[6]), .S(S[6]), .CO(carry[7]));
    onp_fa28 xbit7 (.A(A[7]), .B(B[7]), .CI(carry[7]), .S(S[7]), .CO(CO));
endmodule
