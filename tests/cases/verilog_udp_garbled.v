primitive garbled (q, clk, d);
	output q;
	reg q;
	input clk, d;

	table
		(01) 1 2 : ? : 1;
	endtable
endprimitive
