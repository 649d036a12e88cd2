Written by `agedlib hotcarrier-report` on commit 1891718, from build/tt_sp50_a10/shifts.csv and build/tt_sp50/shifts.csv, the libraries under build/lib of tt_sp50 and the hotcarrier family, and the operating-point decks that it ran (build/hotcarrier/tt/operating_points.csv).

# Hot-carrier stress of the first set

A hot-carrier corner adds to each device's bias-temperature traps the interface traps of its hot-carrier damage, the charge that it carries with more than half the supply across its channel in every event of its cell, times the event's rate, over the lifetime. The shift of every device at tt_sp50_a10 stands beside its shift at tt_sp50, the same signal probability without switching, so the difference is the hot-carrier part. Damage is in C per um of device width, and the trap coefficients are the illustrative ones of the hot-carrier table.

## Device shift at tt_sp50_a10

| figure | value |
|---|---|
| devices | 52 |
| largest shift at tt_sp50_a10 | 50.92 mV (sg13g2_mux2_1 XP5, 44.80 mV at tt_sp50) |
| largest hot-carrier part | 24.60 mV (sg13g2_mux2_1 XN5, 57.0 % of its shift) |
| least hot-carrier part | 0.38 mV (sg13g2_ebufn_2 XP2) |
| nMOS hot-carrier part, median | 6.66 mV (26.4 % of the shift) |
| pMOS hot-carrier part, median | 1.55 mV (3.4 % of the shift) |

Hot-carrier part of the shift, in mV:

```
   [0, 1) mV | ###########################              8
   [1, 2) mV | ######################################## 12
   [2, 5) mV | #####################################    11
  [5, 10) mV | #################################        10
 [10, 20) mV | ###########################              8
 [20, 50) mV | ##########                               3
[50, inf) mV |                                          0
```

