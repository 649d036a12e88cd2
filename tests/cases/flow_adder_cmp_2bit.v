module adder_cmp (
    input  wire [1:0] a,
    input  wire [1:0] b,
    input  wire       carry_in,
    input  wire [1:0] select,
    output wire [1:0] result,
    output wire       carry_out,
    output wire       a_less,
    output wire       a_equal
);

    // adder
    wire [2:0] sum = {1'b0, a} + {1'b0, b} + {2'd0, carry_in};
    assign carry_out = sum[2];

    // comparator
    assign a_less  = a < b;
    assign a_equal = a == b;

    // 4:1 multiplexer tree
    wire [1:0] low  = select[0] ? a ^ b : sum[1:0];
    wire [1:0] high = select[0] ? b : a & b;
    assign result = select[1] ? high : low;

endmodule
