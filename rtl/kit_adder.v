// One-bit full adder, mapped onto the kit's standard cells by kit_adder.ys
module kit_fa (
    input  wire a,
    input  wire b,
    input  wire ci,
    output wire s,
    output wire co
);
    assign {co, s} = a + b + ci;
endmodule
