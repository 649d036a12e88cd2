Written by `agedlib ageing-report` on commit c0a8378, from the libraries `build/lib/tt/sg13g2_aged_tt.lib`, `build/lib/tt_p100n100/sg13g2_aged_tt_p100n100.lib`, `build/lib/tt_sp50/sg13g2_aged_tt_sp50.lib`, `build/lib/tt_sp50_a10/sg13g2_aged_tt_sp50_a10.lib` of the same build.

# Ageing impact on the first set

Every delay entry of an aged library is set against the same entry of the fresh library, on the index that both share, as a change relative to the fresh delay. An arc with `when` states is counted once for each state and its default group is left out, and a three-state arc counts its one edge in each state. The change over all 49 or more slew-load points is set beside the change at the one point of the smallest slew and the smallest load, which is where a single operating point would be taken.

## tt_p100n100

All entries:

| figure | value |
|---|---|
| entries | 4132 |
| median change | +11.88 % |
| smallest change | -139.71 % (sg13g2_ebufn_2 TE_B to Z three_state_disable A cell_fall at 2.5074 ns, 0.001 pF) |
| largest change | +7828.54 % (sg13g2_ebufn_2 TE_B to Z three_state_enable A cell_rise at 1.5741 ns, 0.00809287 pF) |
| entries whose fresh delay lies within 10 ps of zero, where the share means little | 4 |
| change in ps, median, smallest and largest | +35.41, -143.98, +571.43 |
| entries whose delay improves | 64 (1.5 %) |

```
[-inf, -10) % | #                                        44
  [-10, -5) % |                                          10
   [-5, -2) % |                                          7
    [-2, 0) % |                                          3
     [0, 2) % |                                          17
     [2, 5) % | ####                                     200
    [5, 10) % | ##############################           1417
   [10, 20) % | ######################################## 1900
   [20, 50) % | ##########                               457
  [50, inf) % | ##                                       77
```

At the smallest slew and load alone:

| figure | value |
|---|---|
| entries | 50 |
| median change | +11.73 % |
| smallest change | +3.61 % (sg13g2_nor3_2 A to Y combinational !B&!C cell_fall at 0.0186 ns, 0.001 pF) |
| largest change | +16.74 % (sg13g2_nor3_2 C to Y combinational !A&!B cell_rise at 0.0186 ns, 0.001 pF) |
| entries whose fresh delay lies within 10 ps of zero, where the share means little | 0 |
| change in ps, median, smallest and largest | +6.66, +0.78, +17.95 |
| entries whose delay improves | 0 (0.0 %) |

```
[-inf, -10) % |                                          0
  [-10, -5) % |                                          0
   [-5, -2) % |                                          0
    [-2, 0) % |                                          0
     [0, 2) % |                                          0
     [2, 5) % | ######                                   5
    [5, 10) % | ##################                       14
   [10, 20) % | ######################################## 31
   [20, 50) % |                                          0
  [50, inf) % |                                          0
```

## tt_sp50

All entries:

| figure | value |
|---|---|
| entries | 4132 |
| median change | +10.20 % |
| smallest change | -125.72 % (sg13g2_ebufn_2 TE_B to Z three_state_disable A cell_fall at 2.5074 ns, 0.001 pF) |
| largest change | +6949.65 % (sg13g2_ebufn_2 TE_B to Z three_state_enable A cell_rise at 1.5741 ns, 0.00809287 pF) |
| entries whose fresh delay lies within 10 ps of zero, where the share means little | 4 |
| change in ps, median, smallest and largest | +30.53, -129.56, +459.06 |
| entries whose delay improves | 63 (1.5 %) |

```
[-inf, -10) % | #                                        44
  [-10, -5) % |                                          9
   [-5, -2) % |                                          8
    [-2, 0) % |                                          2
     [0, 2) % | #                                        25
     [2, 5) % | ##########                               413
    [5, 10) % | ##################################       1498
   [10, 20) % | ######################################## 1738
   [20, 50) % | ########                                 328
  [50, inf) % | ##                                       67
```

At the smallest slew and load alone:

| figure | value |
|---|---|
| entries | 50 |
| median change | +10.31 % |
| smallest change | +3.63 % (sg13g2_nor3_2 A to Y combinational !B&!C cell_fall at 0.0186 ns, 0.001 pF) |
| largest change | +13.36 % (sg13g2_a21oi_1 B1 to Y combinational A1&!A2 cell_rise at 0.0186 ns, 0.001 pF) |
| entries whose fresh delay lies within 10 ps of zero, where the share means little | 0 |
| change in ps, median, smallest and largest | +5.58, +0.74, +15.50 |
| entries whose delay improves | 0 (0.0 %) |

```
[-inf, -10) % |                                          0
  [-10, -5) % |                                          0
   [-5, -2) % |                                          0
    [-2, 0) % |                                          0
     [0, 2) % |                                          0
     [2, 5) % | ###############                          10
    [5, 10) % | ###################                      13
   [10, 20) % | ######################################## 27
   [20, 50) % |                                          0
  [50, inf) % |                                          0
```

## tt_sp50_a10

All entries:

| figure | value |
|---|---|
| entries | 4132 |
| median change | +13.40 % |
| smallest change | -124.88 % (sg13g2_ebufn_2 TE_B to Z three_state_disable A cell_fall at 2.5074 ns, 0.001 pF) |
| largest change | +7048.40 % (sg13g2_ebufn_2 TE_B to Z three_state_enable A cell_rise at 1.5741 ns, 0.00809287 pF) |
| entries whose fresh delay lies within 10 ps of zero, where the share means little | 4 |
| change in ps, median, smallest and largest | +42.72, -128.70, +477.00 |
| entries whose delay improves | 43 (1.0 %) |

```
[-inf, -10) % | #                                        35
  [-10, -5) % |                                          7
   [-5, -2) % |                                          1
    [-2, 0) % |                                          0
     [0, 2) % |                                          7
     [2, 5) % |                                          8
    [5, 10) % | ############                             807
   [10, 20) % | ######################################## 2775
   [20, 50) % | ######                                   426
  [50, inf) % | #                                        66
```

At the smallest slew and load alone:

| figure | value |
|---|---|
| entries | 50 |
| median change | +12.15 % |
| smallest change | +6.61 % (sg13g2_nor3_2 C to Y combinational !A&!B cell_fall at 0.0186 ns, 0.001 pF) |
| largest change | +16.59 % (sg13g2_mux2_1 A1 to X combinational !A0&S cell_fall at 0.0186 ns, 0.001 pF) |
| entries whose fresh delay lies within 10 ps of zero, where the share means little | 0 |
| change in ps, median, smallest and largest | +6.32, +1.21, +19.55 |
| entries whose delay improves | 0 (0.0 %) |

```
[-inf, -10) % |                                          0
  [-10, -5) % |                                          0
   [-5, -2) % |                                          0
    [-2, 0) % |                                          0
     [0, 2) % |                                          0
     [2, 5) % |                                          0
    [5, 10) % | ################                         14
   [10, 20) % | ######################################## 36
   [20, 50) % |                                          0
  [50, inf) % |                                          0
```
