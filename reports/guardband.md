Written by `python3 -m agedlib.flow --fresh build/lib/tt/sg13g2_aged_tt.lib --aged build/lib/tt_sp50_a10/sg13g2_aged_tt_sp50_a10.lib build/lib/tt_p100n100/sg13g2_aged_tt_p100n100.lib --report build/final_reports/guardband.md` on commit d148f87 in 43 s.

# Guardband of the test design

The test design (`tests/cases/adder_cmp.v`) is mapped by Yosys and ABC onto the fresh library and onto each aged library, and OpenSTA times it with a virtual clock, zero input delays, an input slew of 0.0966 ns and a load of 0.0234 pF on every output. Both points lie on the library grid. Every netlist is timed twice: with default groups (`sta_cond_default_arcs_enabled` 1), where OpenSTA applies the default group of a state-dependent arc to both input edges, and with conditional groups (0), where each stage takes the groups with `when` of its own edges. The fresh critical path with conditional groups runs through the same pins.

| timing | setting | netlist | library | cells | worst path delay ns | SDF arcs read back |
|---|---|---|---|---|---|---|
| fresh | default groups | fresh | sg13g2_aged_tt.lib | 130 | 1.2030 | 861 |
| fresh-mapped, tt_sp50_a10 | default groups | fresh | sg13g2_aged_tt_sp50_a10.lib | 130 | 1.3670 | 861 |
| tt_sp50_a10 | default groups | tt_sp50_a10 | sg13g2_aged_tt_sp50_a10.lib | 130 | 1.3670 | 861 |
| fresh-mapped, tt_p100n100 | default groups | fresh | sg13g2_aged_tt_p100n100.lib | 130 | 1.3550 | 861 |
| tt_p100n100 | default groups | tt_p100n100 | sg13g2_aged_tt_p100n100.lib | 130 | 1.3550 | 861 |
| fresh | conditional groups | fresh | sg13g2_aged_tt.lib | 130 | 1.1690 | 861 |
| fresh-mapped, tt_sp50_a10 | conditional groups | fresh | sg13g2_aged_tt_sp50_a10.lib | 130 | 1.3260 | 861 |
| tt_sp50_a10 | conditional groups | tt_sp50_a10 | sg13g2_aged_tt_sp50_a10.lib | 130 | 1.3260 | 861 |
| fresh-mapped, tt_p100n100 | conditional groups | fresh | sg13g2_aged_tt_p100n100.lib | 130 | 1.3150 | 861 |
| tt_p100n100 | conditional groups | tt_p100n100 | sg13g2_aged_tt_p100n100.lib | 130 | 1.3150 | 861 |

## Aged corner tt_sp50_a10

The aged library is `sg13g2_aged_tt_sp50_a10.lib`.

| guardband | default groups ps | conditional groups ps | default groups share | conditional groups share |
|---|---|---|---|---|
| required (fresh-mapped, aged less fresh library) | 164.0 | 157.0 | 13.63 % | 13.43 % |
| contained (aged-mapped with the aged library, less fresh) | 164.0 | 157.0 | 13.63 % | 13.43 % |

### Path delay change

The top 100 paths of the fresh timing with default groups, each against the same path timed with the tt_sp50_a10 library on the same netlist, as a share of its fresh delay. OpenSTA lists a path once for each conditional arc that it can take, and such paths are counted once, at their worst.

```
[-inf, 0) % |                                          0
   [0, 4) % |                                          0
   [4, 8) % |                                          0
   [8, 9) % |                                          0
  [9, 10) % |                                          0
 [10, 11) % |                                          0
 [11, 12) % | ################                         20
 [12, 13) % | #####################                    26
 [13, 14) % | ######################################## 49
 [14, 16) % | ####                                     5
 [16, 20) % |                                          0
[20, inf) % |                                          0
```

### Ranking

The top 20 paths of the fresh timing with default groups and their ranks in the tt_sp50_a10 timing of the same netlist.

