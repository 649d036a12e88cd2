module unended (Y, A);
	output Y;
	input A;
	not (Y, A)
endmodule
