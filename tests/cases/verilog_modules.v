`timescale 1ns/10ps
`celldefine
module negative_ff (Q, Q_N, CLK, D, RN, SE, SD);
	output Q, Q_N;
	input CLK, D, RN, SE, SD;
	reg notifier;
	wire delayed_CLK, delayed_D, picked, int_IQ;

	pick (picked, delayed_D, SD, SE);
	neg_dff_rn (int_IQ, delayed_CLK, picked, RN);
	buf (Q, int_IQ);
	nor (Q_N, int_IQ, 1'b0);

	specify
		(negedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (negedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
`endcelldefine

module two_stores (Q, CLK, D);
	output Q;
	input CLK, D;
	wire middle;

	neg_dff_rn (middle, CLK, D, 1'b1);
	neg_dff_rn (Q, CLK, middle, 1'b1);
endmodule

module no_direction (Q, CLK, D);
	output Q;
	input CLK;
	neg_dff_rn (Q, CLK, D, 1'b1);
endmodule

module never_stores (Q, CLK, D);
	output Q;
	input CLK, D;
	hold (Q, CLK, D);
endmodule

module three_state_clock (Q, CLK, D, E);
	output Q;
	input CLK, D, E;
	wire gated;
	bufif1 (gated, CLK, E);
	neg_dff_rn (Q, gated, D, 1'b1);
endmodule

module gate_loop (Q, CLK, D);
	output Q;
	input CLK, D;
	wire first, second;
	nand (first, CLK, second);
	nand (second, D, first);
	neg_dff_rn (Q, first, D, 1'b1);
endmodule

module undriven (Q, CLK, D);
	output Q;
	input CLK, D;
	neg_dff_rn (Q, CLK, floating, 1'b1);
endmodule

module short_gate (Q, CLK, D);
	output Q;
	input CLK, D;
	neg_dff_rn (Q, CLK, D);
endmodule

module combinational (Y, A, B);
	output Y;
	input A, B;
	xnor (Y, A, B);
endmodule

module unparsed (Q, CLK, D);
	output Q;
	input CLK, D;
	wire int_IQ;

	neg_dff_rn (int_IQ, CLK, D, 1'b1);
	assign Q = int_IQ;
endmodule
