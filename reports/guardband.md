Written by `python3 -m agedlib.flow --fresh build/lib/tt/sg13g2_aged_tt.lib --aged build/lib/tt_p100n100/sg13g2_aged_tt_p100n100.lib --build build/flow --report reports/guardband.md` on commit 40820de in 23 s.

# Guardband of the test design

The test design (`tests/cases/adder_cmp.v`) is mapped by Yosys and ABC onto the fresh library and onto the aged library, and OpenSTA times it with a virtual clock, zero input delays, an input slew of 0.0966 ns and a load of 0.0234 pF on every output. Both points lie on the library grid.

| timing | netlist | library | cells | worst path delay ns | SDF arcs read back |
|---|---|---|---|---|---|
| fresh | fresh | sg13g2_aged_tt.lib | 130 | 1.2030 | 687 |
| fresh-mapped, aged | fresh | sg13g2_aged_tt_p100n100.lib | 130 | 1.3550 | 687 |
| aged | aged | sg13g2_aged_tt_p100n100.lib | 130 | 1.3550 | 687 |

| guardband | ps | share of the fresh delay |
|---|---|---|
| required (fresh-mapped, aged less fresh library) | 152.0 | 12.64 % |
| contained (aged-mapped with the aged library, less fresh) | 152.0 | 12.64 % |

## Path delay change

The top 100 paths of the fresh timing, each against the same path timed with the aged library on the same netlist, as a share of its fresh delay. OpenSTA lists a path once for each conditional arc that it can take, and such paths are counted once, at their worst.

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

## Ranking

The top 20 paths of the fresh timing and their ranks in the aged timing of the same netlist.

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

## Replay in ngspice

The critical path of the fresh and of the aged timing is replayed in ngspice on the corner's cell netlists, with each stage's side inputs held at the state that is slowest at the stage's slew and load and each stage output loaded with the library capacitance of its other fanout pins. The fresh critical path is replayed again with the aged netlists, and the difference of the two replays is set against OpenSTA's difference for that path.

| replay | path | stages | OpenSTA ns | ngspice ns | error | limit |
|---|---|---|---|---|---|---|
| fresh | a[1] to result[7] | 16 | 1.2030 | 1.2083 | +0.44 % | 10 % |
| aged | a[1] to result[7] | 16 | 1.3550 | 1.3668 | +0.87 % | 10 % |
| same path aged | a[1] to result[7] | 16 | 1.3550 | 1.3668 | +0.87 % | 10 % |
| same path, aged less fresh | a[1] to result[7] |  | 0.1520 | 0.1585 | +4.28 % | 25 % |

Stage delays of the fresh critical path:

| instance | cell | arc | edge | when | fresh STA ps | fresh ngspice ps | aged STA ps | aged ngspice ps |
|---|---|---|---|---|---|---|---|---|
| _163_ | sg13g2_xnor2_1 | A to Y | fall to fall | B | 151.1 | 149.6 | 164.5 | 163.1 |
| _164_ | sg13g2_inv_1 | A to Y | fall to rise | always | 48.0 | 47.5 | 56.4 | 56.5 |
| _168_ | sg13g2_nand2_1 | A to Y | rise to fall | B | 42.9 | 44.2 | 45.6 | 48.0 |
| _169_ | sg13g2_nand2_1 | B to Y | fall to rise | A | 48.3 | 51.6 | 55.0 | 59.2 |
| _170_ | sg13g2_a21oi_1 | B1 to Y | rise to fall | A1&!A2 | 33.8 | 37.8 | 37.1 | 41.8 |
| _171_ | sg13g2_a21oi_1 | B1 to Y | fall to rise | A1&!A2 | 86.8 | 82.6 | 99.4 | 95.6 |
| _172_ | sg13g2_nand2_1 | B to Y | rise to fall | A | 66.4 | 69.5 | 74.1 | 77.7 |
| _173_ | sg13g2_nand2_1 | B to Y | fall to rise | A | 48.6 | 53.6 | 55.4 | 61.6 |
| _174_ | sg13g2_nand2_1 | B to Y | rise to fall | A | 51.9 | 55.4 | 56.7 | 61.0 |
| _175_ | sg13g2_nand2_1 | B to Y | fall to rise | A | 47.3 | 51.6 | 53.8 | 59.2 |
| _176_ | sg13g2_nand2_1 | B to Y | rise to fall | A | 65.3 | 69.6 | 70.8 | 76.0 |
| _177_ | sg13g2_nand2_1 | B to Y | fall to rise | A | 54.4 | 59.2 | 61.7 | 68.1 |
| _179_ | sg13g2_nand2_1 | B to Y | rise to fall | A | 65.5 | 69.2 | 70.9 | 75.3 |
| _225_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | A1&!B1 | 92.2 | 95.2 | 107.6 | 110.8 |
| _226_ | sg13g2_xnor2_1 | B to Y | rise to fall | !A | 102.5 | 71.3 | 116.0 | 79.0 |
| _227_ | sg13g2_a21oi_1 | A2 to Y | fall to rise | A1&!B1 | 198.0 | 200.3 | 230.0 | 233.9 |

The default group of a non-unate arc holds the slowest state of either sense, and OpenSTA applies it to both input edges, while a replayed stage can only take the states that turn its own input edge into its output edge. Such a stage replays faster than it is timed.

