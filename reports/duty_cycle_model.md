Written by `agedlib duty-study` on commit 6b8897d, from the fresh library `build/lib/tt/sg13g2_aged_tt.lib` and the workload corners under `build/lib/`, characterised on its frozen index.

# Duty-cycle model

The shift of each delay and transition entry, aged less fresh, is fitted over the eleven workload corners from a signal probability of 0 to 1. The paper's model is `dD(DC) = dD(0.5) * tanh(x^alpha) / tanh(1)` with `x = DC / (1 - DC)`, from Workload Dependent Reliability Timing Analysis Flow, Section II.A, in the form of Activity-Aware Prediction of Critical Paths Aging in FDSOI Technologies, Section III.A. The two-term model adds a falling term, `A_up * tanh(x^a_up) / tanh(1) + A_down * tanh(x^-a_down) / tanh(1)`. Per-point (sc) exponents are fitted for each entry, and worst-case (wc) ones are those of the entry with the largest relative shift at 0.5, applied to its whole table. Each prediction is set against a direct characterisation at 0.05, 0.35, 0.65 and 0.95, which the fit never saw, and so are two predictions without a model, the value at 0.5 held at every duty cycle and the fresh value. The bound is 5 % of the direct value or 2 ps, whichever is larger.

Tables: 124, arcs: 18, entries at each unseen duty cycle: 9992.

## Worst errors

| predictor | worst error | entries beyond the bound | the paper's figure |
|---|---|---|---|
| paper sc | sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: +16.88 ps against 2.00 ps | 286 | 2 ps |
| paper wc | sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: +16.49 ps against 2.00 ps | 691 | 4 ps |
| two-term sc | sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: +6.05 ps against 2.00 ps | 89 |  |
| two-term wc | sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: +6.29 ps against 2.00 ps | 95 |  |
| value at 0.5 held | sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.00243125 pF, duty 0.95: +54.69 ps against 2.00 ps | 2981 |  |
| fresh value | sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: -195.87 ps against 2.00 ps | 27703 |  |

## By unseen duty cycle

Worst error in ps, median error as a share of the direct shift, and the share of entries where the model's error is smaller than that of the value at 0.5 held.

| duty cycle | paper sc | paper wc | two-term sc | two-term wc | value at 0.5 held | fresh value |
|---|---|---|---|---|---|---|
| 0.05 | 44.49 ps, 8.4 %, beats held 82 % | 84.73 ps, 11.7 %, beats held 65 % | 14.60 ps, 2.9 %, beats held 97 % | 36.58 ps, 3.5 %, beats held 95 % | 119.41 ps, 18.7 % | 561.65 ps, 100.0 % |
| 0.35 | 8.63 ps, 0.6 %, beats held 91 % | 63.44 ps, 2.5 %, beats held 67 % | 13.12 ps, 2.0 %, beats held 85 % | 36.27 ps, 2.1 %, beats held 81 % | 42.85 ps, 6.3 % | 496.13 ps, 100.0 % |
| 0.65 | 9.38 ps, 0.6 %, beats held 87 % | 109.97 ps, 2.1 %, beats held 69 % | 13.28 ps, 2.0 %, beats held 86 % | 32.90 ps, 2.3 %, beats held 82 % | 49.07 ps, 6.4 % | 415.91 ps, 100.0 % |
| 0.95 | 65.09 ps, 8.4 %, beats held 82 % | 165.52 ps, 11.5 %, beats held 70 % | 10.51 ps, 3.0 %, beats held 97 % | 61.55 ps, 3.8 %, beats held 94 % | 213.25 ps, 32.1 % | 280.95 ps, 100.0 % |

## Error histograms

Predicted less direct value in ps, over the four unseen duty cycles.

paper sc:

```
[-inf, -10) ps |                                          213
  [-10, -5) ps |                                          161
   [-5, -2) ps |                                          250
   [-2, -1) ps |                                          239
    [-1, 0) ps | #####                                    2922
     [0, 1) ps | ######################################## 23347
     [1, 2) ps | ########                                 4434
     [2, 5) ps | ########                                 4548
    [5, 10) ps | ####                                     2177
  [10, inf) ps | ###                                      1677
```

