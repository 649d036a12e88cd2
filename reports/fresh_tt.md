Written by `agedlib fresh-report` on commit d35b3cf, from the sign-off's report.json (signoff 1.6c, verdict OPEN) and models/reference.tt.csv of the same run, and from the release and enable figures of the library build that the sign-off judged.

# Fresh tt library against the kit and ngspice

The sign-off compares every delay and slew entry of the written `tt` library that lies inside the kit's own index with the kit's table of the same arc, and re-simulates one grid point and one point between grid points of every delay and slew table in ngspice. Both sets are read back here.

| figure | value | limit |
|---|---|---|
| kit median error, plain netlists | 3.10 % | 25 % |
| entries compared with the kit | 14010 | |
| kit median error of the constraint tables, not judged by the sign-off | 4.25 % over 176 entries | |
| delay and slew items re-simulated | 348 | |
| items failed | 20 | 0 |
| failed items on the list of unmet figures | 20 | |
| worst item error | 44.35 % (sg13g2_ebufn_2/tt/slew/TE_B-Z~neg/fall) | 5 % or 2 ps |

## Error against the kit's tables

Relative difference of each entry from the kit's value, by cell.

| cell | entries | median | largest |
|---|---|---|---|
| sg13g2_a21oi_1 | 2656 | 3.51 % | 22.0 % |
| sg13g2_buf_8 | 252 | 5.94 % | 27.5 % |
| sg13g2_dfrbpq_1 | 294 | 1.52 % | 8.9 % |
| sg13g2_dlhq_1 | 588 | 1.13 % | 9.8 % |
| sg13g2_ebufn_2 | 2156 | 6.76 % | 308.4 % |
| sg13g2_inv_1 | 360 | 5.42 % | 21.0 % |
| sg13g2_mux2_1 | 2436 | 1.69 % | 32.6 % |
| sg13g2_nand2_1 | 1360 | 4.25 % | 22.5 % |
| sg13g2_nor3_2 | 2072 | 4.65 % | 26.5 % |
| sg13g2_xnor2_1 | 1836 | 1.70 % | 19.7 % |

```
   [0, 1) % | ###################################      2929
   [1, 2) % | ##############################           2555
   [2, 5) % | ######################################## 3388
  [5, 10) % | ###################################      2935
 [10, 25) % | ######################                   1856
 [25, 50) % | ###                                      291
[50, inf) % | #                                        56
```

## Error against ngspice

Distance of each re-simulated table entry from the ngspice result (from the range over side states, for a group without `when`).

```
[0, 0.5) % | ######################################## 247
[0.5, 1) % | ######                                   35
  [1, 2) % | #####                                    31
  [2, 3) % | ##                                       11
  [3, 4) % | #                                        4
  [4, 5) % |                                          0
[5, inf) % | ###                                      20
```

| item | table | ngspice | error | on the list of unmet figures |
|---|---|---|---|---|
| sg13g2_ebufn_2/tt/slew/TE_B-Z~neg/fall | 17.38 ps | 31.24 to 31.27 ps | 44.35 % | yes |
| sg13g2_ebufn_2/tt/delay/TE_B-Z@A/rise/between | 100.84 ps | 163.34 to 163.73 ps | 38.26 % | yes |
| sg13g2_ebufn_2/tt/slew/TE_B-Z@!A/fall/between | 35.23 ps | 48.67 to 48.73 ps | 27.61 % | yes |
| sg13g2_ebufn_2/tt/slew/TE_B-Z@A/rise/between | 184.99 ps | 227.95 to 228.23 ps | 18.85 % | yes |
| sg13g2_ebufn_2/tt/slew/TE_B-Z~neg/rise | 124.93 ps | 149.58 to 149.72 ps | 16.48 % | yes |
| sg13g2_ebufn_2/tt/slew/TE_B-Z~neg/fall/between | 71.01 ps | 84.68 to 84.75 ps | 16.14 % | yes |
| sg13g2_ebufn_2/tt/delay/TE_B-Z~neg/rise | 158.17 ps | 184.72 to 184.85 ps | 14.38 % | yes |
| sg13g2_ebufn_2/tt/slew/A-Z@!TE_B/rise/between | 155.99 ps | 179.39 ps | 13.04 % | yes |
| sg13g2_ebufn_2/tt/slew/TE_B-Z@!A/fall | 94.81 ps | 108.19 to 108.28 ps | 12.37 % | yes |
| sg13g2_ebufn_2/tt/delay/TE_B-Z~neg/fall | 78.86 ps | 89.74 to 89.86 ps | 12.12 % | yes |

## Aged corners against ngspice

The sign-off re-simulates the aged libraries on the aged netlists in the same way.