| cell | device | type | duty cycle | damage (C/um) | hot-carrier traps (cm^-2) | shift at tt_sp50 (mV) | shift at tt_sp50_a10 (mV) | hot-carrier part (mV) | share |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | XN0 | nMOS | 0.5 | 67.33 | 1.699e+11 | 18.52 | 36.18 | 17.66 | 48.8 % |
| sg13g2_a21oi_1 | XN2 | nMOS | 0.5 | 0.8043 | 1.857e+10 | 18.52 | 20.45 | 1.93 | 9.4 % |
| sg13g2_a21oi_1 | XN1 | nMOS | 0.375 | 33.41 | 1.197e+11 | 17.65 | 30.10 | 12.44 | 41.3 % |
| sg13g2_a21oi_1 | XP2 | pMOS | 0.375 | 49.84 | 5.092e+10 | 42.70 | 47.35 | 4.66 | 9.8 % |
| sg13g2_a21oi_1 | XP1 | pMOS | 0.5 | 0.7304 | 6.164e+09 | 44.80 | 45.36 | 0.56 | 1.2 % |
| sg13g2_a21oi_1 | XP0 | pMOS | 0.5 | 0.7305 | 6.164e+09 | 44.80 | 45.36 | 0.56 | 1.2 % |
| sg13g2_mux2_1 | XP1 | pMOS | 0.5 | 0.6567 | 5.845e+09 | 44.80 | 45.33 | 0.53 | 1.2 % |
| sg13g2_mux2_1 | XP5 | pMOS | 0.5 | 86.18 | 6.696e+10 | 44.80 | 50.92 | 6.12 | 12.0 % |
| sg13g2_mux2_1 | XP4 | pMOS | 0.375 | 5.403 | 1.676e+10 | 42.70 | 44.23 | 1.53 | 3.5 % |
| sg13g2_mux2_1 | XP0 | pMOS | 0.5 | 5.588 | 1.705e+10 | 44.80 | 46.36 | 1.56 | 3.4 % |
| sg13g2_mux2_1 | XP3 | pMOS | 0.5 | 0.6331 | 5.739e+09 | 44.80 | 45.32 | 0.52 | 1.2 % |
| sg13g2_mux2_1 | XP2 | pMOS | 0.375 | 4.918 | 1.6e+10 | 42.70 | 44.16 | 1.46 | 3.3 % |
| sg13g2_mux2_1 | XN4 | nMOS | 0.5 | 0.8269 | 1.883e+10 | 18.52 | 20.48 | 1.96 | 9.6 % |
| sg13g2_mux2_1 | XN2 | nMOS | 0.5 | 0.7955 | 1.847e+10 | 18.52 | 20.44 | 1.92 | 9.4 % |
| sg13g2_mux2_1 | XN5 | nMOS | 0.5 | 130.6 | 2.366e+11 | 18.52 | 43.12 | 24.60 | 57.0 % |
| sg13g2_mux2_1 | XN0 | nMOS | 0.5 | 8.586 | 6.068e+10 | 18.52 | 24.83 | 6.31 | 25.4 % |
| sg13g2_mux2_1 | XN3 | nMOS | 0.375 | 6.801 | 5.4e+10 | 17.65 | 23.27 | 5.61 | 24.1 % |
| sg13g2_mux2_1 | XN1 | nMOS | 0.375 | 7.563 | 5.695e+10 | 17.65 | 23.57 | 5.92 | 25.1 % |
| sg13g2_xnor2_1 | XP4 | pMOS | 0.25 | 59.15 | 5.547e+10 | 39.91 | 44.98 | 5.07 | 11.3 % |
| sg13g2_xnor2_1 | XP3 | pMOS | 0.25 | 39.74 | 4.547e+10 | 39.91 | 44.07 | 4.16 | 9.4 % |
| sg13g2_xnor2_1 | XP2 | pMOS | 0.5 | 0.9079 | 6.872e+09 | 44.80 | 45.42 | 0.63 | 1.4 % |
| sg13g2_xnor2_1 | XP1 | pMOS | 0.5 | 4 | 1.442e+10 | 44.80 | 46.12 | 1.32 | 2.9 % |
| sg13g2_xnor2_1 | XP0 | pMOS | 0.5 | 4.821 | 1.584e+10 | 44.80 | 46.24 | 1.45 | 3.1 % |
| sg13g2_xnor2_1 | XN3 | nMOS | 0.5 | 126.3 | 2.327e+11 | 18.52 | 42.72 | 24.19 | 56.6 % |
| sg13g2_xnor2_1 | XN1 | nMOS | 0.5 | 1.254 | 2.319e+10 | 18.52 | 20.93 | 2.41 | 11.5 % |
| sg13g2_xnor2_1 | XN0 | nMOS | 0.25 | 5.608 | 4.904e+10 | 16.50 | 21.60 | 5.10 | 23.6 % |
| sg13g2_xnor2_1 | XN4 | nMOS | 0.5 | 1.553 | 2.581e+10 | 18.52 | 21.20 | 2.68 | 12.7 % |
| sg13g2_xnor2_1 | XN2 | nMOS | 0.5 | 1.553 | 2.581e+10 | 18.52 | 21.20 | 2.68 | 12.7 % |
| sg13g2_nor3_2 | XP2 | pMOS | 0.125 | 22.19 | 3.398e+10 | 35.55 | 38.66 | 3.11 | 8.0 % |
| sg13g2_nor3_2 | XP1 | pMOS | 0.375 | 0.5814 | 5.5e+09 | 42.70 | 43.20 | 0.50 | 1.2 % |
| sg13g2_nor3_2 | XP0 | pMOS | 0.5 | 0.4419 | 4.794e+09 | 44.80 | 45.23 | 0.44 | 1.0 % |
| sg13g2_nor3_2 | XN0 | nMOS | 0.5 | 23.51 | 1.004e+11 | 18.52 | 28.96 | 10.44 | 36.0 % |
| sg13g2_nor3_2 | XN1 | nMOS | 0.5 | 23.11 | 9.955e+10 | 18.52 | 28.87 | 10.35 | 35.8 % |
| sg13g2_nor3_2 | XN2 | nMOS | 0.5 | 22.69 | 9.865e+10 | 18.52 | 28.78 | 10.25 | 35.6 % |
| sg13g2_ebufn_2 | XN3 | nMOS | 0.5 | 0.393 | 1.298e+10 | 18.52 | 19.87 | 1.35 | 6.8 % |
| sg13g2_ebufn_2 | XN2 | nMOS | 0.375 | 46.72 | 1.415e+11 | 17.65 | 32.37 | 14.71 | 45.5 % |
| sg13g2_ebufn_2 | XN1 | nMOS | 0.5 | 8.118 | 5.9e+10 | 18.52 | 24.65 | 6.13 | 24.9 % |
| sg13g2_ebufn_2 | XN0 | nMOS | 0.5 | 10.64 | 6.754e+10 | 18.52 | 25.54 | 7.02 | 27.5 % |
| sg13g2_ebufn_2 | XP2 | pMOS | 0.5 | 0.3271 | 4.125e+09 | 44.80 | 45.17 | 0.38 | 0.8 % |
| sg13g2_ebufn_2 | XP3 | pMOS | 0.375 | 28.04 | 3.819e+10 | 42.70 | 46.19 | 3.49 | 7.6 % |
| sg13g2_ebufn_2 | XP1 | pMOS | 0.5 | 4.33 | 1.501e+10 | 44.80 | 46.17 | 1.37 | 3.0 % |
| sg13g2_ebufn_2 | XP0 | pMOS | 0.5 | 6.848 | 1.888e+10 | 44.80 | 46.52 | 1.73 | 3.7 % |
| sg13g2_buf_8 | XN0 | nMOS | 0.5 | 11 | 6.869e+10 | 18.52 | 25.66 | 7.14 | 27.8 % |
| sg13g2_buf_8 | XN1 | nMOS | 0.5 | 85.55 | 1.915e+11 | 18.52 | 38.43 | 19.91 | 51.8 % |
| sg13g2_buf_8 | XP1 | pMOS | 0.5 | 56.6 | 5.426e+10 | 44.80 | 49.76 | 4.96 | 10.0 % |
| sg13g2_buf_8 | XP0 | pMOS | 0.5 | 7.497 | 1.975e+10 | 44.80 | 46.60 | 1.81 | 3.9 % |
| sg13g2_inv_1 | XN0 | nMOS | 0.5 | 86.33 | 1.924e+11 | 18.52 | 38.52 | 20.00 | 51.9 % |
| sg13g2_inv_1 | XP0 | pMOS | 0.5 | 57.5 | 5.469e+10 | 44.80 | 49.80 | 5.00 | 10.0 % |
| sg13g2_nand2_1 | XP1 | pMOS | 0.5 | 30.31 | 3.971e+10 | 44.80 | 48.43 | 3.63 | 7.5 % |
| sg13g2_nand2_1 | XP0 | pMOS | 0.5 | 29.85 | 3.94e+10 | 44.80 | 48.40 | 3.60 | 7.4 % |
| sg13g2_nand2_1 | XN1 | nMOS | 0.5 | 1.157 | 2.227e+10 | 18.52 | 20.84 | 2.32 | 11.1 % |
| sg13g2_nand2_1 | XN0 | nMOS | 0.25 | 62.61 | 1.639e+11 | 16.50 | 33.53 | 17.03 | 50.8 % |