paper wc:

```
[-inf, -10) ps | ####                                     1233
  [-10, -5) ps | ####                                     1307
   [-5, -2) ps | #######                                  2278
   [-2, -1) ps | ######                                   2057
    [-1, 0) ps | ####################                     6429
     [0, 1) ps | ######################################## 13054
     [1, 2) ps | ############                             4054
     [2, 5) ps | #############                            4390
    [5, 10) ps | #########                                2783
  [10, inf) ps | #######                                  2383
```

two-term sc:

```
[-inf, -10) ps |                                          10
  [-10, -5) ps | ##                                       573
   [-5, -2) ps | #######                                  2403
   [-2, -1) ps | ########                                 2932
    [-1, 0) ps | ######################################## 14720
     [0, 1) ps | #################################        12313
     [1, 2) ps | ########                                 3032
     [2, 5) ps | ########                                 2870
    [5, 10) ps | ###                                      1011
  [10, inf) ps |                                          104
```

two-term wc:

```
[-inf, -10) ps | #                                        377
  [-10, -5) ps | ###                                      978
   [-5, -2) ps | #########                                3033
   [-2, -1) ps | #########                                3363
    [-1, 0) ps | ######################################## 14227
     [0, 1) ps | ##############################           10768
     [1, 2) ps | #######                                  2619
     [2, 5) ps | ########                                 2934
    [5, 10) ps | ###                                      1185
  [10, inf) ps | #                                        484
```

value at 0.5 held:

```
[-inf, -10) ps | ##################                       2962
  [-10, -5) ps | ###############                          2468
   [-5, -2) ps | ######################                   3561
   [-2, -1) ps | ###############                          2510
    [-1, 0) ps | ######################################## 6566
     [0, 1) ps | ######################################## 6591
     [1, 2) ps | #################                        2727
     [2, 5) ps | #########################                4083
    [5, 10) ps | ##################                       3014
  [10, inf) ps | #################################        5486
```

fresh value:

```
[-inf, -10) ps | ######################################## 26355
  [-10, -5) ps | ########                                 5030
   [-5, -2) ps | #######                                  4622
   [-2, -1) ps | ###                                      1787
    [-1, 0) ps | ##                                       1054
     [0, 1) ps |                                          281
     [1, 2) ps |                                          74
     [2, 5) ps |                                          231
    [5, 10) ps |                                          191
  [10, inf) ps | #                                        343
```

Error as a share of the direct shift, where the direct shift is not zero.

paper sc:

```
    [0, 5) % | ######################################## 22112
   [5, 10) % | #####################                    11503
  [10, 25) % | ##########                               5252
  [25, 50) % | #                                        535
 [50, 100) % |                                          143
[100, 200) % | #                                        352
[200, inf) % |                                          71
```

paper wc:

```
    [0, 5) % | ######################################## 17044
   [5, 10) % | ######################                   9527
  [10, 25) % | ##################                       7508
  [25, 50) % | #########                                3708
 [50, 100) % | ###                                      1470
[100, 200) % | #                                        450
[200, inf) % | #                                        261
```

two-term sc:

```
    [0, 5) % | ######################################## 35271
   [5, 10) % | ####                                     3128
  [10, 25) % | ##                                       1376
  [25, 50) % |                                          86
 [50, 100) % |                                          46
[100, 200) % |                                          41
[200, inf) % |                                          20
```

two-term wc:

```
    [0, 5) % | ######################################## 29751
   [5, 10) % | #########                                6820
  [10, 25) % | ###                                      2530
  [25, 50) % | #                                        611
 [50, 100) % |                                          106
[100, 200) % |                                          85
[200, inf) % |                                          65
```

value at 0.5 held:

```
    [0, 5) % | ###############################          8393
   [5, 10) % | ######################################## 10709
  [10, 25) % | ######################################## 10744
  [25, 50) % | ##############                           3667
 [50, 100) % | ###################                      5098
[100, 200) % | ###                                      940
[200, inf) % | ##                                       417
```

fresh value:

```
    [0, 5) % |                                          0
   [5, 10) % |                                          0
  [10, 25) % |                                          0
  [25, 50) % |                                          0
 [50, 100) % |                                          0
[100, 200) % | ######################################## 39968
[200, inf) % |                                          0
```

## Exponents

Per-point exponents of every entry with a shift.

paper alpha, 9968 entries:

```
  [-inf, -1) |                                          33
  [-1, -0.5) |                                          33
[-0.5, -0.2) | ###########################              2350
   [-0.2, 0) | #############################            2555
    [0, 0.2) | ######################################## 3522
  [0.2, 0.5) | ##############                           1192
    [0.5, 1) | ##                                       165
      [1, 2) | #                                        64
    [2, inf) | #                                        54
```

two-term a_up, 9987 entries:

```
  [0, 0.2) | #############################            3033
[0.2, 0.5) | ######################################## 4215
  [0.5, 1) | ###################                      1982
    [1, 2) | #####                                    545
    [2, 5) |                                          20
   [5, 10) |                                          23
 [10, inf) | ##                                       169
```

two-term a_down, 9987 entries:

```
  [0, 0.2) | ####################                     2721
[0.2, 0.5) | ######################################## 5381
  [0.5, 1) | ###########                              1444
    [1, 2) | ##                                       233
    [2, 5) |                                          18
   [5, 10) |                                          26
 [10, inf) | #                                        164
```

## Entries whose shift changes sign

1820 entries shift by more than 1 ps of each sign across the family. The paper's single term keeps the sign of the shift at 0.5.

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
| agedlib:sigmoid:paper_sc/sg13g2_ebufn_2/TE_B-Z/three_state_enable | the paper model with per-point exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: +16.88 ps against 2.00 ps, so the arc is left out of that model's output |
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
| agedlib:sigmoid:paper_wc/sg13g2_ebufn_2/A-Z | the paper model with worst-case exponents misses sg13g2_ebufn_2/Z/A/combinational/!TE_B/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: +25.19 ps against 16.98 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_ebufn_2/TE_B-Z/three_state_disable | the paper model with worst-case exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_disable/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: -8.09 ps against 2.49 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:paper_wc/sg13g2_ebufn_2/TE_B-Z/three_state_enable | the paper model with worst-case exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: +16.49 ps against 2.00 ps, so the arc is left out of that model's output |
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
| agedlib:sigmoid:two_term_sc/sg13g2_ebufn_2/TE_B-Z/three_state_enable | the two-term model with per-point exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: +6.05 ps against 2.00 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_wc/sg13g2_a21oi_1/A1-Y | the two-term model with worst-case exponents misses sg13g2_a21oi_1/Y/A1/combinational/A2&!B1/cell_fall at 2.5074 ns, 0.001 pF, duty 0.95: +15.40 ps against 14.79 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_wc/sg13g2_a21oi_1/B1-Y | the two-term model with worst-case exponents misses sg13g2_a21oi_1/Y/B1/combinational/!A1&!A2/cell_fall at 2.5074 ns, 0.001 pF, duty 0.95: -12.56 ps against 8.82 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_wc/sg13g2_ebufn_2/TE_B-Z/three_state_disable | the two-term model with worst-case exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_disable/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.05: -4.60 ps against 2.49 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_wc/sg13g2_ebufn_2/TE_B-Z/three_state_enable | the two-term model with worst-case exponents misses sg13g2_ebufn_2/Z/TE_B/three_state_enable/A/cell_rise at 2.5074 ns, 0.001 pF, duty 0.05: +6.29 ps against 2.00 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_wc/sg13g2_nand2_1/B-Y | the two-term model with worst-case exponents misses sg13g2_nand2_1/Y/B/combinational/A/cell_fall at 2.5074 ns, 0.001 pF, duty 0.65: +20.41 ps against 11.07 ps, so the arc is left out of that model's output |
| agedlib:sigmoid:two_term_wc/sg13g2_xnor2_1/B-Y | the two-term model with worst-case exponents misses sg13g2_xnor2_1/Y/B/combinational/default/cell_fall at 2.5074 ns, 0.0066 pF, duty 0.95: +24.27 ps against 20.84 ps, so the arc is left out of that model's output |
