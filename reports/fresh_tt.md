Written by `agedlib fresh-report` on commit c8eca07, from the sign-off's report.json (signoff 1.6c, verdict PASS) and models/reference.tt.csv of the same run.

# Fresh tt library against the kit and ngspice

The sign-off compares every delay and slew entry of the written `tt` library that lies inside the kit's own index with the kit's table of the same arc, and re-simulates one grid point and one point between grid points of every delay and slew table in ngspice. Both sets are read back here.

| figure | value | limit |
|---|---|---|
| kit median error, plain netlists | 2.95 % | 25 % |
| entries compared with the kit | 10020 | |
| delay and slew items re-simulated | 248 | |
| items failed | 0 | 0 |
| worst item error | 2.30 % (sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/rise/between) | 5 % or 2 ps |

## Error against the kit's tables

Relative difference of each entry from the kit's value, by cell.

| cell | entries | median | largest |
|---|---|---|---|
| sg13g2_a21oi_1 | 2048 | 3.76 % | 22.0 % |
| sg13g2_buf_8 | 252 | 5.94 % | 27.5 % |
| sg13g2_ebufn_2 | 1544 | 7.40 % | 132.5 % |
| sg13g2_inv_1 | 360 | 5.42 % | 21.0 % |
| sg13g2_mux2_1 | 2436 | 1.69 % | 32.6 % |
| sg13g2_nand2_1 | 648 | 4.00 % | 22.5 % |
| sg13g2_nor3_2 | 1004 | 4.62 % | 26.5 % |
| sg13g2_xnor2_1 | 1728 | 1.65 % | 19.7 % |

```
          0 to 1 % | #####################################    2177
          1 to 2 % | ################################         1894
          2 to 5 % | ######################################## 2332
         5 to 10 % | #################################        1911
        10 to 25 % | ####################                     1173
        25 to 50 % | ########                                 446
     50 % and over | #                                        87
```

## Error against ngspice

Distance of each re-simulated table entry from the ngspice result (from the range over side states, for a group without `when`).

```
        0 to 0.5 % | ######################################## 198
        0.5 to 1 % | #####                                    23
          1 to 2 % | #####                                    23
          2 to 3 % | #                                        4
          3 to 4 % |                                          0
          4 to 5 % |                                          0
      5 % and over |                                          0
```

| item | table | ngspice | error |
|---|---|---|---|
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/rise/between | 897.77 ps | 918.94 ps | 2.30 % |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/fall/between | 40.01 ps | 40.93 ps | 2.26 % |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/fall/between | 162.16 ps | 165.85 ps | 2.23 % |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/rise/between | 741.12 ps | 757.20 ps | 2.12 % |
| sg13g2_xnor2_1/tt/delay/B-Y/rise/between | 107.49 ps | 100.97 to 105.44 ps | 1.95 % |
| sg13g2_nor3_2/tt/slew/C-Y/fall/between | 88.66 ps | 90.38 ps | 1.91 % |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/fall/between | 132.31 ps | 134.89 ps | 1.91 % |
| sg13g2_nor3_2/tt/slew/A-Y/fall/between | 303.37 ps | 297.86 ps | 1.85 % |
| sg13g2_buf_8/tt/slew/A-X/fall/between | 89.83 ps | 91.51 ps | 1.84 % |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/rise/between | 407.90 ps | 415.43 ps | 1.81 % |
