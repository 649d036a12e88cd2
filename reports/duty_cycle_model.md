Written by `agedlib duty-study` on commit 1891718, from the fresh library `build/lib/tt/sg13g2_aged_tt.lib` and the workload corners under `build/lib/`, characterised on its frozen index.

# Duty-cycle model

The shift of each delay and transition entry, aged less fresh, is fitted over the eleven workload corners from a signal probability of 0 to 1. The paper's model is `dD(DC) = dD(0.5) * tanh(x^alpha) / tanh(1)` with `x = DC / (1 - DC)`, from Workload Dependent Reliability Timing Analysis Flow, Section II.A, in the form of Activity-Aware Prediction of Critical Paths Aging in FDSOI Technologies, Section III.A. The two-term model adds a falling term, `A_up * tanh(x^a_up) / tanh(1) + A_down * tanh(x^-a_down) / tanh(1)`. Per-point (sc) exponents are fitted for each entry, and worst-case (wc) ones are those of the entry with the largest relative shift at 0.5, applied to its whole table. Each prediction is set against a direct characterisation at 0.05, 0.35, 0.65 and 0.95, which the fit never saw, and so are two predictions without a model, the value at 0.5 held at every duty cycle and the fresh value. The bound is 5 % of the direct value or 2 ps, whichever is larger.

Tables: 124, arcs: 18, entries at each unseen duty cycle: 10048.

## Worst errors

| predictor | worst error | entries beyond the bound | the paper's figure |
|---|---|---|---|
| paper sc | sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.00666163 pF, duty 0.05: +17.74 ps against 2.00 ps | 289 | 2 ps |
| paper wc | sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.00666163 pF, duty 0.05: +17.47 ps against 2.00 ps | 693 | 4 ps |
| two-term sc | sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.00666163 pF, duty 0.05: +5.75 ps against 2.00 ps | 89 |  |
| two-term wc | sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.00666163 pF, duty 0.05: +5.93 ps against 2.00 ps | 94 |  |
| value at 0.5 held | sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.00952412 pF, duty 0.95: +53.68 ps against 2.00 ps | 2994 |  |
| fresh value | sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.00666163 pF, duty 0.05: -196.18 ps against 2.00 ps | 28045 |  |

## By unseen duty cycle

Worst error in ps, median error as a share of the direct shift, and the share of entries where the model's error is smaller than that of the value at 0.5 held.

| duty cycle | paper sc | paper wc | two-term sc | two-term wc | value at 0.5 held | fresh value |
|---|---|---|---|---|---|---|
| 0.05 | 44.82 ps, 8.4 %, beats held 81 % | 82.95 ps, 11.7 %, beats held 64 % | 14.60 ps, 2.8 %, beats held 97 % | 36.58 ps, 3.6 %, beats held 95 % | 119.41 ps, 18.5 % | 561.65 ps, 100.0 % |
| 0.35 | 8.63 ps, 0.6 %, beats held 91 % | 63.44 ps, 2.4 %, beats held 67 % | 13.12 ps, 2.0 %, beats held 85 % | 36.27 ps, 2.0 %, beats held 81 % | 42.85 ps, 6.3 % | 496.13 ps, 100.0 % |
| 0.65 | 9.42 ps, 0.6 %, beats held 86 % | 109.97 ps, 2.2 %, beats held 69 % | 13.28 ps, 2.0 %, beats held 85 % | 32.90 ps, 2.3 %, beats held 82 % | 49.07 ps, 6.4 % | 415.91 ps, 100.0 % |
| 0.95 | 65.17 ps, 8.4 %, beats held 81 % | 165.52 ps, 12.0 %, beats held 70 % | 10.51 ps, 2.9 %, beats held 97 % | 61.55 ps, 3.7 %, beats held 94 % | 213.25 ps, 31.9 % | 281.12 ps, 100.0 % |

## Error histograms

Predicted less direct value in ps, over the four unseen duty cycles.

paper sc:

```
[-inf, -10) ps |                                          213
  [-10, -5) ps |                                          161
   [-5, -2) ps |                                          250
   [-2, -1) ps |                                          236
    [-1, 0) ps | #####                                    2926
     [0, 1) ps | ######################################## 23498
     [1, 2) ps | ########                                 4443
     [2, 5) ps | ########                                 4595
    [5, 10) ps | ####                                     2181
  [10, inf) ps | ###                                      1689
```

paper wc:

```
[-inf, -10) ps | ####                                     1228
  [-10, -5) ps | ####                                     1301
   [-5, -2) ps | #######                                  2275
   [-2, -1) ps | ######                                   2070
    [-1, 0) ps | ####################                     6604
     [0, 1) ps | ######################################## 13005
     [1, 2) ps | ############                             4053
     [2, 5) ps | ##############                           4431
    [5, 10) ps | #########                                2806
  [10, inf) ps | #######                                  2419
```

