module dff_clear (clk, rst_n, a, b, q);
  input clk, rst_n, a, b;
  output reg q;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      q <= 1'b0;
    else
      q <= !(a & b);
endmodule