## Delay change against tt_sp50

Every delay entry of each library of the hotcarrier family against the same entry of tt_sp50, as a change relative to the tt_sp50 delay, on the index that they share. An arc with `when` states is counted once for each state and its default group is left out.

| corner | toggle rate | entries | unchanged | median | smallest | largest |
|---|---|---|---|---|---|---|
| tt_sp50_a0 | 0 | 4132 | 4132 | +0.00 % | +0.00 % | +0.00 % (sg13g2_a21oi_1 A1 to Y A2&!B1 cell_rise at 0.0186 ns, 0.001 pF) |
| tt_sp50_a5 | 0.05 | 4132 | 0 | +1.39 % | -7.15 % | +24.99 % (sg13g2_inv_1 A to Y default cell_fall at 2.5074 ns, 0.001 pF) |
| tt_sp50_a10 | 0.1 | 4132 | 0 | +1.98 % | -9.94 % | +35.44 % (sg13g2_inv_1 A to Y default cell_fall at 2.5074 ns, 0.001 pF) |
| tt_sp50_a20 | 0.2 | 4132 | 0 | +2.81 % | -13.69 % | +50.33 % (sg13g2_inv_1 A to Y default cell_fall at 2.5074 ns, 0.001 pF) |
| tt_sp50_a50 | 0.5 | 4132 | 0 | +4.50 % | -20.49 % | +80.35 % (sg13g2_inv_1 A to Y default cell_fall at 2.5074 ns, 0.001 pF) |
| tt_sp50_a100 | 1 | 4132 | 0 | +6.46 % | -27.03 % | +115.05 % (sg13g2_inv_1 A to Y default cell_fall at 2.5074 ns, 0.001 pF) |

