// Behavioural reference of the ripple-carry array, for Icarus and the equivalence proof
module rca8_ref (
    input  wire [7:0] A,
    input  wire [7:0] B,
    input  wire       CI,
    output wire [7:0] S,
    output wire       CO
);
    assign {CO, S} = A + B + CI;
endmodule
