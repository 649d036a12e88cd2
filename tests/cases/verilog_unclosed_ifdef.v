`ifdef SOMETHING
module hidden (Y, A);
	output Y;
	input A;
	not (Y, A);
endmodule
