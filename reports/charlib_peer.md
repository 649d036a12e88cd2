Written by `python3 -m agedlib.peer.charlib --cells sg13g2_inv_1 sg13g2_nand2_1 --library liberty/sg13g2_aged_tt.lib --out build/final_reports/charlib_peer.md` on commit d148f87, with CharLib 1.0.0 and PySpice 1.5 in CharLib's own venv.

# CharLib against agedlib at tt

CharLib is told each cell's function as agedlib recognises it and runs the kit's subcircuit, under its upper-case name, on the kit's tt models at the supply, temperature, thresholds and grid of agedlib's tt library. PySpice 1.5 is patched at run time by the project's adapter, which stands in for the PySpice fork that CharLib names and no registry serves. CharLib's input ramp runs from 0 to 100 % over the index slew, so its 20 to 80 % time is 0.6 of the index. Each CharLib entry is therefore set beside agedlib's table at the same slew and load and beside agedlib's table read at 0.6 of the slew. A CharLib entry whose slew lies outside agedlib's index is left out of that comparison. CharLib writes one timing group for every input and output, which is set beside agedlib's default group of the arc. A difference is CharLib less agedlib, in percent of agedlib's value.

| figure | value |
|---|---|
| cells asked for | 2 |
| cells CharLib could not characterise | 0 |
| arc and pin differences | 5 |
| table entries | 588 |
| entries beyond 1 % at 0.6 of the slew | 111 |

## Arc differences

- sg13g2_inv_1 A to Y: timing_sense negative_unate in agedlib, none in CharLib
- sg13g2_nand2_1 A to Y: timing_sense negative_unate in agedlib, none in CharLib
- sg13g2_nand2_1 A to Y: when B, none in agedlib, none in CharLib
- sg13g2_nand2_1 B to Y: timing_sense negative_unate in agedlib, none in CharLib
- sg13g2_nand2_1 B to Y: when A, none in agedlib, none in CharLib

## Tables

The worst entry is the one of largest relative difference, and the largest one in picoseconds is given beside it, each with its point.

| table | entries at the same index | median | worst | largest |
|---|---|---|---|---|
| cell_rise | 147 | -15.15 % | -23.13 % at 1.263 ns, 0.108 pF | -431.2 ps at 2.5074 ns, 0.3 pF |
| rise_transition | 147 | -3.77 % | -30.26 % at 2.5074 ns, 0.001 pF | -252.5 ps at 2.5074 ns, 0.18 pF |
| cell_fall | 147 | -15.23 % | -24.30 % at 0.6408 ns, 0.0648 pF | -435.0 ps at 2.5074 ns, 0.3 pF |
| fall_transition | 147 | -2.07 % | -31.16 % at 0.6408 ns, 0.001 pF | -249.0 ps at 2.5074 ns, 0.18 pF |
| all | 588 | -11.45 % | -31.16 % at 0.6408 ns, 0.001 pF | -435.0 ps at 2.5074 ns, 0.3 pF |

| table | entries at 0.6 of the slew | median | worst | largest | beyond 1 % |
|---|---|---|---|---|---|
| cell_rise | 126 | -0.01 % | +1.57 % at 2.5074 ns, 0.001 pF | +14.5 ps at 2.5074 ns, 0.18 pF | 39 |
| rise_transition | 126 | -0.03 % | +2.12 % at 0.0966 ns, 0.001 pF | -13.5 ps at 2.5074 ns, 0.3 pF | 30 |
| cell_fall | 126 | -0.00 % | +1.31 % at 2.5074 ns, 0.0648 pF | +13.0 ps at 2.5074 ns, 0.18 pF | 25 |
| fall_transition | 126 | -0.02 % | +2.99 % at 0.0966 ns, 0.001 pF | -13.8 ps at 2.5074 ns, 0.3 pF | 17 |
| all | 504 | -0.01 % | +2.99 % at 0.0966 ns, 0.001 pF | +14.5 ps at 2.5074 ns, 0.18 pF | 111 |

## Histograms

### cell_rise at the same index

```
[-inf, -25) % |                                          0
 [-25, -10) % | ######################################## 99
  [-10, -5) % | #######                                  17
   [-5, -2) % | ######                                   16
   [-2, -1) % | ####                                     9
    [-1, 0) % | ##                                       6
     [0, 1) % |                                          0
     [1, 2) % |                                          0
     [2, 5) % |                                          0
    [5, 10) % |                                          0
   [10, 25) % |                                          0
  [25, inf) % |                                          0
```

### cell_rise at 0.6 of the slew

```
[-inf, -25) % |                                          0
 [-25, -10) % |                                          0
  [-10, -5) % |                                          0
   [-5, -2) % |                                          0
   [-2, -1) % |                                          0
    [-1, 0) % | ######################################## 66
     [0, 1) % | #############                            21
     [1, 2) % | ########################                 39
     [2, 5) % |                                          0
    [5, 10) % |                                          0
   [10, 25) % |                                          0
  [25, inf) % |                                          0
```

### rise_transition at the same index

```
[-inf, -25) % | #############################            42
 [-25, -10) % | ##############                           21
  [-10, -5) % | ######                                   9
   [-5, -2) % | #####                                    7
   [-2, -1) % | #                                        2
    [-1, 0) % | ######################################## 58
     [0, 1) % | ###                                      5
     [1, 2) % | #                                        2
     [2, 5) % | #                                        1
    [5, 10) % |                                          0
   [10, 25) % |                                          0
  [25, inf) % |                                          0
```