| rank | start | end | fresh ns | aged ns | rank after ageing |
|---|---|---|---|---|---|
| 1 | a[1] | result[7] | 1.2030 | 1.3670 | 1 |
| 2 | b[1] | result[7] | 1.1990 | 1.3630 | 2 |
| 3 | b[0] | result[7] | 1.1940 | 1.3510 | 3 |
| 4 | a[0] | result[7] | 1.1890 | 1.3470 | 4 |
| 5 | a[0] | result[7] | 1.1760 | 1.3340 | 5 |
| 6 | b[0] | result[7] | 1.1700 | 1.3300 | 6 |
| 7 | carry_in | result[7] | 1.1660 | 1.3240 | 7 |
| 8 | b[1] | result[7] | 1.0490 | 1.1870 | 8 |
| 9 | a[1] | result[7] | 1.0450 | 1.1830 | 9 |
| 10 | a[1] | result[6] | 1.0380 | 1.1720 | 10 |
| 11 | b[1] | result[6] | 1.0340 | 1.1680 | 11 |
| 12 | b[0] | result[6] | 1.0290 | 1.1560 | 12 |
| 13 | a[1] | carry_out | 1.0270 | 1.1510 | 14 |
| 14 | a[0] | result[6] | 1.0250 | 1.1520 | 13 |
| 15 | b[1] | carry_out | 1.0190 | 1.1410 | 15 |
| 16 | a[0] | result[6] | 1.0110 | 1.1400 | 16 |
| 17 | b[0] | result[6] | 1.0060 | 1.1350 | 17 |
| 18 | carry_in | result[6] | 1.0010 | 1.1290 | 18 |
| 19 | b[0] | carry_out | 0.9843 | 1.0980 | 23 |
| 20 | a[1] | result[5] | 0.9815 | 1.1160 | 19 |

### Replay in ngspice

The critical path of the fresh and of the aged timing with default groups is replayed in ngspice, and the fresh critical path again with the aged netlists. Each replayed path is timed under both settings on the edges of its replay.

| check | path | setting | OpenSTA ns | ngspice ns | error | limit |
|---|---|---|---|---|---|---|
| tt_sp50_a10 fresh replay | a[1] to result[7] | default groups | 1.2030 | 1.2083 | +0.44 % | 10 % |
| tt_sp50_a10 aged replay | a[1] to result[7] | default groups | 1.3670 | 1.3778 | +0.79 % | 10 % |
| tt_sp50_a10 same path aged replay | a[1] to result[7] | default groups | 1.3670 | 1.3778 | +0.79 % | 10 % |
| tt_sp50_a10 same path, aged less fresh | a[1] to result[7] | default groups | 0.1640 | 0.1695 | +3.37 % | 25 % |
| tt_sp50_a10 fresh replay | a[1] to result[7] | conditional groups | 1.1690 | 1.2083 | +3.36 % | 10 % |
| tt_sp50_a10 aged replay | a[1] to result[7] | conditional groups | 1.3260 | 1.3778 | +3.91 % | 10 % |
| tt_sp50_a10 same path aged replay | a[1] to result[7] | conditional groups | 1.3260 | 1.3778 | +3.91 % | 10 % |
| tt_sp50_a10 same path, aged less fresh | a[1] to result[7] | conditional groups | 0.1570 | 0.1695 | +7.98 % | 25 % |

Stage delays of the fresh critical path:

| instance | cell | arc | edge | when | fresh STA default ps | fresh STA conditional ps | fresh ngspice ps | aged STA default ps | aged STA conditional ps | aged ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|
| _163_ | sg13g2_xnor2_1 | A to Y | fall to fall | B | 151.1 | 151.1 | 149.6 | 168.6 | 168.6 | 167.1 |
| _164_ | sg13g2_inv_1 | A to Y | fall to rise | always | 48.0 | 48.0 | 47.5 | 57.9 | 57.9 | 57.8 |
| _168_ | sg13g2_nand2_1 | A to Y | rise to fall | B | 42.9 | 42.9 | 44.2 | 47.4 | 47.4 | 49.8 |
| _169_ | sg13g2_nand2_1 | B to Y | fall to rise | A | 48.3 | 48.3 | 51.6 | 54.9 | 54.9 | 59.4 |
| _170_ | sg13g2_a21oi_1 | B1 to Y | rise to fall | A1&!A2 | 33.8 | 33.8 | 37.8 | 38.4 | 38.4 | 43.6 |
| _171_ | sg13g2_a21oi_1 | B1 to Y | fall to rise | A1&!A2 | 86.8 | 86.8 | 82.6 | 98.6 | 98.6 | 95.3 |
| _172_ | sg13g2_nand2_1 | B to Y | rise to fall | A | 66.4 | 66.4 | 69.5 | 74.5 | 74.5 | 78.0 |
| _173_ | sg13g2_nand2_1 | B to Y | fall to rise | A | 48.6 | 48.6 | 53.6 | 55.4 | 55.4 | 61.6 |
| _174_ | sg13g2_nand2_1 | B to Y | rise to fall | A | 51.9 | 51.9 | 55.4 | 57.4 | 57.4 | 61.7 |
| _175_ | sg13g2_nand2_1 | B to Y | fall to rise | A | 47.3 | 47.3 | 51.6 | 53.9 | 53.9 | 59.2 |
| _176_ | sg13g2_nand2_1 | B to Y | rise to fall | A | 65.3 | 65.3 | 69.6 | 72.0 | 72.0 | 77.2 |
| _177_ | sg13g2_nand2_1 | B to Y | fall to rise | A | 54.4 | 54.4 | 59.2 | 62.2 | 62.2 | 68.4 |
| _179_ | sg13g2_nand2_1 | B to Y | rise to fall | A | 65.5 | 65.5 | 69.2 | 72.1 | 72.1 | 76.4 |
| _225_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | A1&!B1 | 92.2 | 92.2 | 95.2 | 106.6 | 106.6 | 110.1 |
| _226_ | sg13g2_xnor2_1 | B to Y | rise to fall | !A | 102.9 | 69.6 | 71.3 | 118.6 | 78.1 | 80.2 |
| _227_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | A1&!B1 | 197.2 | 196.9 | 200.3 | 228.3 | 228.0 | 232.0 |

### Stage errors

The ngspice delay of each stage of the 3 replays is set against OpenSTA's delay of the same stage on the same edges, as an error in %.

With default groups the worst of the 48 stages is _226_ (sg13g2_xnor2_1) B rise to Y fall in the aged replay, timed at 118.6 ps and replayed at 80.2 ps (-32.38 %).

```
[-inf, -30) % | #######                                  3
 [-30, -20) % |                                          0
 [-20, -10) % |                                          0
  [-10, -5) % |                                          0
    [-5, 0) % | ####################                     9
     [0, 5) % | ###########################              12
    [5, 10) % | ######################################## 18
   [10, 20) % | #############                            6
   [20, 30) % |                                          0
  [30, inf) % |                                          0
```

With conditional groups the worst of the 48 stages is _170_ (sg13g2_a21oi_1) B1 rise to Y fall in the aged replay, timed at 38.4 ps and replayed at 43.6 ps (+13.51 %).

```
[-inf, -30) % |                                          0
 [-30, -20) % |                                          0
 [-20, -10) % |                                          0
  [-10, -5) % |                                          0
    [-5, 0) % | ####################                     9
     [0, 5) % | #################################        15
    [5, 10) % | ######################################## 18
   [10, 20) % | #############                            6
   [20, 30) % |                                          0
  [30, inf) % |                                          0
```

### Single-state groups

The stages are timed again on copies of both libraries without the groups with `when` of single-state arcs (8 in the fresh library and 8 in the tt_sp50_a10 library). Stages whose timed delay changes:

| replay | instance | cell | arc | edge | setting | STA with ps | STA without ps | ngspice ps | error with | error without |
|---|---|---|---|---|---|---|---|---|---|---|
| fresh | _171_ | sg13g2_a21oi_1 | B1 to Y | fall to rise | conditional groups | 86.809 | 79.079 | 82.6 | -4.84 % | +4.46 % |
| fresh | _172_ | sg13g2_nand2_1 | B to Y | rise to fall | conditional groups | 66.363 | 66.362 | 69.5 | +4.76 % | +4.76 % |
| fresh | _225_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | conditional groups | 92.246 | untimed | 95.2 | +3.19 % | untimed |
| fresh | _227_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | conditional groups | 196.943 | untimed | 200.3 | +1.68 % | untimed |
| aged | _169_ | sg13g2_nand2_1 | B to Y | fall to rise | conditional groups | 54.862 | 54.863 | 59.4 | +8.27 % | +8.27 % |
| aged | _171_ | sg13g2_a21oi_1 | B1 to Y | fall to rise | conditional groups | 98.636 | 90.755 | 95.3 | -3.41 % | +4.98 % |
| aged | _172_ | sg13g2_nand2_1 | B to Y | rise to fall | conditional groups | 74.507 | 74.511 | 78.0 | +4.74 % | +4.74 % |
| aged | _173_ | sg13g2_nand2_1 | B to Y | fall to rise | conditional groups | 55.426 | 55.427 | 61.6 | +11.11 % | +11.11 % |
| aged | _225_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | conditional groups | 106.587 | untimed | 110.1 | +3.27 % | untimed |
| aged | _227_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | conditional groups | 228.004 | untimed | 232.0 | +1.75 % | untimed |
| same path aged | _169_ | sg13g2_nand2_1 | B to Y | fall to rise | conditional groups | 54.862 | 54.863 | 59.4 | +8.27 % | +8.27 % |
| same path aged | _171_ | sg13g2_a21oi_1 | B1 to Y | fall to rise | conditional groups | 98.636 | 90.755 | 95.3 | -3.41 % | +4.98 % |
| same path aged | _172_ | sg13g2_nand2_1 | B to Y | rise to fall | conditional groups | 74.507 | 74.511 | 78.0 | +4.74 % | +4.74 % |
| same path aged | _173_ | sg13g2_nand2_1 | B to Y | fall to rise | conditional groups | 55.426 | 55.427 | 61.6 | +11.11 % | +11.11 % |
| same path aged | _225_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | conditional groups | 106.587 | untimed | 110.1 | +3.27 % | untimed |
| same path aged | _227_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | conditional groups | 228.004 | untimed | 232.0 | +1.75 % | untimed |

The added groups make these stages worse: _171_ (sg13g2_a21oi_1) B1 fall to Y rise in the fresh replay with conditional groups, 86.809 ps timed against 79.079 ps without them and 82.6 ps replayed; _169_ (sg13g2_nand2_1) B fall to Y rise in the aged replay with conditional groups, 54.862 ps timed against 54.863 ps without them and 59.4 ps replayed; _172_ (sg13g2_nand2_1) B rise to Y fall in the aged replay with conditional groups, 74.507 ps timed against 74.511 ps without them and 78.0 ps replayed; _173_ (sg13g2_nand2_1) B fall to Y rise in the aged replay with conditional groups, 55.426 ps timed against 55.427 ps without them and 61.6 ps replayed; _169_ (sg13g2_nand2_1) B fall to Y rise in the same path aged replay with conditional groups, 54.862 ps timed against 54.863 ps without them and 59.4 ps replayed; _172_ (sg13g2_nand2_1) B rise to Y fall in the same path aged replay with conditional groups, 74.507 ps timed against 74.511 ps without them and 78.0 ps replayed; _173_ (sg13g2_nand2_1) B fall to Y rise in the same path aged replay with conditional groups, 55.426 ps timed against 55.427 ps without them and 61.6 ps replayed.

Without them these stages are not timed: _225_ (sg13g2_a21oi_1) A2 fall to Y rise in the fresh replay with conditional groups; _227_ (sg13g2_a21oi_1) A2 fall to Y rise in the fresh replay with conditional groups; _225_ (sg13g2_a21oi_1) A2 fall to Y rise in the aged replay with conditional groups; _227_ (sg13g2_a21oi_1) A2 fall to Y rise in the aged replay with conditional groups; _225_ (sg13g2_a21oi_1) A2 fall to Y rise in the same path aged replay with conditional groups; _227_ (sg13g2_a21oi_1) A2 fall to Y rise in the same path aged replay with conditional groups.

## Aged corner tt_p100n100

The aged library is `sg13g2_aged_tt_p100n100.lib`.

| guardband | default groups ps | conditional groups ps | default groups share | conditional groups share |
|---|---|---|---|---|
| required (fresh-mapped, aged less fresh library) | 152.0 | 146.0 | 12.64 % | 12.49 % |
| contained (aged-mapped with the aged library, less fresh) | 152.0 | 146.0 | 12.64 % | 12.49 % |

