# agedlib

agedlib writes Liberty for the IHP sg13g2 standard cells from their transistor netlists alone. Each cell's subcircuit is read from the kit's SPICE file, and its logic function, timing arcs, `when` conditions and sensitising side inputs are recovered from the transistors. Every arc is then characterised in ngspice on the kit's device models over a 7 by 7 slew-load grid, which gains points wherever bilinear interpolation misses a direct run. Thresholds, units and nominal conditions come from the header of the kit's Liberty file for the corner, and no table is taken from it. A cell or arc that misses is left out of the written library and listed with its measured error.

The current build writes the fresh `tt` library for `sg13g2_a21oi_1`, `sg13g2_mux2_1`, `sg13g2_xnor2_1`, `sg13g2_nor3_2`, `sg13g2_buf_8`, `sg13g2_inv_1` and `sg13g2_nand2_1`. `sg13g2_ebufn_2` is recognised but left out until its three-state arcs are built. Ageing (device stress, threshold and mobility shift, the aged families), the duty-cycle model, the CharLib comparison and the guardband flow are not built yet, and each stands as a row on the list of unmet figures (`signoff/pending`). Power and leakage tables are not characterised yet, so the written libraries hold timing and pin capacitance only.

## Method

The netlist reader takes one subcircuit from the kit's SPICE file and classes its ports by what they touch: the rails by the bulks of the pMOS and nMOS devices, inputs by gates alone, outputs by channels. Recognition is a switch-level evaluation over every input vector, which gives each output's truth table, its `function` (minimal sum of products, with the high-impedance vectors as don't-cares) and its `three_state` condition. An arc runs from an input to an output for every state of the other inputs in which the output is driven both ways and follows the input. An arc with more than one such state gets one timing group per state (`when` and `sdf_cond`) and a group without `when` that holds, at each point, the largest delay and the largest slew over the states. The slew of the slowest state is not used there, because the slowest state changes from one point to the next and its slew then jumps.

Each deck (`decks/arc.sp`) holds one arc state at one input slew, with two cell instances per load, one driven by a rising and one by a falling input ramp, so that both edges start from the operating point of the state before them. The measurements follow the kit header: delay between the 50 % points, slew between the 20 % and 80 % points divided by `slew_derate_from_library`, and an input ramp whose 20 to 80 % time is the index slew times the derate. Every output must settle within 2 % of its rail by the end of the run, or the run is repeated once with twice the settling time and then fails. The time step is bounded by a tenth of the input ramp (2 ps to 16 ps) and by a truncation-error limit of `trtol=0.02`, which follows fast output edges without a small step everywhere. Halving the step moves a delay by less than 0.1 % (`tests/test_characterise.py`). ngspice runs with one thread (`set num_threads=1` in the run folder's `.spiceinit`), in one run folder per worker.

| item | rule |
|---|---|
| load index | the kit template's loads, all but the first (0.001 pF) times the drive |
| drive | widest single output nMOS over that of `sg13g2_inv_1` |
| refinement | the 13 by 13 lattice of grid points and midpoints is simulated, and an interval whose midpoint misses bilinear interpolation by more than 80 % of the arc bound (4 % or 1.6 ps) gains that midpoint, for at most six rounds |
| centre misses | split on the axis whose midpoints would serve, judged from the neighbouring edge midpoints |
| pin capacitance | charge drawn from the pin's source during the input ramp over the swing, at the fourth slew and fourth load of the grid, in every state of the other inputs; `rise_capacitance` and `fall_capacitance` take the largest and `capacitance` their mean |
| failed runs | a non-zero exit, an error line, an undefined measurement or an unsettled output fails the arc, which is left out and listed |

A refined arc carries its own `index_1` and `index_2`, and each such shape gets a `lu_table_template` of its own (`TIMING_DELAY_8x10`, for example), because ABC reads a table only when its index has the length of its template's.

Internal nodes that float before an edge start at their operating-point voltage, as after the state has been held for long. An earlier deck that applied the falling edge after the rising one left such a node with the charge of that history instead, which made the `sg13g2_xnor2_1` B to Y fall with A = 1 2.5 % faster than the sign-off's run at the same grid point (235.4 ps against 241.4 ps at 57.6 ps and 39 fF, CI run on commit d2ba17e). With the operating-point start, the grid-point items of that arc in the CI run on commit b4be774 agree with the sign-off's run to 0.1 ps (257.1 ps against 257.1 ps at 96.6 ps and 39 fF).

## Results

The figures below come from `.ci/run` on commit b4be774 in a fresh clone, run under `taskset -c 0,1`, and are reported in `reports/fresh_tt.md` and `reports/recognition.md`.

| figure | value | limit |
|---|---|---|
| kit cells whose recognised truth table equals the kit's `function` | 60 of 60 combinational cells | |
| kit median error at `tt`, plain netlists | 2.59 % | 25 % |
| sign-off delay and slew items within bound | 224 of 224 | every one |
| worst re-simulated entry | 2.30 % | 5 % or 2 ps |
| `.ci/run` on 2 cores | 15 min 22 s, of which characterisation 14 min 47 s | 60 min |

## Set-up

    make library    # characterises the cells on the installed kit and writes the tt library
    make test       # runs the tests

Both install the package with its test extra first (`pip install -e '.[test]'`). `make library` runs one ngspice job per core unless `JOBS` is given.

## Tools and environment

| tool | use |
|---|---|
| ngspice 45, with the kit's OSDI device models | characterisation |
| OpenSTA (`sta`) | reads every Liberty file written |
| Yosys, with its ABC | reads Liberty and maps the test design (`flow/map.ys`) |
| `signoff` | the sign-off command installed on the machine, configured in `signoff/sg13g2_aged.toml`. Only a last line of SIGNOFF PASS is signed off. |
| Python 3.11 with sympy | the tool itself (numpy and scipy join when the duty-cycle fit is built) |

`PDK_ROOT` must name the folder that holds the `ihp-sg13g2` kit.

## Commands

| command | does |
|---|---|
| `agedlib recognise CELL ...` | prints the recognised function, drive and arcs of each cell |
| `agedlib library --corner tt -j N` | characterises the cells and writes the corner's library and its misses |
| `agedlib recognition-report` | writes `reports/recognition.md` |
| `agedlib fresh-report` | writes `reports/fresh_tt.md` from the sign-off's `report.json` |
| `python3 -m agedlib.mapping LIB ...` | maps `tests/cases/adder_cmp.v` onto each library and prints the cell count |
| `python3 -m agedlib.pending check signoff/pending --misses FILE` | fails when a row names an accuracy check or a miss is not on the list |

| make target | does |
|---|---|
| `install`, `test`, `library` | as above |
| `map` | maps the test design onto every `build/lib/*/*.lib` |
| `signoff` | `signoff run signoff/sg13g2_aged.toml` |
| `sample` | copies the built `tt` library to `liberty/`, where the sign-off compares it with the next build |
| `reports` | writes the reports |

## Outputs

| path | contents |
|---|---|
| `build/tt/CELL.sp` | the netlist of each cell that the sign-off simulates |
| `build/lib/tt/sg13g2_aged_tt.lib` | the written library |
| `build/lib/tt/misses.txt` | a row for each cell or arc left out, in the format of `signoff/pending` |
| `build/map/LIBRARY/` | the mapped test design, its cell statistics and the Yosys log |
| `build/signoff/sg13g2_aged/` | the sign-off's `report.json` and tool logs |
| `reports/` | Markdown reports, committed with the run that made them named in their first line |
| `build/reports/` | the same reports written afresh by `.ci/run` |
| `liberty/sg13g2_aged_tt.lib` | the committed sample library |

`.ci/run` runs the whole sequence on a fresh clone, with an empty home folder, and fails when any step fails or the sign-off ends with anything other than SIGNOFF PASS or SIGNOFF OPEN.