two-term sc:

```
[-inf, -10) ps |                                          10
  [-10, -5) ps | ##                                       573
   [-5, -2) ps | #######                                  2418
   [-2, -1) ps | ########                                 2957
    [-1, 0) ps | ######################################## 14788
     [0, 1) ps | ##################################       12400
     [1, 2) ps | ########                                 3039
     [2, 5) ps | ########                                 2890
    [5, 10) ps | ###                                      1013
  [10, inf) ps |                                          104
```

two-term wc:

```
[-inf, -10) ps | #                                        374
  [-10, -5) ps | ###                                      978
   [-5, -2) ps | ########                                 3040
   [-2, -1) ps | #########                                3404
    [-1, 0) ps | ######################################## 14477
     [0, 1) ps | ##############################           10680
     [1, 2) ps | #######                                  2611
     [2, 5) ps | ########                                 2951
    [5, 10) ps | ###                                      1194
  [10, inf) ps | #                                        483
```

value at 0.5 held:

```
[-inf, -10) ps | ##################                       2968
  [-10, -5) ps | ###############                          2482
   [-5, -2) ps | #####################                    3563
   [-2, -1) ps | ###############                          2497
    [-1, 0) ps | ######################################## 6685
     [0, 1) ps | ######################################## 6611
     [1, 2) ps | ################                         2750
     [2, 5) ps | #########################                4110
    [5, 10) ps | ##################                       3022
  [10, inf) ps | #################################        5504
```

fresh value:

```
[-inf, -10) ps | ######################################## 26482
  [-10, -5) ps | ########                                 5065
   [-5, -2) ps | #######                                  4775
   [-2, -1) ps | ###                                      1729
    [-1, 0) ps | ##                                       1031
     [0, 1) ps |                                          285
     [1, 2) ps |                                          75
     [2, 5) ps |                                          230
    [5, 10) ps |                                          179
  [10, inf) ps | #                                        341
```

Error as a share of the direct shift, where the direct shift is not zero.

paper sc:

```
    [0, 5) % | ######################################## 22226
   [5, 10) % | #####################                    11528
  [10, 25) % | ##########                               5325
  [25, 50) % | #                                        537
 [50, 100) % |                                          143
[100, 200) % | #                                        362
[200, inf) % |                                          71
```

paper wc:

```
    [0, 5) % | ######################################## 17262
   [5, 10) % | ######################                   9350
  [10, 25) % | ##################                       7648
  [25, 50) % | #########                                3740
 [50, 100) % | ###                                      1473
[100, 200) % | #                                        457
[200, inf) % | #                                        262
```

two-term sc:

```
    [0, 5) % | ######################################## 35492
   [5, 10) % | ####                                     3127
  [10, 25) % | ##                                       1380
  [25, 50) % |                                          86
 [50, 100) % |                                          47
[100, 200) % |                                          40
[200, inf) % |                                          20
```

two-term wc:

```
    [0, 5) % | ######################################## 30011
   [5, 10) % | #########                                6801
  [10, 25) % | ###                                      2510
  [25, 50) % | #                                        610
 [50, 100) % |                                          111
[100, 200) % |                                          85
[200, inf) % |                                          64
```

value at 0.5 held:

```
    [0, 5) % | ################################         8571
   [5, 10) % | ######################################## 10764
  [10, 25) % | ######################################## 10718
  [25, 50) % | ##############                           3746
 [50, 100) % | ###################                      5031
[100, 200) % | ####                                     944
[200, inf) % | ##                                       418
```

fresh value:

```
    [0, 5) % |                                          0
   [5, 10) % |                                          0
  [10, 25) % |                                          0
  [25, 50) % |                                          0
 [50, 100) % |                                          0
[100, 200) % | ######################################## 40192
[200, inf) % |                                          0
```

## Exponents

Per-point exponents of every entry with a shift.

paper alpha, 10022 entries:

```
  [-inf, -1) |                                          34
  [-1, -0.5) |                                          33
[-0.5, -0.2) | ###########################              2355
   [-0.2, 0) | #############################            2570
    [0, 0.2) | ######################################## 3554
  [0.2, 0.5) | #############                            1192
    [0.5, 1) | ##                                       166
      [1, 2) | #                                        64
    [2, inf) | #                                        54
```

two-term a_up, 10043 entries:

```
  [0, 0.2) | ############################             3052
[0.2, 0.5) | ######################################## 4323
  [0.5, 1) | ##################                       1913
    [1, 2) | #####                                    545
    [2, 5) |                                          20
   [5, 10) |                                          23
 [10, inf) | ##                                       167
```

two-term a_down, 10043 entries:

```
  [0, 0.2) | ####################                     2714
[0.2, 0.5) | ######################################## 5445
  [0.5, 1) | ###########                              1446
    [1, 2) | ##                                       233
    [2, 5) |                                          18
   [5, 10) |                                          26
 [10, inf) | #                                        161
```

## Entries whose shift changes sign

1826 entries shift by more than 1 ps of each sign across the family. The paper's single term keeps the sign of the shift at 0.5.

| predictor | worst error on these entries |
|---|---|
| paper sc | sg13g2_nor3_2/Y/C/combinational/!A&!B/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +23.70 ps against 3.71 ps |
| paper wc | sg13g2_nor3_2/Y/C/combinational/!A&!B/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +24.69 ps against 3.71 ps |
| two-term sc | sg13g2_ebufn_2/Z/TE_B/three_state_disable/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: -4.60 ps against 2.49 ps |
| two-term wc | sg13g2_nand2_1/Y/B/combinational/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.65: +20.41 ps against 11.07 ps |
| value at 0.5 held | sg13g2_ebufn_2/Z/TE_B/three_state_disable/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.95: -49.45 ps against 2.00 ps |
| fresh value | sg13g2_ebufn_2/Z/TE_B/three_state_disable/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.35: +137.23 ps against 2.00 ps |

## Arcs left out of a model's output