### rise_transition at 0.6 of the slew

```
[-inf, -25) % |                                          0
 [-25, -10) % |                                          0
  [-10, -5) % |                                          0
   [-5, -2) % |                                          0
   [-2, -1) % | #####                                    9
    [-1, 0) % | ######################################## 75
     [0, 1) % | ###########                              21
     [1, 2) % | ###########                              20
     [2, 5) % | #                                        1
    [5, 10) % |                                          0
   [10, 25) % |                                          0
  [25, inf) % |                                          0
```

### cell_fall at the same index

```
[-inf, -25) % |                                          0
 [-25, -10) % | ######################################## 90
  [-10, -5) % | ##########                               22
   [-5, -2) % | ########                                 17
   [-2, -1) % | ####                                     10
    [-1, 0) % | ####                                     8
     [0, 1) % |                                          0
     [1, 2) % |                                          0
     [2, 5) % |                                          0
    [5, 10) % |                                          0
   [10, 25) % |                                          0
  [25, inf) % |                                          0
```

### cell_fall at 0.6 of the slew

```
[-inf, -25) % |                                          0
 [-25, -10) % |                                          0
  [-10, -5) % |                                          0
   [-5, -2) % |                                          0
   [-2, -1) % |                                          0
    [-1, 0) % | ######################################## 68
     [0, 1) % | ###################                      33
     [1, 2) % | ###############                          25
     [2, 5) % |                                          0
    [5, 10) % |                                          0
   [10, 25) % |                                          0
  [25, inf) % |                                          0
```

### fall_transition at the same index

```
[-inf, -25) % | #####################                    31
 [-25, -10) % | ##################                       27
  [-10, -5) % | #####                                    7
   [-5, -2) % | ######                                   9
   [-2, -1) % | ##                                       3
    [-1, 0) % | ######################################## 60
     [0, 1) % | #####                                    7
     [1, 2) % | ##                                       3
     [2, 5) % |                                          0
    [5, 10) % |                                          0
   [10, 25) % |                                          0
  [25, inf) % |                                          0
```

### fall_transition at 0.6 of the slew

```
[-inf, -25) % |                                          0
 [-25, -10) % |                                          0
  [-10, -5) % |                                          0
   [-5, -2) % |                                          0
   [-2, -1) % | ###                                      6
    [-1, 0) % | ######################################## 80
     [0, 1) % | ##############                           29
     [1, 2) % | #####                                    10
     [2, 5) % |                                          1
    [5, 10) % |                                          0
   [10, 25) % |                                          0
  [25, inf) % |                                          0
```

### all at the same index

```
[-inf, -25) % | ############                             73
 [-25, -10) % | ######################################## 237
  [-10, -5) % | #########                                55
   [-5, -2) % | ########                                 49
   [-2, -1) % | ####                                     24
    [-1, 0) % | ######################                   132
     [0, 1) % | ##                                       12
     [1, 2) % | #                                        5
     [2, 5) % |                                          1
    [5, 10) % |                                          0
   [10, 25) % |                                          0
  [25, inf) % |                                          0
```

### all at 0.6 of the slew

```
[-inf, -25) % |                                          0
 [-25, -10) % |                                          0
  [-10, -5) % |                                          0
   [-5, -2) % |                                          0
   [-2, -1) % | ##                                       15
    [-1, 0) % | ######################################## 289
     [0, 1) % | ##############                           104
     [1, 2) % | #############                            94
     [2, 5) % |                                          2
    [5, 10) % |                                          0
   [10, 25) % |                                          0
  [25, inf) % |                                          0
```

## Input capacitance

| cell | pin | CharLib (pF) | agedlib (pF) | difference |
|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.002758 | 0.003071 | -10.20 % |
| sg13g2_nand2_1 | A | 0.002620 | 0.002921 | -10.31 % |
| sg13g2_nand2_1 | B | 0.002680 | 0.003118 | -14.05 % |

## Entries beyond 1 %

Entries read at 0.6 of the slew, counted by table at each of CharLib's slews and at each load.

| CharLib slew (ns) | cell_rise | rise_transition | cell_fall | fall_transition | all |
|---|---|---|---|---|---|
| 0.0966 | 0 | 2 | 0 | 2 | 4 |
| 0.174 | 0 | 3 | 0 | 3 | 6 |
| 0.3294 | 0 | 3 | 0 | 2 | 5 |
| 0.6408 | 9 | 4 | 3 | 2 | 18 |
| 1.263 | 12 | 6 | 9 | 3 | 30 |
| 2.5074 | 18 | 12 | 13 | 5 | 48 |

| CharLib load (pF) | cell_rise | rise_transition | cell_fall | fall_transition | all |
|---|---|---|---|---|---|
| 0.001 | 9 | 12 | 2 | 9 | 32 |
| 0.0234 | 9 | 5 | 8 | 1 | 23 |
| 0.039 | 9 | 3 | 6 | 2 | 20 |
| 0.0648 | 6 | 2 | 5 | 1 | 14 |
| 0.108 | 3 | 3 | 3 | 1 | 10 |
| 0.18 | 3 | 2 | 1 | 2 | 8 |
| 0.3 | 0 | 3 | 0 | 1 | 4 |

