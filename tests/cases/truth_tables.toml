# keys are the input levels in the order of inputs, values the output level

# Y = !(A1&A2 | B1)
[sg13g2_a21oi_1]
inputs = ["A1", "A2", "B1"]

[sg13g2_a21oi_1.Y]
000 = 1
001 = 0
010 = 1
011 = 0
100 = 1
101 = 0
110 = 0
111 = 0

# X = S ? A1 : A0
[sg13g2_mux2_1]
inputs = ["A0", "A1", "S"]

[sg13g2_mux2_1.X]
000 = 0
001 = 0
010 = 0
011 = 1
100 = 1
101 = 0
110 = 1
111 = 1

# Y = !(A^B)
[sg13g2_xnor2_1]
inputs = ["A", "B"]

[sg13g2_xnor2_1.Y]
00 = 1
01 = 0
10 = 0
11 = 1

# Y = !(A|B|C)
[sg13g2_nor3_2]
inputs = ["A", "B", "C"]

[sg13g2_nor3_2.Y]
000 = 1
001 = 0
010 = 0
011 = 0
100 = 0
101 = 0
110 = 0
111 = 0

# Z = A while TE_B is 0, floating while TE_B is 1
[sg13g2_ebufn_2]
inputs = ["A", "TE_B"]

[sg13g2_ebufn_2.Z]
00 = 0
01 = "Z"
10 = 1
11 = "Z"

# X = A
[sg13g2_buf_8]
inputs = ["A"]

[sg13g2_buf_8.X]
0 = 0
1 = 1

# Y = !A
[sg13g2_inv_1]
inputs = ["A"]

[sg13g2_inv_1.Y]
0 = 1
1 = 0

# Y = !(A&B)
[sg13g2_nand2_1]
inputs = ["A", "B"]

[sg13g2_nand2_1.Y]
00 = 1
01 = 1
10 = 1
11 = 0
