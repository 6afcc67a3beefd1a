module dp8 (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [1:0] op,
    input  wire       carry_in,
    input  wire [7:0] a,
    input  wire [7:0] b,
    output reg  [7:0] y,
    output reg        carry_out,
    output reg        equal,
    output reg        parity,
    output reg        zero
);

    localparam ADD = 2'd0, SUBTRACT = 2'd1, XOR = 2'd2, XNOR = 2'd3;

    // Input registers
    reg [7:0] a_q, b_q;
    reg [1:0] op_q;
    reg       carry_in_q;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            a_q        <= 8'd0;
            b_q        <= 8'd0;
            op_q       <= ADD;
            carry_in_q <= 1'b0;
        end else begin
            a_q        <= a;
            b_q        <= b;
            op_q       <= op;
            carry_in_q <= carry_in;
        end

    // Propagate and equality from our row cells
    // Every output feeds kit gates only, which restore the stated swings of the 3T XOR and XNOR at the
    // sign-off corners, tt at 25 C and ss at 125 C, and not on a slow die at 1.08 V and 25 C.
    wire [7:0] different, same;

    onp_xor2_1     xor_0  (.A(a_q[0]), .B(b_q[0]), .Y(different[0]));
    onp_xor2tg_1   xor_1  (.A(a_q[1]), .B(b_q[1]), .Y(different[1]));
    onp_xor2pt3_1  xor_2  (.A(a_q[2]), .B(b_q[2]), .Y(different[2]));
    onp_xor2_1     xor_3  (.A(a_q[3]), .B(b_q[3]), .Y(different[3]));
    onp_xor2tg_1   xor_4  (.A(a_q[4]), .B(b_q[4]), .Y(different[4]));
    onp_xor2pt3_1  xor_5  (.A(a_q[5]), .B(b_q[5]), .Y(different[5]));
    onp_xor2_1     xor_6  (.A(a_q[6]), .B(b_q[6]), .Y(different[6]));
    onp_xor2tg_1   xor_7  (.A(a_q[7]), .B(b_q[7]), .Y(different[7]));

    onp_xnor2_1    xnor_0 (.A(a_q[0]), .B(b_q[0]), .Y(same[0]));
    onp_xnor2_1    xnor_1 (.A(a_q[1]), .B(b_q[1]), .Y(same[1]));
    onp_xnor2pt3_1 xnor_2 (.A(a_q[2]), .B(b_q[2]), .Y(same[2]));
    onp_xnor2_1    xnor_3 (.A(a_q[3]), .B(b_q[3]), .Y(same[3]));
    onp_xnor2_1    xnor_4 (.A(a_q[4]), .B(b_q[4]), .Y(same[4]));
    onp_xnor2pt3_1 xnor_5 (.A(a_q[5]), .B(b_q[5]), .Y(same[5]));
    onp_xnor2_1    xnor_6 (.A(a_q[6]), .B(b_q[6]), .Y(same[6]));
    onp_xnor2_1    xnor_7 (.A(a_q[7]), .B(b_q[7]), .Y(same[7]));

    // Sum and difference
    // a - b is a + ~b + 1, whose propagate a ^ ~b is the XNOR output.
    wire [8:0] sum_carry, difference_carry;
    wire [7:0] sum, difference;

    assign sum_carry[0]          = carry_in_q;
    assign sum_carry[8:1]        = (a_q & b_q) | (different & sum_carry[7:0]);
    assign sum                   = different ^ sum_carry[7:0];
    assign difference_carry[0]   = 1'b1;
    assign difference_carry[8:1] = (a_q & ~b_q) | (same & difference_carry[7:0]);
    assign difference            = same ^ difference_carry[7:0];

    // Carry out of the sum or the difference from our 2T mux
    // Its inputs come from kit gates and a flip-flop at full swing, and its output feeds kit gates only.
    wire carry_selected;

    onp_mux2pt2_1 carry_mux (.D0(sum_carry[8]), .D1(difference_carry[8]), .S(op_q[0]), .Y(carry_selected));

    // Result
    reg [7:0] result;
    reg       result_carry;

    always @* begin
        result_carry = 1'b0;
        case (op_q)
            ADD:      {result_carry, result} = {carry_selected, sum};
            SUBTRACT: {result_carry, result} = {carry_selected, difference};
            XOR:      result = different;
            default:  result = same;
        endcase
    end

    // Output registers
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            y         <= 8'd0;
            carry_out <= 1'b0;
            equal     <= 1'b0;
            parity    <= 1'b0;
            zero      <= 1'b0;
        end else begin
            y         <= result;
            carry_out <= result_carry;
            equal     <= &same;
            parity    <= ^different;
            zero      <= ~|result;
        end

endmodule