## Direct runs

Every entry beyond 1 % was run again by this command in agedlib's own arc deck exactly at its point. The index slew of the run is 0.6 of CharLib's slew, so that the ramp is CharLib's, and every sensitising state is run and the slowest kept, as in agedlib's default group. A difference of more than 1 % from the run is CharLib's when CharLib's value has it and the interpolation's when agedlib's table read at that point has it.

| difference owned by | cell_rise | rise_transition | cell_fall | fall_transition | all |
|---|---|---|---|---|---|
| CharLib's | 0 | 3 | 0 | 4 | 7 |
| neither, both within 1 % | 0 | 13 | 0 | 4 | 17 |
| the interpolation's | 39 | 14 | 25 | 9 | 87 |

## Every entry beyond 1 %

Read at 0.6 of the slew. Every entry with both figures is in the CSV beside the run.

| entry | CharLib | agedlib | difference | direct run | CharLib against the run | table against the run | owned by | deck |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 A to Y cell_rise at 0.6408 ns, 0.001 pF | 0.065132 | 0.064453 | +1.05 % | 0.065153 | -0.03 % | -1.07 % | the interpolation's | build/peer/direct/direct_1.sp |
| sg13g2_inv_1 A to Y cell_rise at 0.6408 ns, 0.0234 pF | 0.222504 | 0.219937 | +1.17 % | 0.222507 | -0.00 % | -1.15 % | the interpolation's | build/peer/direct/direct_2.sp |
| sg13g2_inv_1 A to Y cell_rise at 0.6408 ns, 0.039 pF | 0.281150 | 0.278036 | +1.12 % | 0.281145 | +0.00 % | -1.11 % | the interpolation's | build/peer/direct/direct_3.sp |
| sg13g2_inv_1 A to Y cell_rise at 1.263 ns, 0.001 pF | 0.080355 | 0.079389 | +1.22 % | 0.080363 | -0.01 % | -1.21 % | the interpolation's | build/peer/direct/direct_1.sp |
| sg13g2_inv_1 A to Y cell_rise at 1.263 ns, 0.0234 pF | 0.306188 | 0.302265 | +1.30 % | 0.306185 | +0.00 % | -1.28 % | the interpolation's | build/peer/direct/direct_2.sp |
| sg13g2_inv_1 A to Y cell_rise at 1.263 ns, 0.039 pF | 0.393732 | 0.388693 | +1.30 % | 0.393722 | +0.00 % | -1.28 % | the interpolation's | build/peer/direct/direct_3.sp |
| sg13g2_inv_1 A to Y cell_rise at 1.263 ns, 0.0648 pF | 0.502343 | 0.496156 | +1.25 % | 0.502338 | +0.00 % | -1.23 % | the interpolation's | build/peer/direct/direct_4.sp |
| sg13g2_inv_1 A to Y cell_rise at 2.5074 ns, 0.001 pF | 0.095175 | 0.093903 | +1.35 % | 0.095194 | -0.02 % | -1.36 % | the interpolation's | build/peer/direct/direct_1.sp |
| sg13g2_inv_1 A to Y cell_rise at 2.5074 ns, 0.0234 pF | 0.411947 | 0.406538 | +1.33 % | 0.411910 | +0.01 % | -1.30 % | the interpolation's | build/peer/direct/direct_2.sp |
| sg13g2_inv_1 A to Y cell_rise at 2.5074 ns, 0.039 pF | 0.540759 | 0.533503 | +1.36 % | 0.540732 | +0.01 % | -1.34 % | the interpolation's | build/peer/direct/direct_3.sp |
| sg13g2_inv_1 A to Y cell_rise at 2.5074 ns, 0.0648 pF | 0.703090 | 0.693606 | +1.37 % | 0.703074 | +0.00 % | -1.35 % | the interpolation's | build/peer/direct/direct_4.sp |
| sg13g2_inv_1 A to Y cell_rise at 2.5074 ns, 0.108 pF | 0.906539 | 0.894650 | +1.33 % | 0.906524 | +0.00 % | -1.31 % | the interpolation's | build/peer/direct/direct_5.sp |
| sg13g2_inv_1 A to Y cell_rise at 2.5074 ns, 0.18 pF | 1.158535 | 1.144142 | +1.26 % | 1.158536 | -0.00 % | -1.24 % | the interpolation's | build/peer/direct/direct_6.sp |
| sg13g2_inv_1 A to Y rise_transition at 0.0966 ns, 0.001 pF | 0.020840 | 0.020407 | +2.12 % | 0.020414 | +2.09 % | -0.04 % | CharLib's | build/peer/direct/direct_1.sp |
| sg13g2_inv_1 A to Y rise_transition at 0.174 ns, 0.001 pF | 0.029714 | 0.029260 | +1.55 % | 0.029411 | +1.03 % | -0.51 % | CharLib's | build/peer/direct/direct_1.sp |
| sg13g2_inv_1 A to Y rise_transition at 0.3294 ns, 0.001 pF | 0.043686 | 0.043172 | +1.19 % | 0.043508 | +0.41 % | -0.77 % | neither, both within 1 % | build/peer/direct/direct_1.sp |
| sg13g2_inv_1 A to Y rise_transition at 0.6408 ns, 0.001 pF | 0.065442 | 0.064779 | +1.02 % | 0.065310 | +0.20 % | -0.81 % | neither, both within 1 % | build/peer/direct/direct_1.sp |
| sg13g2_inv_1 A to Y rise_transition at 1.263 ns, 0.0234 pF | 0.244478 | 0.241961 | +1.04 % | 0.244504 | -0.01 % | -1.04 % | the interpolation's | build/peer/direct/direct_2.sp |
| sg13g2_inv_1 A to Y rise_transition at 1.263 ns, 0.108 pF | 0.492359 | 0.497582 | -1.05 % | 0.492549 | -0.04 % | +1.02 % | the interpolation's | build/peer/direct/direct_5.sp |
| sg13g2_inv_1 A to Y rise_transition at 2.5074 ns, 0.0234 pF | 0.368137 | 0.364351 | +1.04 % | 0.368184 | -0.01 % | -1.04 % | the interpolation's | build/peer/direct/direct_2.sp |
| sg13g2_inv_1 A to Y rise_transition at 2.5074 ns, 0.039 pF | 0.448262 | 0.443464 | +1.08 % | 0.448368 | -0.02 % | -1.09 % | the interpolation's | build/peer/direct/direct_3.sp |
| sg13g2_inv_1 A to Y rise_transition at 2.5074 ns, 0.0648 pF | 0.547082 | 0.541481 | +1.03 % | 0.547271 | -0.03 % | -1.06 % | the interpolation's | build/peer/direct/direct_4.sp |
| sg13g2_inv_1 A to Y rise_transition at 2.5074 ns, 0.3 pF | 1.260040 | 1.273017 | -1.02 % | 1.260471 | -0.03 % | +1.00 % | neither, both within 1 % | build/peer/direct/direct_7.sp |
| sg13g2_inv_1 A to Y cell_fall at 0.6408 ns, 0.0234 pF | 0.211231 | 0.208883 | +1.12 % | 0.211221 | +0.00 % | -1.11 % | the interpolation's | build/peer/direct/direct_2.sp |
| sg13g2_inv_1 A to Y cell_fall at 0.6408 ns, 0.039 pF | 0.262754 | 0.259940 | +1.08 % | 0.262752 | +0.00 % | -1.07 % | the interpolation's | build/peer/direct/direct_3.sp |
| sg13g2_inv_1 A to Y cell_fall at 1.263 ns, 0.001 pF | 0.091644 | 0.090643 | +1.10 % | 0.091640 | +0.00 % | -1.09 % | the interpolation's | build/peer/direct/direct_1.sp |
| sg13g2_inv_1 A to Y cell_fall at 1.263 ns, 0.0234 pF | 0.298467 | 0.294770 | +1.25 % | 0.298440 | +0.01 % | -1.23 % | the interpolation's | build/peer/direct/direct_2.sp |
| sg13g2_inv_1 A to Y cell_fall at 1.263 ns, 0.039 pF | 0.376317 | 0.371684 | +1.25 % | 0.376284 | +0.01 % | -1.22 % | the interpolation's | build/peer/direct/direct_3.sp |
| sg13g2_inv_1 A to Y cell_fall at 1.263 ns, 0.0648 pF | 0.472091 | 0.466470 | +1.21 % | 0.472069 | +0.00 % | -1.19 % | the interpolation's | build/peer/direct/direct_4.sp |
| sg13g2_inv_1 A to Y cell_fall at 1.263 ns, 0.108 pF | 0.590986 | 0.584321 | +1.14 % | 0.590966 | +0.00 % | -1.12 % | the interpolation's | build/peer/direct/direct_5.sp |
| sg13g2_inv_1 A to Y cell_fall at 2.5074 ns, 0.001 pF | 0.119417 | 0.118088 | +1.13 % | 0.119403 | +0.01 % | -1.10 % | the interpolation's | build/peer/direct/direct_1.sp |
| sg13g2_inv_1 A to Y cell_fall at 2.5074 ns, 0.0234 pF | 0.415372 | 0.410083 | +1.29 % | 0.415355 | +0.00 % | -1.27 % | the interpolation's | build/peer/direct/direct_2.sp |
| sg13g2_inv_1 A to Y cell_fall at 2.5074 ns, 0.039 pF | 0.531882 | 0.524983 | +1.31 % | 0.531792 | +0.02 % | -1.28 % | the interpolation's | build/peer/direct/direct_3.sp |
| sg13g2_inv_1 A to Y cell_fall at 2.5074 ns, 0.0648 pF | 0.676937 | 0.668154 | +1.31 % | 0.676852 | +0.01 % | -1.29 % | the interpolation's | build/peer/direct/direct_4.sp |
| sg13g2_inv_1 A to Y cell_fall at 2.5074 ns, 0.108 pF | 0.856981 | 0.846142 | +1.28 % | 0.856883 | +0.01 % | -1.25 % | the interpolation's | build/peer/direct/direct_5.sp |
| sg13g2_inv_1 A to Y cell_fall at 2.5074 ns, 0.18 pF | 1.078217 | 1.065183 | +1.22 % | 1.078164 | +0.00 % | -1.20 % | the interpolation's | build/peer/direct/direct_6.sp |
| sg13g2_inv_1 A to Y fall_transition at 0.0966 ns, 0.001 pF | 0.017150 | 0.016652 | +2.99 % | 0.016658 | +2.96 % | -0.04 % | CharLib's | build/peer/direct/direct_1.sp |
| sg13g2_inv_1 A to Y fall_transition at 0.174 ns, 0.001 pF | 0.025334 | 0.024903 | +1.73 % | 0.025026 | +1.23 % | -0.49 % | CharLib's | build/peer/direct/direct_1.sp |
| sg13g2_inv_1 A to Y fall_transition at 0.3294 ns, 0.001 pF | 0.038758 | 0.038278 | +1.25 % | 0.038578 | +0.47 % | -0.78 % | neither, both within 1 % | build/peer/direct/direct_1.sp |
| sg13g2_inv_1 A to Y fall_transition at 0.6408 ns, 0.0648 pF | 0.221424 | 0.224013 | -1.16 % | 0.221531 | -0.05 % | +1.12 % | the interpolation's | build/peer/direct/direct_4.sp |
| sg13g2_inv_1 A to Y fall_transition at 1.263 ns, 0.108 pF | 0.390240 | 0.394915 | -1.18 % | 0.390420 | -0.05 % | +1.15 % | the interpolation's | build/peer/direct/direct_5.sp |
| sg13g2_inv_1 A to Y fall_transition at 1.263 ns, 0.18 pF | 0.562871 | 0.569169 | -1.11 % | 0.563156 | -0.05 % | +1.07 % | the interpolation's | build/peer/direct/direct_6.sp |
| sg13g2_inv_1 A to Y fall_transition at 2.5074 ns, 0.039 pF | 0.396627 | 0.392549 | +1.04 % | 0.396723 | -0.02 % | -1.05 % | the interpolation's | build/peer/direct/direct_3.sp |
| sg13g2_inv_1 A to Y fall_transition at 2.5074 ns, 0.3 pF | 0.969813 | 0.981913 | -1.23 % | 0.970277 | -0.05 % | +1.20 % | the interpolation's | build/peer/direct/direct_7.sp |
| sg13g2_nand2_1 A to Y cell_rise at 0.6408 ns, 0.001 pF | 0.075403 | 0.074557 | +1.13 % | 0.075425 | -0.03 % | -1.15 % | the interpolation's | build/peer/direct/direct_8.sp |
| sg13g2_nand2_1 A to Y cell_rise at 0.6408 ns, 0.0234 pF | 0.226159 | 0.223536 | +1.17 % | 0.226155 | +0.00 % | -1.16 % | the interpolation's | build/peer/direct/direct_9.sp |
| sg13g2_nand2_1 A to Y cell_rise at 0.6408 ns, 0.039 pF | 0.284087 | 0.280935 | +1.12 % | 0.284087 | -0.00 % | -1.11 % | the interpolation's | build/peer/direct/direct_10.sp |
| sg13g2_nand2_1 A to Y cell_rise at 1.263 ns, 0.001 pF | 0.092773 | 0.091549 | +1.34 % | 0.092785 | -0.01 % | -1.33 % | the interpolation's | build/peer/direct/direct_8.sp |
| sg13g2_nand2_1 A to Y cell_rise at 1.263 ns, 0.0234 pF | 0.310851 | 0.306800 | +1.32 % | 0.310852 | -0.00 % | -1.30 % | the interpolation's | build/peer/direct/direct_9.sp |
| sg13g2_nand2_1 A to Y cell_rise at 1.263 ns, 0.039 pF | 0.397491 | 0.392376 | +1.30 % | 0.397473 | +0.00 % | -1.28 % | the interpolation's | build/peer/direct/direct_10.sp |
| sg13g2_nand2_1 A to Y cell_rise at 1.263 ns, 0.0648 pF | 0.505404 | 0.499148 | +1.25 % | 0.505393 | +0.00 % | -1.24 % | the interpolation's | build/peer/direct/direct_11.sp |
| sg13g2_nand2_1 A to Y cell_rise at 2.5074 ns, 0.001 pF | 0.107949 | 0.106282 | +1.57 % | 0.107949 | -0.00 % | -1.54 % | the interpolation's | build/peer/direct/direct_8.sp |
| sg13g2_nand2_1 A to Y cell_rise at 2.5074 ns, 0.0234 pF | 0.416910 | 0.411259 | +1.37 % | 0.416860 | +0.01 % | -1.34 % | the interpolation's | build/peer/direct/direct_9.sp |
| sg13g2_nand2_1 A to Y cell_rise at 2.5074 ns, 0.039 pF | 0.544896 | 0.537452 | +1.39 % | 0.544834 | +0.01 % | -1.35 % | the interpolation's | build/peer/direct/direct_10.sp |
| sg13g2_nand2_1 A to Y cell_rise at 2.5074 ns, 0.0648 pF | 0.706556 | 0.696940 | +1.38 % | 0.706538 | +0.00 % | -1.36 % | the interpolation's | build/peer/direct/direct_11.sp |
| sg13g2_nand2_1 A to Y cell_rise at 2.5074 ns, 0.108 pF | 0.909462 | 0.897459 | +1.34 % | 0.909430 | +0.00 % | -1.32 % | the interpolation's | build/peer/direct/direct_12.sp |
| sg13g2_nand2_1 A to Y cell_rise at 2.5074 ns, 0.18 pF | 1.161007 | 1.146539 | +1.26 % | 1.160990 | +0.00 % | -1.24 % | the interpolation's | build/peer/direct/direct_13.sp |
| sg13g2_nand2_1 A to Y rise_transition at 0.174 ns, 0.001 pF | 0.033202 | 0.032726 | +1.45 % | 0.032882 | +0.97 % | -0.47 % | neither, both within 1 % | build/peer/direct/direct_8.sp |
| sg13g2_nand2_1 A to Y rise_transition at 0.3294 ns, 0.001 pF | 0.049174 | 0.048609 | +1.16 % | 0.049000 | +0.36 % | -0.80 % | neither, both within 1 % | build/peer/direct/direct_8.sp |
| sg13g2_nand2_1 A to Y rise_transition at 0.6408 ns, 0.001 pF | 0.074118 | 0.073365 | +1.03 % | 0.074005 | +0.15 % | -0.86 % | neither, both within 1 % | build/peer/direct/direct_8.sp |
| sg13g2_nand2_1 A to Y rise_transition at 0.6408 ns, 0.0648 pF | 0.287393 | 0.290310 | -1.00 % | 0.287500 | -0.04 % | +0.98 % | neither, both within 1 % | build/peer/direct/direct_11.sp |
| sg13g2_nand2_1 A to Y rise_transition at 1.263 ns, 0.108 pF | 0.494828 | 0.500172 | -1.07 % | 0.495052 | -0.05 % | +1.03 % | the interpolation's | build/peer/direct/direct_12.sp |
| sg13g2_nand2_1 A to Y rise_transition at 2.5074 ns, 0.0234 pF | 0.376152 | 0.372406 | +1.01 % | 0.376240 | -0.02 % | -1.02 % | the interpolation's | build/peer/direct/direct_9.sp |
| sg13g2_nand2_1 A to Y rise_transition at 2.5074 ns, 0.039 pF | 0.454039 | 0.449416 | +1.03 % | 0.454261 | -0.05 % | -1.07 % | the interpolation's | build/peer/direct/direct_10.sp |
| sg13g2_nand2_1 A to Y rise_transition at 2.5074 ns, 0.18 pF | 0.870303 | 0.879246 | -1.02 % | 0.870550 | -0.03 % | +1.00 % | neither, both within 1 % | build/peer/direct/direct_13.sp |
| sg13g2_nand2_1 A to Y rise_transition at 2.5074 ns, 0.3 pF | 1.262870 | 1.276408 | -1.06 % | 1.263447 | -0.05 % | +1.03 % | the interpolation's | build/peer/direct/direct_14.sp |
| sg13g2_nand2_1 A to Y cell_fall at 0.6408 ns, 0.0234 pF | 0.262632 | 0.259974 | +1.02 % | 0.262629 | +0.00 % | -1.01 % | the interpolation's | build/peer/direct/direct_9.sp |
| sg13g2_nand2_1 A to Y cell_fall at 1.263 ns, 0.0234 pF | 0.362254 | 0.358111 | +1.16 % | 0.362249 | +0.00 % | -1.14 % | the interpolation's | build/peer/direct/direct_9.sp |
| sg13g2_nand2_1 A to Y cell_fall at 1.263 ns, 0.039 pF | 0.460388 | 0.455167 | +1.15 % | 0.460379 | +0.00 % | -1.13 % | the interpolation's | build/peer/direct/direct_10.sp |
| sg13g2_nand2_1 A to Y cell_fall at 1.263 ns, 0.0648 pF | 0.586738 | 0.580434 | +1.09 % | 0.586732 | +0.00 % | -1.07 % | the interpolation's | build/peer/direct/direct_11.sp |
| sg13g2_nand2_1 A to Y cell_fall at 2.5074 ns, 0.0234 pF | 0.496687 | 0.490993 | +1.16 % | 0.496672 | +0.00 % | -1.14 % | the interpolation's | build/peer/direct/direct_9.sp |
| sg13g2_nand2_1 A to Y cell_fall at 2.5074 ns, 0.039 pF | 0.637068 | 0.629469 | +1.21 % | 0.637045 | +0.00 % | -1.19 % | the interpolation's | build/peer/direct/direct_10.sp |
| sg13g2_nand2_1 A to Y cell_fall at 2.5074 ns, 0.0648 pF | 0.818225 | 0.808383 | +1.22 % | 0.818216 | +0.00 % | -1.20 % | the interpolation's | build/peer/direct/direct_11.sp |
| sg13g2_nand2_1 A to Y cell_fall at 2.5074 ns, 0.108 pF | 1.052382 | 1.040192 | +1.17 % | 1.052375 | +0.00 % | -1.16 % | the interpolation's | build/peer/direct/direct_12.sp |
| sg13g2_nand2_1 A to Y fall_transition at 0.174 ns, 0.001 pF | 0.034974 | 0.034583 | +1.13 % | 0.034714 | +0.75 % | -0.38 % | neither, both within 1 % | build/peer/direct/direct_8.sp |
| sg13g2_nand2_1 A to Y fall_transition at 0.3294 ns, 0.001 pF | 0.050541 | 0.050006 | +1.07 % | 0.050387 | +0.31 % | -0.76 % | neither, both within 1 % | build/peer/direct/direct_8.sp |
| sg13g2_nand2_1 A to Y fall_transition at 0.6408 ns, 0.039 pF | 0.247596 | 0.250111 | -1.01 % | 0.247658 | -0.02 % | +0.99 % | neither, both within 1 % | build/peer/direct/direct_10.sp |
| sg13g2_nand2_1 A to Y fall_transition at 2.5074 ns, 0.0234 pF | 0.393275 | 0.389368 | +1.00 % | 0.393445 | -0.04 % | -1.04 % | the interpolation's | build/peer/direct/direct_9.sp |
| sg13g2_nand2_1 A to Y fall_transition at 2.5074 ns, 0.18 pF | 1.062125 | 1.073667 | -1.08 % | 1.062679 | -0.05 % | +1.03 % | the interpolation's | build/peer/direct/direct_13.sp |
| sg13g2_nand2_1 B to Y cell_rise at 0.6408 ns, 0.001 pF | 0.095539 | 0.094453 | +1.15 % | 0.095553 | -0.01 % | -1.15 % | the interpolation's | build/peer/direct/direct_15.sp |
| sg13g2_nand2_1 B to Y cell_rise at 0.6408 ns, 0.0234 pF | 0.233429 | 0.230740 | +1.17 % | 0.233428 | +0.00 % | -1.15 % | the interpolation's | build/peer/direct/direct_16.sp |
| sg13g2_nand2_1 B to Y cell_rise at 0.6408 ns, 0.039 pF | 0.289536 | 0.286337 | +1.12 % | 0.289539 | -0.00 % | -1.11 % | the interpolation's | build/peer/direct/direct_17.sp |
| sg13g2_nand2_1 B to Y cell_rise at 1.263 ns, 0.001 pF | 0.122087 | 0.120580 | +1.25 % | 0.122119 | -0.03 % | -1.26 % | the interpolation's | build/peer/direct/direct_15.sp |
| sg13g2_nand2_1 B to Y cell_rise at 1.263 ns, 0.0234 pF | 0.322381 | 0.318206 | +1.31 % | 0.322370 | +0.00 % | -1.29 % | the interpolation's | build/peer/direct/direct_16.sp |
| sg13g2_nand2_1 B to Y cell_rise at 1.263 ns, 0.039 pF | 0.406192 | 0.400989 | +1.30 % | 0.406171 | +0.01 % | -1.28 % | the interpolation's | build/peer/direct/direct_17.sp |
| sg13g2_nand2_1 B to Y cell_rise at 1.263 ns, 0.0648 pF | 0.511832 | 0.505512 | +1.25 % | 0.511817 | +0.00 % | -1.23 % | the interpolation's | build/peer/direct/direct_18.sp |
| sg13g2_nand2_1 B to Y cell_rise at 2.5074 ns, 0.001 pF | 0.150728 | 0.148665 | +1.39 % | 0.150731 | -0.00 % | -1.37 % | the interpolation's | build/peer/direct/direct_15.sp |
| sg13g2_nand2_1 B to Y cell_rise at 2.5074 ns, 0.0234 pF | 0.434953 | 0.429163 | +1.35 % | 0.434945 | +0.00 % | -1.33 % | the interpolation's | build/peer/direct/direct_16.sp |
| sg13g2_nand2_1 B to Y cell_rise at 2.5074 ns, 0.039 pF | 0.558755 | 0.551206 | +1.37 % | 0.558727 | +0.01 % | -1.35 % | the interpolation's | build/peer/direct/direct_17.sp |
| sg13g2_nand2_1 B to Y cell_rise at 2.5074 ns, 0.0648 pF | 0.716883 | 0.707159 | +1.38 % | 0.716833 | +0.01 % | -1.35 % | the interpolation's | build/peer/direct/direct_18.sp |
| sg13g2_nand2_1 B to Y cell_rise at 2.5074 ns, 0.108 pF | 0.916990 | 0.904943 | +1.33 % | 0.916959 | +0.00 % | -1.31 % | the interpolation's | build/peer/direct/direct_19.sp |
| sg13g2_nand2_1 B to Y cell_rise at 2.5074 ns, 0.18 pF | 1.166444 | 1.151970 | +1.26 % | 1.166430 | +0.00 % | -1.24 % | the interpolation's | build/peer/direct/direct_20.sp |
| sg13g2_nand2_1 B to Y rise_transition at 0.0966 ns, 0.001 pF | 0.024338 | 0.024077 | +1.09 % | 0.024083 | +1.06 % | -0.03 % | CharLib's | build/peer/direct/direct_15.sp |
| sg13g2_nand2_1 B to Y rise_transition at 0.174 ns, 0.001 pF | 0.034936 | 0.034478 | +1.33 % | 0.034627 | +0.89 % | -0.43 % | neither, both within 1 % | build/peer/direct/direct_15.sp |
| sg13g2_nand2_1 B to Y rise_transition at 0.3294 ns, 0.001 pF | 0.051603 | 0.051064 | +1.06 % | 0.051488 | +0.22 % | -0.82 % | neither, both within 1 % | build/peer/direct/direct_15.sp |
| sg13g2_nand2_1 B to Y rise_transition at 0.6408 ns, 0.001 pF | 0.077686 | 0.076796 | +1.16 % | 0.077561 | +0.16 % | -0.99 % | neither, both within 1 % | build/peer/direct/direct_15.sp |
| sg13g2_nand2_1 B to Y rise_transition at 1.263 ns, 0.001 pF | 0.117164 | 0.115997 | +1.01 % | 0.117126 | +0.03 % | -0.96 % | neither, both within 1 % | build/peer/direct/direct_15.sp |
| sg13g2_nand2_1 B to Y rise_transition at 1.263 ns, 0.0234 pF | 0.250513 | 0.248009 | +1.01 % | 0.250616 | -0.04 % | -1.04 % | the interpolation's | build/peer/direct/direct_16.sp |
| sg13g2_nand2_1 B to Y rise_transition at 1.263 ns, 0.108 pF | 0.498267 | 0.503652 | -1.07 % | 0.498433 | -0.03 % | +1.05 % | the interpolation's | build/peer/direct/direct_19.sp |
| sg13g2_nand2_1 B to Y rise_transition at 2.5074 ns, 0.0234 pF | 0.378574 | 0.374491 | +1.09 % | 0.378753 | -0.05 % | -1.13 % | the interpolation's | build/peer/direct/direct_16.sp |
| sg13g2_nand2_1 B to Y rise_transition at 2.5074 ns, 0.039 pF | 0.456202 | 0.451296 | +1.09 % | 0.456283 | -0.02 % | -1.09 % | the interpolation's | build/peer/direct/direct_17.sp |
| sg13g2_nand2_1 B to Y rise_transition at 2.5074 ns, 0.18 pF | 0.873418 | 0.882690 | -1.05 % | 0.873874 | -0.05 % | +1.01 % | the interpolation's | build/peer/direct/direct_20.sp |
| sg13g2_nand2_1 B to Y rise_transition at 2.5074 ns, 0.3 pF | 1.267072 | 1.280386 | -1.04 % | 1.267751 | -0.05 % | +1.00 % | neither, both within 1 % | build/peer/direct/direct_21.sp |
| sg13g2_nand2_1 B to Y cell_fall at 1.263 ns, 0.0234 pF | 0.351319 | 0.347654 | +1.05 % | 0.351305 | +0.00 % | -1.04 % | the interpolation's | build/peer/direct/direct_16.sp |
| sg13g2_nand2_1 B to Y cell_fall at 2.5074 ns, 0.0234 pF | 0.485416 | 0.479953 | +1.14 % | 0.485377 | +0.01 % | -1.12 % | the interpolation's | build/peer/direct/direct_16.sp |
| sg13g2_nand2_1 B to Y cell_fall at 2.5074 ns, 0.039 pF | 0.612907 | 0.606028 | +1.14 % | 0.612871 | +0.01 % | -1.12 % | the interpolation's | build/peer/direct/direct_17.sp |
| sg13g2_nand2_1 B to Y cell_fall at 2.5074 ns, 0.0648 pF | 0.778769 | 0.770712 | +1.05 % | 0.778758 | +0.00 % | -1.03 % | the interpolation's | build/peer/direct/direct_18.sp |
| sg13g2_nand2_1 B to Y fall_transition at 0.0966 ns, 0.001 pF | 0.021385 | 0.021152 | +1.10 % | 0.021142 | +1.15 % | +0.05 % | CharLib's | build/peer/direct/direct_15.sp |
| sg13g2_nand2_1 B to Y fall_transition at 0.174 ns, 0.001 pF | 0.027770 | 0.027487 | +1.03 % | 0.027475 | +1.07 % | +0.04 % | CharLib's | build/peer/direct/direct_15.sp |
| sg13g2_nand2_1 B to Y fall_transition at 1.263 ns, 0.001 pF | 0.104579 | 0.103178 | +1.36 % | 0.104516 | +0.06 % | -1.28 % | the interpolation's | build/peer/direct/direct_15.sp |
| sg13g2_nand2_1 B to Y fall_transition at 2.5074 ns, 0.001 pF | 0.167758 | 0.166049 | +1.03 % | 0.167728 | +0.02 % | -1.00 % | the interpolation's | build/peer/direct/direct_15.sp |

## Cells that CharLib could not characterise

None.

## Run time

Each tool ran once with one ngspice thread, on 1 core (7). agedlib's time covers its whole characterisation of the cell, with the index refinement and capacitances, and its transients are those of the decks it ran, one for each slew, retries not counted. Its entries are those of its default groups. CharLib's time covers its capacitances (one AC run for each input, not counted as transients) and its transients, each of which gives a delay entry and its transition entry. The ratio is CharLib's seconds per entry over agedlib's.

| tool | cell | seconds | transients | table entries | seconds per entry |
|---|---|---|---|---|---|
| CharLib | sg13g2_inv_1 | 33.5 | 98 | 196 | 0.171 |
| agedlib | sg13g2_inv_1 | 21.4 | 324 | 360 | 0.060 |
| CharLib | sg13g2_nand2_1 | 115.1 | 196 | 392 | 0.294 |
| agedlib | sg13g2_nand2_1 | 72.9 | 580 | 648 | 0.113 |

| cell | ratio of seconds per entry |
|---|---|
| sg13g2_inv_1 | 2.87 |
| sg13g2_nand2_1 | 2.61 |