### Path delay change

The top 100 paths of the fresh timing with default groups, each against the same path timed with the tt_p100n100 library on the same netlist, as a share of its fresh delay. OpenSTA lists a path once for each conditional arc that it can take, and such paths are counted once, at their worst.

```
[-inf, 0) % |                                          0
   [0, 4) % |                                          0
   [4, 8) % |                                          0
   [8, 9) % |                                          0
  [9, 10) % | #####                                    6
 [10, 11) % | #############                            16
 [11, 12) % | ################                         19
 [12, 13) % | ######################################## 49
 [13, 14) % | ########                                 10
 [14, 16) % |                                          0
 [16, 20) % |                                          0
[20, inf) % |                                          0
```

### Ranking

The top 20 paths of the fresh timing with default groups and their ranks in the tt_p100n100 timing of the same netlist.

| rank | start | end | fresh ns | aged ns | rank after ageing |
|---|---|---|---|---|---|
| 1 | a[1] | result[7] | 1.2030 | 1.3550 | 1 |
| 2 | b[1] | result[7] | 1.1990 | 1.3510 | 2 |
| 3 | b[0] | result[7] | 1.1940 | 1.3460 | 3 |
| 4 | a[0] | result[7] | 1.1890 | 1.3410 | 4 |
| 5 | a[0] | result[7] | 1.1760 | 1.3270 | 5 |
| 6 | b[0] | result[7] | 1.1700 | 1.3230 | 6 |
| 7 | carry_in | result[7] | 1.1660 | 1.3170 | 7 |
| 8 | b[1] | result[7] | 1.0490 | 1.1810 | 8 |
| 9 | a[1] | result[7] | 1.0450 | 1.1760 | 9 |
| 10 | a[1] | result[6] | 1.0380 | 1.1610 | 10 |
| 11 | b[1] | result[6] | 1.0340 | 1.1560 | 11 |
| 12 | b[0] | result[6] | 1.0290 | 1.1520 | 12 |
| 13 | a[1] | carry_out | 1.0270 | 1.1380 | 14 |
| 14 | a[0] | result[6] | 1.0250 | 1.1460 | 13 |
| 15 | b[1] | carry_out | 1.0190 | 1.1270 | 17 |
| 16 | a[0] | result[6] | 1.0110 | 1.1330 | 15 |
| 17 | b[0] | result[6] | 1.0060 | 1.1290 | 16 |
| 18 | carry_in | result[6] | 1.0010 | 1.1220 | 18 |
| 19 | b[0] | carry_out | 0.9843 | 1.0850 | 25 |
| 20 | a[1] | result[5] | 0.9815 | 1.1050 | 19 |

### Replay in ngspice

The critical path of the fresh and of the aged timing with default groups is replayed in ngspice, and the fresh critical path again with the aged netlists. Each replayed path is timed under both settings on the edges of its replay.

| check | path | setting | OpenSTA ns | ngspice ns | error | limit |
|---|---|---|---|---|---|---|
| tt_p100n100 fresh replay | a[1] to result[7] | default groups | 1.2030 | 1.2083 | +0.44 % | 10 % |
| tt_p100n100 aged replay | a[1] to result[7] | default groups | 1.3550 | 1.3668 | +0.87 % | 10 % |
| tt_p100n100 same path aged replay | a[1] to result[7] | default groups | 1.3550 | 1.3668 | +0.87 % | 10 % |
| tt_p100n100 same path, aged less fresh | a[1] to result[7] | default groups | 0.1520 | 0.1585 | +4.28 % | 25 % |
| tt_p100n100 fresh replay | a[1] to result[7] | conditional groups | 1.1690 | 1.2083 | +3.36 % | 10 % |
| tt_p100n100 aged replay | a[1] to result[7] | conditional groups | 1.3150 | 1.3668 | +3.94 % | 10 % |
| tt_p100n100 same path aged replay | a[1] to result[7] | conditional groups | 1.3150 | 1.3668 | +3.94 % | 10 % |
| tt_p100n100 same path, aged less fresh | a[1] to result[7] | conditional groups | 0.1460 | 0.1585 | +8.57 % | 25 % |