| corner | items | failed | failed and listed | worst item error |
|---|---|---|---|---|
| tt_sp50_a10 | 312 | 18 | 18 | 29.08 % (sg13g2_ebufn_2/tt_sp50_a10/slew/TE_B-Z~neg/fall) |

## Three-state outputs

The enable tables start from the operating point of the disabled driver with the output held at the other rail. After a bus hand-over the node between the series output devices is still charged, so the enable is faster the shorter the next driver held the output. The enable after 1 ns, 20 ns and 1 us of bus hold stands beside the table at the smallest and the largest slew and the smallest load, as a figure for hold checks.

| state | slew (ns) | load (pF) | table (ps) | 1 ns hold (ps) | 20 ns hold (ps) | 1 us hold (ps) |
|---|---|---|---|---|---|---|
| sg13g2_ebufn_2/TE_B->Z/!A/three_state_enable | 0.0186 | 0.00666163 | 50.03 | 48.17 | 48.93 | 49.80 |
| sg13g2_ebufn_2/TE_B->Z/!A/three_state_enable | 2.5074 | 0.00666163 | 218.77 | 207.19 | 211.38 | 217.26 |
| sg13g2_ebufn_2/TE_B->Z/A/three_state_enable | 0.0186 | 0.00666163 | 30.84 | 29.27 | 29.99 | 30.73 |
| sg13g2_ebufn_2/TE_B->Z/A/three_state_enable | 2.5074 | 0.00666163 | -188.59 | -218.52 | -204.67 | -190.48 |

The release tables hold the delay from the enable input's threshold to the moment the driver current falls to 10 % of its value before the edge, with the output tied to the opposite rail as the next driver holds it, and the transition tables hold the same delay. Each table is re-simulated in a deck of one instance and one slew at the smallest and the largest grid slew and at the midpoint of the last interval. The delay with the output held at half the supply and the fall time of the driver current from 80 % to 20 % are figures, not checks.

| figure | value | limit |
|---|---|---|
| release entries re-simulated | 24 | |
| entries beyond the bound | 0 | 0 |
| worst entry | 2.80 ps against 10.06 ps (sg13g2_ebufn_2/TE_B->Z/!A cell_rise at 1.8852 ns) | 5 % or 2 ps |

| group | table | slew (ns) | table (ps) | re-simulated (ps) | error (ps) | bound (ps) | half supply (ps) | current fall (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_2/TE_B->Z/!A | cell_rise | 0.0186 | 38.67 | 38.67 | 0.00 | 2.00 | 39.18 | 11.88 |
| sg13g2_ebufn_2/TE_B->Z/!A | cell_rise | 1.8852 | 198.45 | 201.25 | 2.80 | 10.06 | 202.72 | 143.93 |
| sg13g2_ebufn_2/TE_B->Z/!A | cell_rise | 2.5074 | 224.70 | 224.70 | 0.00 | 11.23 | 226.49 | 175.07 |
| sg13g2_ebufn_2/TE_B->Z/A | cell_fall | 0.0186 | 24.62 | 24.62 | 0.00 | 2.00 | 25.51 | 19.60 |
| sg13g2_ebufn_2/TE_B->Z/A | cell_fall | 1.8852 | 82.30 | 82.32 | 0.02 | 4.12 | 106.21 | 914.47 |
| sg13g2_ebufn_2/TE_B->Z/A | cell_fall | 2.5074 | 103.05 | 103.05 | 0.00 | 5.15 | 134.66 | 1214.50 |
| sg13g2_ebufn_2/TE_B->Z/default | cell_rise | 0.0186 | 38.67 | 38.67 | 0.00 | 2.00 | 39.18 | 11.88 |
| sg13g2_ebufn_2/TE_B->Z/default | cell_rise | 1.8852 | 198.45 | 201.25 | 2.80 | 10.06 | 202.72 | 143.93 |
| sg13g2_ebufn_2/TE_B->Z/default | cell_rise | 2.5074 | 224.70 | 224.70 | 0.00 | 11.23 | 226.49 | 175.07 |
| sg13g2_ebufn_2/TE_B->Z/default | cell_fall | 0.0186 | 24.62 | 24.62 | 0.00 | 2.00 | 25.51 | 19.60 |
| sg13g2_ebufn_2/TE_B->Z/default | cell_fall | 1.8852 | 82.30 | 82.32 | 0.02 | 4.12 | 106.21 | 914.47 |
| sg13g2_ebufn_2/TE_B->Z/default | cell_fall | 2.5074 | 103.05 | 103.05 | 0.00 | 5.15 | 134.66 | 1214.50 |

The transition rows equal the delay rows and are left out of the table above.
