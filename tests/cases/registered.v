module registered (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] data,
    input  wire       load,
    output reg  [7:0] total,
    output reg        above
);

    reg [7:0] data_q;
    reg       load_q;

    // input registers
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            data_q <= 8'd0;
            load_q <= 1'b0;
        end else begin
            data_q <= data;
            load_q <= load;
        end

    // accumulator and compare, registered at the output
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            total <= 8'd0;
            above <= 1'b0;
        end else begin
            total <= load_q ? data_q : total + data_q;
            above <= total > data_q;
        end

endmodule