| row | reason |
|---|---|
| agedlib:sigmoid:paper_sc/sg13g2_a21oi_1/A1-Y | the paper model with per-point exponents misses sg13g2_a21oi_1/Y/A1/combinational/A2&!B1/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +27.67 ps against 11.89 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_a21oi_1/A2-Y | the paper model with per-point exponents misses sg13g2_a21oi_1/Y/A2/combinational/A1&!B1/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +20.71 ps against 13.55 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_a21oi_1/B1-Y | the paper model with per-point exponents misses sg13g2_a21oi_1/Y/B1/combinational/!A1&A2/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +22.46 ps against 5.61 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_buf_8/A-X | the paper model with per-point exponents misses sg13g2_buf_8/X/A/combinational/default/cell_rise at 2.5074 ns, 0.001 pF, duty 0.95: -19.44 ps against 18.18 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_ebufn_2/TE_B-Z/three_state_disable | the paper model with per-point exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_disable/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: -8.09 ps against 2.49 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_ebufn_2/TE_B-Z/three_state_enable | the paper model with per-point exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.00666163 pF, duty 0.05: +17.74 ps against 2.00 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_inv_1/A-Y | the paper model with per-point exponents misses sg13g2_inv_1/Y/A/combinational/default/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +15.18 ps against 5.21 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_mux2_1/A0-X | the paper model with per-point exponents misses sg13g2_mux2_1/X/A0/combinational/A1&!S/cell_rise at 2.5074 ns, 0.001 pF, duty 0.95: -27.24 ps against 19.63 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_mux2_1/A1-X | the paper model with per-point exponents misses sg13g2_mux2_1/X/A1/combinational/A0&S/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: +21.16 ps against 16.03 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_mux2_1/S-X | the paper model with per-point exponents misses sg13g2_mux2_1/X/S/combinational/default/cell_fall at 2.5074 ns, 0.001 pF, duty 0.95: +48.20 ps against 23.26 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_nand2_1/A-Y | the paper model with per-point exponents misses sg13g2_nand2_1/Y/A/combinational/B/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +20.33 ps against 7.92 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_nand2_1/B-Y | the paper model with per-point exponents misses sg13g2_nand2_1/Y/B/combinational/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +19.12 ps against 9.68 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_nor3_2/A-Y | the paper model with per-point exponents misses sg13g2_nor3_2/Y/A/combinational/!B&!C/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +23.36 ps against 10.08 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_nor3_2/B-Y | the paper model with per-point exponents misses sg13g2_nor3_2/Y/B/combinational/!A&!C/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +22.32 ps against 7.50 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_nor3_2/C-Y | the paper model with per-point exponents misses sg13g2_nor3_2/Y/C/combinational/!A&!B/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +23.70 ps against 3.71 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_xnor2_1/A-Y | the paper model with per-point exponents misses sg13g2_xnor2_1/Y/A/combinational/default/cell_rise at 2.5074 ns, 0.0066 pF, duty 0.95: +47.74 ps against 22.42 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_sc/sg13g2_xnor2_1/B-Y | the paper model with per-point exponents misses sg13g2_xnor2_1/Y/B/combinational/A/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: +36.15 ps against 15.15 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_a21oi_1/A1-Y | the paper model with worst-case exponents misses sg13g2_a21oi_1/Y/A1/combinational/A2&!B1/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +35.77 ps against 11.89 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_a21oi_1/A2-Y | the paper model with worst-case exponents misses sg13g2_a21oi_1/Y/A2/combinational/A1&!B1/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +22.18 ps against 13.55 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_a21oi_1/B1-Y | the paper model with worst-case exponents misses sg13g2_a21oi_1/Y/B1/combinational/!A1&A2/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +26.39 ps against 5.61 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_buf_8/A-X | the paper model with worst-case exponents misses sg13g2_buf_8/X/A/combinational/default/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: +22.68 ps against 15.80 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_ebufn_2/A-Z | the paper model with worst-case exponents misses sg13g2_ebufn_2/Z/A/combinational/!TE_B/cell_rise at 2.5074 ns, 0.00666163 pF, duty 0.05: +25.59 ps against 16.98 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_ebufn_2/TE_B-Z/three_state_disable | the paper model with worst-case exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_disable/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: -8.09 ps against 2.49 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_ebufn_2/TE_B-Z/three_state_enable | the paper model with worst-case exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.00666163 pF, duty 0.05: +17.47 ps against 2.00 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_inv_1/A-Y | the paper model with worst-case exponents misses sg13g2_inv_1/Y/A/combinational/default/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +15.18 ps against 5.21 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_mux2_1/A0-X | the paper model with worst-case exponents misses sg13g2_mux2_1/X/A0/combinational/A1&!S/cell_rise at 2.5074 ns, 0.001 pF, duty 0.95: -29.03 ps against 19.63 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_mux2_1/A1-X | the paper model with worst-case exponents misses sg13g2_mux2_1/X/A1/combinational/A0&S/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: +33.87 ps against 16.03 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_mux2_1/S-X | the paper model with worst-case exponents misses sg13g2_mux2_1/X/S/combinational/default/cell_rise at 1.263 ns, 0.001 pF, duty 0.95: +23.28 ps against 16.48 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_nand2_1/A-Y | the paper model with worst-case exponents misses sg13g2_nand2_1/Y/A/combinational/B/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +20.33 ps against 7.92 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_nand2_1/B-Y | the paper model with worst-case exponents misses sg13g2_nand2_1/Y/B/combinational/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +25.42 ps against 9.68 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_nor3_2/A-Y | the paper model with worst-case exponents misses sg13g2_nor3_2/Y/A/combinational/!B&!C/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +23.51 ps against 10.08 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_nor3_2/B-Y | the paper model with worst-case exponents misses sg13g2_nor3_2/Y/B/combinational/!A&!C/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +23.33 ps against 7.50 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_nor3_2/C-Y | the paper model with worst-case exponents misses sg13g2_nor3_2/Y/C/combinational/!A&!B/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +24.69 ps against 3.71 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_xnor2_1/A-Y | the paper model with worst-case exponents misses sg13g2_xnor2_1/Y/A/combinational/default/cell_rise at 2.5074 ns, 0.0066 pF, duty 0.95: +47.74 ps against 22.42 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_xnor2_1/B-Y | the paper model with worst-case exponents misses sg13g2_xnor2_1/Y/B/combinational/!A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: +24.54 ps against 9.43 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_sc/sg13g2_ebufn_2/TE_B-Z/three_state_disable | the two-term model with per-point exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_disable/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: -4.60 ps against 2.49 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_sc/sg13g2_ebufn_2/TE_B-Z/three_state_enable | the two-term model with per-point exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.00666163 pF, duty 0.05: +5.75 ps against 2.00 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_wc/sg13g2_a21oi_1/A1-Y | the two-term model with worst-case exponents misses sg13g2_a21oi_1/Y/A1/combinational/A2&!B1/cell_fall at 2.5074 ns, 0.001 pF, duty 0.95: +15.40 ps against 14.79 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_wc/sg13g2_a21oi_1/B1-Y | the two-term model with worst-case exponents misses sg13g2_a21oi_1/Y/B1/combinational/!A1&!A2/cell_fall at 2.5074 ns, 0.001 pF, duty 0.95: -12.56 ps against 8.82 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_wc/sg13g2_ebufn_2/TE_B-Z/three_state_disable | the two-term model with worst-case exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_disable/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: -4.60 ps against 2.49 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_wc/sg13g2_ebufn_2/TE_B-Z/three_state_enable | the two-term model with worst-case exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.00666163 pF, duty 0.05: +5.93 ps against 2.00 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_wc/sg13g2_nand2_1/B-Y | the two-term model with worst-case exponents misses sg13g2_nand2_1/Y/B/combinational/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.65: +20.41 ps against 11.07 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_wc/sg13g2_xnor2_1/B-Y | the two-term model with worst-case exponents misses sg13g2_xnor2_1/Y/B/combinational/default/cell_fall at 2.5074 ns, 0.0066 pF, duty 0.95: +24.27 ps against 20.84 ps, so the arc is left out of that model's output |
