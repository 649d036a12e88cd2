Written by `agedlib fresh-report` on commit d2ba17e, from the sign-off's report.json (signoff 1.6c, verdict OPEN) and models/reference.tt.csv of the same run.

# Fresh tt library against the kit and ngspice

The sign-off compares every delay and slew entry of the written `tt` library that lies inside the kit's own index with the kit's table of the same arc, and re-simulates one grid point and one point between grid points of every delay and slew table in ngspice. Both sets are read back here.

| figure | value | limit |
|---|---|---|
| kit median error, plain netlists | 2.70 % | 25 % |
| entries compared with the kit | 8508 | |
| delay and slew items re-simulated | 224 | |
| items failed | 0 | 0 |
| worst item error | 3.39 % (sg13g2_a21oi_1/tt/delay/A1-Y/rise/between) | 5 % or 2 ps |

## Error against the kit's tables

Relative difference of each entry from the kit's value, by cell.

| cell | entries | median | largest |
|---|---|---|---|
| sg13g2_a21oi_1 | 2048 | 3.74 % | 22.0 % |
| sg13g2_buf_8 | 252 | 5.94 % | 27.5 % |
| sg13g2_inv_1 | 360 | 5.41 % | 20.9 % |
| sg13g2_mux2_1 | 2436 | 1.78 % | 32.6 % |
| sg13g2_nand2_1 | 648 | 4.00 % | 22.5 % |
| sg13g2_nor3_2 | 1036 | 4.75 % | 26.3 % |
| sg13g2_xnor2_1 | 1728 | 1.72 % | 19.7 % |

```
          0 to 1 % | ##################################       1824
          1 to 2 % | ################################         1732
          2 to 5 % | ######################################## 2171
         5 to 10 % | ################################         1762
        10 to 25 % | ##################                       983
        25 to 50 % | #                                        36
     50 % and over |                                          0
```

## Error against ngspice

Distance of each re-simulated table entry from the ngspice result (from the range over side states, for a group without `when`).

```
        0 to 0.5 % | ######################################## 164
        0.5 to 1 % | ######                                   26
          1 to 2 % | ######                                   26
          2 to 3 % | ##                                       7
          3 to 4 % |                                          1
          4 to 5 % |                                          0
      5 % and over |                                          0
```

| item | table | ngspice | error |
|---|---|---|---|
| sg13g2_a21oi_1/tt/delay/A1-Y/rise/between | 211.43 ps | 218.84 ps | 3.39 % |
| sg13g2_mux2_1/tt/delay/A0-X@!A1&!S/fall/between | 497.85 ps | 512.56 ps | 2.87 % |
| sg13g2_xnor2_1/tt/delay/B-Y@A/fall/between | 123.51 ps | 126.94 ps | 2.70 % |
| sg13g2_xnor2_1/tt/delay/B-Y@A/fall | 235.44 ps | 241.45 ps | 2.49 % |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/rise/between | 897.76 ps | 918.91 ps | 2.30 % |
| sg13g2_xnor2_1/tt/delay/B-Y@!A/rise/between | 1176.78 ps | 1203.95 ps | 2.26 % |
| sg13g2_a21oi_1/tt/delay/B1-Y@A1&!A2/fall/between | 162.15 ps | 165.85 ps | 2.23 % |
| sg13g2_a21oi_1/tt/slew/B1-Y@A1&!A2/rise/between | 741.12 ps | 757.40 ps | 2.15 % |
| sg13g2_xnor2_1/tt/delay/B-Y/rise/between | 107.49 ps | 100.97 to 105.44 ps | 1.95 % |
| sg13g2_mux2_1/tt/delay/S-X@A0&!A1/rise/between | 313.26 ps | 319.34 ps | 1.90 % |