At tt_sp50_a0, toggle rate 0, 4132 of 4132 entries equal those of tt_sp50 exactly, and the largest difference is 0 ps.

### tt_sp50_a0

```
[-inf, -1) % |                                          0
   [-1, 0) % |                                          0
  [0, 0.5) % | ######################################## 4132
  [0.5, 1) % |                                          0
    [1, 2) % |                                          0
    [2, 5) % |                                          0
   [5, 10) % |                                          0
  [10, 20) % |                                          0
 [20, inf) % |                                          0
```

### tt_sp50_a5

```
[-inf, -1) % | #                                        34
   [-1, 0) % | ###                                      92
  [0, 0.5) % | #################                        552
  [0.5, 1) % | ##########################               856
    [1, 2) % | #################################        1082
    [2, 5) % | ######################################## 1323
   [5, 10) % | #####                                    155
  [10, 20) % | #                                        33
 [20, inf) % |                                          5
```

### tt_sp50_a10

```
[-inf, -1) % | #                                        40
   [-1, 0) % | ##                                       82
  [0, 0.5) % | ########                                 274
  [0.5, 1) % | #################                        588
    [1, 2) % | ################################         1111
    [2, 5) % | ######################################## 1399
   [5, 10) % | ################                         557
  [10, 20) % | ##                                       68
 [20, inf) % |                                          13
```

### tt_sp50_a20

```
[-inf, -1) % | #                                        54
   [-1, 0) % | ##                                       68
  [0, 0.5) % | ###                                      120
  [0.5, 1) % | ############                             427
    [1, 2) % | #######################                  851
    [2, 5) % | ######################################## 1482
   [5, 10) % | #########################                923
  [10, 20) % | #####                                    169
 [20, inf) % | #                                        38
```

### tt_sp50_a50

```
[-inf, -1) % | ##                                       69
   [-1, 0) % | #                                        47
  [0, 0.5) % | #                                        50
  [0.5, 1) % | #####                                    163
    [1, 2) % | ##############                           507
    [2, 5) % | ######################################## 1411
   [5, 10) % | ##############################           1049
  [10, 20) % | #####################                    737
 [20, inf) % | ###                                      99
```

### tt_sp50_a100

```
[-inf, -1) % | ###                                      70
   [-1, 0) % | #                                        39
  [0, 0.5) % | #                                        35
  [0.5, 1) % | ##                                       45
    [1, 2) % | ##############                           371
    [2, 5) % | #######################################  1068
   [5, 10) % | ######################################## 1088
  [10, 20) % | ####################################     978
 [20, inf) % | ################                         438
```

## Operating point

The event charges are taken at one reference point of each cell. Here the charge of every device in every event of sg13g2_inv_1 and sg13g2_nand2_1 is simulated at every point of the cell's own slew-load grid on the fresh cell at tt, one deck for each point, and set against its value at the reference point. An event whose reference charge lies below 1 % of the cell's largest is listed apart and not divided.

At the slowest slew (2.5074 ns) and the reference load (0.0648 pF), XN1 of sg13g2_nand2_1 (nMOS) gains most, to 1.74 times its charge at the reference point summed over its events, which is 1.466 fC/um (1.85 % of the cell's largest device there). At the largest load (0.3 pF) and the reference slew (0.3294 ns), XN0 of sg13g2_inv_1 (nMOS) gains most, to 4.49 times its charge at the reference point summed over its events, which is 54.71 fC/um (100 % of the cell's largest device there).

### sg13g2_inv_1

Reference point 0.3294 ns and 0.0648 pF, grid 7 by 7 from 0.0186 to 2.5074 ns and from 0.001 to 0.3 pF.

Each device's charge summed over its events, against the reference point:

| device | type | slowest slew | largest load | both largest | least | largest |
|---|---|---|---|---|---|---|
| XN0 | nMOS | 1.08 | 4.49 | 4.51 | 0.0534 (0.0966 ns, 0.001 pF) | 4.51 (2.5074 ns, 0.3 pF) |
| XP0 | pMOS | 1.09 | 4.46 | 4.53 | 0.052 (0.0186 ns, 0.001 pF) | 4.53 (2.5074 ns, 0.3 pF) |

Each device and event, the ratio at the four corners of the grid (slew then load, s for the smallest and L for the largest) and its least and largest over the grid:

| device | type | event | reference (fC/um) | s s | s L | L s | L L | least | largest |
|---|---|---|---|---|---|---|---|---|---|
| XN0 | nMOS | A rise | 54.19 | 0.0464 | 4.54 | 0.163 | 4.54 | 0.0411 (0.0966 ns, 0.001 pF) | 4.54 (2.5074 ns, 0.3 pF) |
| XP0 | pMOS | A fall | 36.01 | 0.041 | 4.5 | 0.165 | 4.57 | 0.0372 (0.0966 ns, 0.001 pF) | 4.57 (2.5074 ns, 0.3 pF) |

Below the floor of 1 % of the cell's largest reference charge, and not divided:

| device | type | event | reference (fC/um) | largest over the grid (fC/um) |
|---|---|---|---|---|
| XN0 | nMOS | A fall | 0.5195 | 4.71 (2.5074 ns, 0.001 pF) |
| XP0 | pMOS | A rise | 0.4322 | 3.411 (2.5074 ns, 0.001 pF) |

### sg13g2_nand2_1

Reference point 0.3294 ns and 0.0648 pF, grid 7 by 7 from 0.0186 to 2.5074 ns and from 0.001 to 0.3 pF.

Each device's charge summed over its events, against the reference point:

| device | type | slowest slew | largest load | both largest | least | largest |
|---|---|---|---|---|---|---|
| XP1 | pMOS | 1.07 | 4.29 | 4.35 | 0.104 (0.0966 ns, 0.001 pF) | 4.35 (2.5074 ns, 0.3 pF) |
| XP0 | pMOS | 1.05 | 4.32 | 4.33 | 0.0833 (0.0966 ns, 0.001 pF) | 4.33 (0.0186 ns, 0.3 pF) |
| XN1 | nMOS | 1.74 | 1.04 | 1.73 | 0.907 (0.0966 ns, 0.001 pF) | 2.6 (2.5074 ns, 0.001 pF) |
| XN0 | nMOS | 0.907 | 4.38 | 4.38 | 0.0664 (0.174 ns, 0.001 pF) | 4.4 (0.0186 ns, 0.3 pF) |

Each device and event, the ratio at the four corners of the grid (slew then load, s for the smallest and L for the largest) and its least and largest over the grid:

| device | type | event | reference (fC/um) | s s | s L | L s | L L | least | largest |
|---|---|---|---|---|---|---|---|---|---|
| XP1 | pMOS | A rise B=1 | 0.4167 | 1.01 | 1.01 | 0.998 | 1 | 0.989 (2.5074 ns, 0.0648 pF) | 1.02 (2.5074 ns, 0.108 pF) |
| XP1 | pMOS | A fall B=1 | 0.4279 | 1.35 | 0.987 | 0.987 | 0.975 | 0.967 (2.5074 ns, 0.0648 pF) | 1.35 (0.0186 ns, 0.001 pF) |
| XP1 | pMOS | B rise A=1 | 0.4207 | 0.992 | 0.996 | 6.21 | 1.03 | 0.99 (0.174 ns, 0.0234 pF) | 6.21 (2.5074 ns, 0.001 pF) |
| XP1 | pMOS | B fall A=1 | 37.15 | 0.076 | 4.4 | 0.196 | 4.47 | 0.0713 (0.0966 ns, 0.001 pF) | 4.47 (2.5074 ns, 0.3 pF) |
| XP0 | pMOS | A rise B=1 | 0.4173 | 1.01 | 1 | 6.49 | 1.04 | 1 (0.3294 ns, 0.0648 pF) | 6.49 (2.5074 ns, 0.001 pF) |
| XP0 | pMOS | A fall B=1 | 36.57 | 0.0542 | 4.45 | 0.166 | 4.44 | 0.0489 (0.0966 ns, 0.001 pF) | 4.45 (0.0186 ns, 0.3 pF) |
| XP0 | pMOS | B rise A=1 | 0.42 | 0.994 | 0.998 | 1 | 0.997 | 0.976 (2.5074 ns, 0.039 pF) | 1.02 (2.5074 ns, 0.0648 pF) |
| XP0 | pMOS | B fall A=1 | 0.4212 | 1.22 | 0.999 | 0.995 | 1 | 0.988 (1.263 ns, 0.001 pF) | 1.22 (0.0186 ns, 0.001 pF) |
| XN1 | nMOS | B rise A=1 | 0.6969 | 1.05 | 1.05 | 2.26 | 2.39 | 0.951 (0.0966 ns, 0.3 pF) | 2.4 (2.5074 ns, 0.108 pF) |
| XN0 | nMOS | A rise B=0 | 0.4808 | 1.31 | 1.55 | 0.946 | 0.947 | 0.945 (2.5074 ns, 0.18 pF) | 1.56 (0.0186 ns, 0.0648 pF) |
| XN0 | nMOS | A rise B=1 | 39.32 | 0.0693 | 4.43 | 0.24 | 4.71 | 0.0673 (0.0966 ns, 0.001 pF) | 4.71 (2.5074 ns, 0.3 pF) |
| XN0 | nMOS | A fall B=1 | 0.519 | 1.02 | 1.01 | 8.22 | 1.07 | 1 (0.3294 ns, 0.0648 pF) | 8.22 (2.5074 ns, 0.001 pF) |
| XN0 | nMOS | B rise A=1 | 39.02 | 0.0598 | 4.44 | 0 | 4.13 | 0 (1.263 ns, 0.001 pF) | 4.45 (1.263 ns, 0.3 pF) |

Below the floor of 1 % of the cell's largest reference charge, and not divided:

| device | type | event | reference (fC/um) | largest over the grid (fC/um) |
|---|---|---|---|---|
| XP1 | pMOS | A rise B=0 | 0 | 0 (every point) |
| XP1 | pMOS | A fall B=0 | 0 | 0 (every point) |
| XP1 | pMOS | B rise A=0 | 0 | 0 (every point) |
| XP1 | pMOS | B fall A=0 | 0 | 0 (every point) |
| XP0 | pMOS | A rise B=0 | 0 | 0 (every point) |
| XP0 | pMOS | A fall B=0 | 0 | 0 (every point) |
| XP0 | pMOS | B rise A=0 | 0 | 0 (every point) |
| XP0 | pMOS | B fall A=0 | 0 | 0 (every point) |
| XN1 | nMOS | A rise B=0 | 0.2139 | 0.2516 (0.0966 ns, 0.3 pF) |
| XN1 | nMOS | A fall B=0 | 0.3471 | 0.3507 (2.5074 ns, 0.18 pF) |
| XN1 | nMOS | A rise B=1 | 0 | 0 (every point) |
| XN1 | nMOS | A fall B=1 | 0 | 0 (every point) |
| XN1 | nMOS | B rise A=0 | 0 | 0 (every point) |
| XN1 | nMOS | B fall A=0 | 0 | 0 (every point) |
| XN1 | nMOS | B fall A=1 | 0.2083 | 1.716 (2.5074 ns, 0.001 pF) |
| XN0 | nMOS | A fall B=0 | 0 | 0 (every point) |
| XN0 | nMOS | B rise A=0 | 0.004252 | 0.073 (0.0186 ns, 0.001 pF) |
| XN0 | nMOS | B fall A=0 | 0.01209 | 0.1438 (0.0186 ns, 0.3 pF) |
| XN0 | nMOS | B fall A=1 | 0 | 0 (every point) |

### Every ratio

The ratios of every device and event above the floor, 735 in all:

```
  [0, 0.1) | #####                                    33
[0.1, 0.2) | ##                                       10
[0.2, 0.5) | #######                                  41
[0.5, 0.8) | #######                                  42
  [0.8, 1) | ##############################           185
 [1, 1.25) | ######################################## 245
 [1.25, 2) | #############                            79
    [2, 5) | ################                         97
   [5, 10) |                                          3
  [10, 20) |                                          0
 [20, inf) |                                          0
```
