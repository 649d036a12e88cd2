`timescale 1ns/10ps
`ifdef _udp_def_test_
`else
`define _udp_def_test_

// captures d on the falling edge of clk, cleared while rn is low
primitive neg_dff_rn (q, clk, d, rn);
	output q;
	reg q;
	input clk, d, rn;

	table
		?    ?  0 : ? : 0;
		(10) 0  1 : ? : 0;
		(10) 1  1 : ? : 1;
		(01) ?  1 : ? : -;
		?    *  1 : ? : -;
		?    ?  (01) : ? : -;
	endtable
endprimitive

primitive hold (q, clk, d);
	output q;
	reg q;
	input clk, d;

	table
		? ? : ? : -;
	endtable
endprimitive

primitive pick (z, a, b, s);
	output z;
	input a, b, s;

	table
		1 ? 0 : 1;
		0 ? 0 : 0;
		? 1 1 : 1;
		? 0 1 : 0;
	endtable
endprimitive
`endif