Stage delays of the fresh critical path:

| instance | cell | arc | edge | when | fresh STA default ps | fresh STA conditional ps | fresh ngspice ps | aged STA default ps | aged STA conditional ps | aged ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|
| _163_ | sg13g2_xnor2_1 | A to Y | fall to fall | B | 151.1 | 151.1 | 149.6 | 164.5 | 164.5 | 163.1 |
| _164_ | sg13g2_inv_1 | A to Y | fall to rise | always | 48.0 | 48.0 | 47.5 | 56.4 | 56.4 | 56.5 |
| _168_ | sg13g2_nand2_1 | A to Y | rise to fall | B | 42.9 | 42.9 | 44.2 | 45.7 | 45.7 | 48.0 |
| _169_ | sg13g2_nand2_1 | B to Y | fall to rise | A | 48.3 | 48.3 | 51.6 | 54.9 | 54.9 | 59.2 |
| _170_ | sg13g2_a21oi_1 | B1 to Y | rise to fall | A1&!A2 | 33.8 | 33.8 | 37.8 | 37.1 | 37.1 | 41.8 |
| _171_ | sg13g2_a21oi_1 | B1 to Y | fall to rise | A1&!A2 | 86.8 | 86.8 | 82.6 | 99.4 | 99.4 | 95.6 |
| _172_ | sg13g2_nand2_1 | B to Y | rise to fall | A | 66.4 | 66.4 | 69.5 | 74.1 | 74.1 | 77.7 |
| _173_ | sg13g2_nand2_1 | B to Y | fall to rise | A | 48.6 | 48.6 | 53.6 | 55.4 | 55.4 | 61.6 |
| _174_ | sg13g2_nand2_1 | B to Y | rise to fall | A | 51.9 | 51.9 | 55.4 | 56.7 | 56.7 | 61.0 |
| _175_ | sg13g2_nand2_1 | B to Y | fall to rise | A | 47.3 | 47.3 | 51.6 | 53.8 | 53.8 | 59.2 |
| _176_ | sg13g2_nand2_1 | B to Y | rise to fall | A | 65.3 | 65.3 | 69.6 | 70.8 | 70.8 | 76.0 |
| _177_ | sg13g2_nand2_1 | B to Y | fall to rise | A | 54.4 | 54.4 | 59.2 | 61.8 | 61.8 | 68.1 |
| _179_ | sg13g2_nand2_1 | B to Y | rise to fall | A | 65.5 | 65.5 | 69.2 | 70.9 | 70.9 | 75.3 |
| _225_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | A1&!B1 | 92.2 | 92.2 | 95.2 | 107.4 | 107.4 | 110.8 |
| _226_ | sg13g2_xnor2_1 | B to Y | rise to fall | !A | 102.9 | 69.6 | 71.3 | 116.5 | 76.7 | 79.0 |
| _227_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | A1&!B1 | 197.2 | 196.9 | 200.3 | 229.7 | 229.5 | 233.9 |

### Stage errors

The ngspice delay of each stage of the 3 replays is set against OpenSTA's delay of the same stage on the same edges, as an error in %.

With default groups the worst of the 48 stages is _226_ (sg13g2_xnor2_1) B rise to Y fall in the aged replay, timed at 116.5 ps and replayed at 79.0 ps (-32.22 %).

```
[-inf, -30) % | ########                                 3
 [-30, -20) % |                                          0
 [-20, -10) % |                                          0
  [-10, -5) % |                                          0
    [-5, 0) % | ##################                       7
     [0, 5) % | ##############################           12
    [5, 10) % | ######################################## 16
   [10, 20) % | #########################                10
   [20, 30) % |                                          0
  [30, inf) % |                                          0
```

With conditional groups the worst of the 48 stages is _170_ (sg13g2_a21oi_1) B1 rise to Y fall in the aged replay, timed at 37.1 ps and replayed at 41.8 ps (+12.54 %).

```
[-inf, -30) % |                                          0
 [-30, -20) % |                                          0
 [-20, -10) % |                                          0
  [-10, -5) % |                                          0
    [-5, 0) % | ##################                       7
     [0, 5) % | ######################################   15
    [5, 10) % | ######################################## 16
   [10, 20) % | #########################                10
   [20, 30) % |                                          0
  [30, inf) % |                                          0
```

