// Icarus testbench of the array's operand bench
`timescale 1ns/1ps
module rca8_tb;
    reg [16:0] operands [0:4095];
    reg [7:0] a, b;
    reg carry_in;
    wire [7:0] s;
    wire carry_out;
    integer count, index;

    rca8_ref reference (.A(a), .B(b), .CI(carry_in), .S(s), .CO(carry_out));

    initial begin
        if (!$value$plusargs("count=%d", count) || count < 1 || count > 4096)
            $fatal(1, "give +count=N, N from 1 to 4096");

        // One {CI, B, A} word a line, in the folder where vvp runs
        $readmemh("operands.hex", operands, 0, count - 1);

        for (index = 0; index < count; index = index + 1) begin
            {carry_in, b, a} = operands[index];
            #1 $display("%h %h %h %h %h", a, b, carry_in, s, carry_out);
        end
        $finish(0);
    end
endmodule
