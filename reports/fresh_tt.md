Written by `agedlib fresh-report` on commit b4be774, from the sign-off's report.json (signoff 1.6c, verdict OPEN) and models/reference.tt.csv of the same run.

# Fresh tt library against the kit and ngspice

The sign-off compares every delay and slew entry of the written `tt` library that lies inside the kit's own index with the kit's table of the same arc, and re-simulates one grid point and one point between grid points of every delay and slew table in ngspice. Both sets are read back here.

| figure | value | limit |
|---|---|---|
| kit median error, plain netlists | 2.59 % | 25 % |
| entries compared with the kit | 8476 | |
| delay and slew items re-simulated | 224 | |
| items failed | 0 | 0 |
| worst item error | 2.30 % (sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/rise/between) | 5 % or 2 ps |

## Error against the kit's tables

Relative difference of each entry from the kit's value, by cell.

| cell | entries | median | largest |
|---|---|---|---|
| sg13g2_a21oi_1 | 2048 | 3.76 % | 22.0 % |
| sg13g2_buf_8 | 252 | 5.94 % | 27.5 % |
| sg13g2_inv_1 | 360 | 5.38 % | 20.9 % |
| sg13g2_mux2_1 | 2436 | 1.70 % | 32.6 % |
| sg13g2_nand2_1 | 648 | 4.00 % | 22.4 % |
| sg13g2_nor3_2 | 1004 | 4.62 % | 26.3 % |
| sg13g2_xnor2_1 | 1728 | 1.66 % | 19.7 % |

```
          0 to 1 % | #####################################    1925
          1 to 2 % | #################################        1731
          2 to 5 % | ######################################## 2075
         5 to 10 % | ##################################       1751
        10 to 25 % | ##################                       958
        25 to 50 % | #                                        36
     50 % and over |                                          0
```

## Error against ngspice

Distance of each re-simulated table entry from the ngspice result (from the range over side states, for a group without `when`).

```
        0 to 0.5 % | ######################################## 180
        0.5 to 1 % | ####                                     17
          1 to 2 % | #####                                    23
          2 to 3 % | #                                        4
          3 to 4 % |                                          0
          4 to 5 % |                                          0
      5 % and over |                                          0
```

| item | table | ngspice | error |
|---|---|---|---|
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/rise/between | 897.77 ps | 918.94 ps | 2.30 % |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/fall/between | 162.15 ps | 165.85 ps | 2.23 % |
| sg13g2_mux2_1/tt/slew/A1-X@!A0&S/fall/between | 40.04 ps | 40.93 ps | 2.19 % |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/rise/between | 741.02 ps | 757.19 ps | 2.14 % |
| sg13g2_xnor2_1/tt/delay/B-Y/rise/between | 107.49 ps | 100.97 to 105.44 ps | 1.94 % |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/fall/between | 132.32 ps | 134.89 ps | 1.90 % |
| sg13g2_buf_8/tt/slew/A-X/fall/between | 89.82 ps | 91.51 ps | 1.86 % |
| sg13g2_nor3_2/tt/slew/A-Y/fall/between | 303.33 ps | 297.86 ps | 1.83 % |
| sg13g2_mux2_1/tt/delay/A0-X@A1&!S/rise/between | 407.89 ps | 415.43 ps | 1.81 % |
| sg13g2_nor3_2/tt/delay/C-Y/fall/between | 100.69 ps | 102.55 ps | 1.81 % |