### Single-state groups

The stages are timed again on copies of both libraries without the groups with `when` of single-state arcs (8 in the fresh library and 8 in the tt_p100n100 library). Stages whose timed delay changes:

| replay | instance | cell | arc | edge | setting | STA with ps | STA without ps | ngspice ps | error with | error without |
|---|---|---|---|---|---|---|---|---|---|---|
| fresh | _171_ | sg13g2_a21oi_1 | B1 to Y | fall to rise | conditional groups | 86.809 | 79.079 | 82.6 | -4.84 % | +4.46 % |
| fresh | _172_ | sg13g2_nand2_1 | B to Y | rise to fall | conditional groups | 66.363 | 66.362 | 69.5 | +4.76 % | +4.76 % |
| fresh | _225_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | conditional groups | 92.246 | untimed | 95.2 | +3.19 % | untimed |
| fresh | _227_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | conditional groups | 196.943 | untimed | 200.3 | +1.68 % | untimed |
| aged | _169_ | sg13g2_nand2_1 | B to Y | fall to rise | conditional groups | 54.941 | 54.942 | 59.2 | +7.83 % | +7.83 % |
| aged | _171_ | sg13g2_a21oi_1 | B1 to Y | fall to rise | conditional groups | 99.370 | 91.514 | 95.6 | -3.75 % | +4.51 % |
| aged | _172_ | sg13g2_nand2_1 | B to Y | rise to fall | conditional groups | 74.126 | 74.130 | 77.7 | +4.78 % | +4.77 % |
| aged | _225_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | conditional groups | 107.372 | untimed | 110.8 | +3.22 % | untimed |
| aged | _227_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | conditional groups | 229.547 | untimed | 233.9 | +1.91 % | untimed |
| same path aged | _169_ | sg13g2_nand2_1 | B to Y | fall to rise | conditional groups | 54.941 | 54.942 | 59.2 | +7.83 % | +7.83 % |
| same path aged | _171_ | sg13g2_a21oi_1 | B1 to Y | fall to rise | conditional groups | 99.370 | 91.514 | 95.6 | -3.75 % | +4.51 % |
| same path aged | _172_ | sg13g2_nand2_1 | B to Y | rise to fall | conditional groups | 74.126 | 74.130 | 77.7 | +4.78 % | +4.77 % |
| same path aged | _225_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | conditional groups | 107.372 | untimed | 110.8 | +3.22 % | untimed |
| same path aged | _227_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | conditional groups | 229.547 | untimed | 233.9 | +1.91 % | untimed |

The added groups make these stages worse: _171_ (sg13g2_a21oi_1) B1 fall to Y rise in the fresh replay with conditional groups, 86.809 ps timed against 79.079 ps without them and 82.6 ps replayed; _169_ (sg13g2_nand2_1) B fall to Y rise in the aged replay with conditional groups, 54.941 ps timed against 54.942 ps without them and 59.2 ps replayed; _172_ (sg13g2_nand2_1) B rise to Y fall in the aged replay with conditional groups, 74.126 ps timed against 74.130 ps without them and 77.7 ps replayed; _169_ (sg13g2_nand2_1) B fall to Y rise in the same path aged replay with conditional groups, 54.941 ps timed against 54.942 ps without them and 59.2 ps replayed; _172_ (sg13g2_nand2_1) B rise to Y fall in the same path aged replay with conditional groups, 74.126 ps timed against 74.130 ps without them and 77.7 ps replayed.

Without them these stages are not timed: _225_ (sg13g2_a21oi_1) A2 fall to Y rise in the fresh replay with conditional groups; _227_ (sg13g2_a21oi_1) A2 fall to Y rise in the fresh replay with conditional groups; _225_ (sg13g2_a21oi_1) A2 fall to Y rise in the aged replay with conditional groups; _227_ (sg13g2_a21oi_1) A2 fall to Y rise in the aged replay with conditional groups; _225_ (sg13g2_a21oi_1) A2 fall to Y rise in the same path aged replay with conditional groups; _227_ (sg13g2_a21oi_1) A2 fall to Y rise in the same path aged replay with conditional groups.

