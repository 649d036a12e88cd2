# agedlib

agedlib writes Liberty for the IHP sg13g2 standard cells from their transistor netlists alone. Each cell's subcircuit is read from the kit's SPICE file, and its logic function, timing arcs, `when` conditions and sensitising side inputs are recovered from the transistors. Every arc is then characterised in ngspice on the kit's device models over a 7 by 7 slew-load grid, which gains points wherever bilinear interpolation misses a direct run. Thresholds, units and nominal conditions come from the header of the kit's Liberty file for the corner, and no table is taken from it. A cell or arc that misses is left out of the written library and listed with its measured error.

The current build writes the first set, `sg13g2_a21oi_1`, `sg13g2_mux2_1`, `sg13g2_xnor2_1`, `sg13g2_nor3_2`, `sg13g2_ebufn_2`, `sg13g2_buf_8`, `sg13g2_inv_1` and `sg13g2_nand2_1`, fresh at `tt` and aged at any corner of three ageing families (see Ageing states and corners). The second set, the flip-flops `sg13g2_dfrbpq_1` and `sg13g2_dfrbp_1` and the latch `sg13g2_dlhq_1`, is recognised from its transistors as storage and written with clock-to-output, clear and latch arcs and setup, hold, recovery, removal and pulse-width tables at `tt` and at the uniform corners (see Sequential cells). Its stress with a stored state, and so its workload and hot-carrier corners, are not built yet. The duty cycle of every device under bias-temperature stress is read from the operating points of the cell (see Device stress), its hot-carrier damage from the charge that it carries in every input edge at a stated toggle rate (see Hot-carrier stress), and each device is shifted in threshold and mobility from both, a shift that the device sweep proves on single devices (see Device shift). CI builds and signs off `tt` and `tt_sp50_a10`, on the index of the committed `tt` sample, with `sg13g2_dfrbpq_1` and `sg13g2_dlhq_1` at `tt`. The bounded-sigmoid duty-cycle model of the workload paper and a two-term form of it are fitted to the workload family and held against direct runs at duty cycles that the fit never saw (see Duty-cycle model). CharLib runs as a peer on the fresh cells through a run-time adapter for PySpice 1.5, and its arcs, tables and pin capacitances are compared with agedlib's (see Peer comparison). A small design is mapped onto the fresh and the aged library, timed by OpenSTA for its guardband, and its critical path is replayed in ngspice (see Design flow). What is not met stands as a row on the list of unmet figures (`signoff/pending`). Power and leakage tables are not characterised yet, so the written libraries hold timing and pin capacitance only.

The project is signed off by `signoff`, the sign-off command installed on the machine, configured in `signoff/sg13g2_aged.toml`. Only a last line of SIGNOFF PASS is signed off.

## Set-up

A new user needs Python 3.11, ngspice 45, OpenSTA (`sta`), Yosys and `signoff` on `PATH`, and `PDK_ROOT` naming the folder that holds `ihp-sg13g2` (the kit's `.spiceinit` finds the OSDI models through it). The package is installed into a virtual environment:

    python3.11 -m venv .venv
    . .venv/bin/activate
    make test       # installs the package with its test extra, then runs the tests
    make library    # the first set at tt and tt_sp50_a10 on the committed index, build/lib/CORNER/
    make signoff    # the sign-off of the written libraries

`make test` installs the package and its dependencies (sympy, numpy, scipy, PyYAML and pytest) from the Python package registry. The project sets `PDK` to `ihp-sg13g2` for every ngspice run it starts, because the kit's `.spiceinit` reads it and a shell may carry another kit's `PDK`. Yosys writes its command history under `HOME`. `make library` runs one ngspice job per core unless `JOBS` is given. `.ci/run` runs the whole sequence on a fresh clone with an empty home folder. It fails when any step fails, and accepts a last sign-off line of SIGNOFF OPEN only while every open item stands on `signoff/pending`.

| tool | use |
|---|---|
| ngspice 45, with the kit's OSDI device models | characterisation and stress |
| OpenSTA (`sta`) | reads every Liberty file written |
| CharLib 1.0.0 with PySpice 1.5, in `build/peer/venv`, and the project's PySpice adapter (`agedlib/peer/pyspice/`) | the peer characteriser |
| Yosys, with its ABC | reads Liberty and maps the test design (`flow/map.ys`) |
| `signoff` | sign-off of the written libraries |
| Python 3.11 with sympy, numpy, scipy and PyYAML | the tool itself (`tomllib` of the standard library reads the trap table, scipy fits the duty-cycle models) |

## Commands

| command | does |
|---|---|
| `agedlib recognise CELL ...` | prints the recognised function, drive and arcs of each cell |
| `agedlib library --corner tt [--corner tt_sp50_a10 ...] [--sequential CELL ...] [--frozen LIB] -j N` | characterises the cells at each corner, the decks of all corners in one job pool, writes each corner's library, misses and constraint checks, and prints the seconds, decks and decks per second. Without `--frozen` the arcs of all corners given refine their index together. With `--frozen` every arc takes the index of that written library and runs it without refinement, and an arc that the library lacks is refined on the corners given. The `--sequential` cells are built at the fresh and uniform corners given and left out, with a printed line, at the others |
| `agedlib family uniform\|workload\|hotcarrier [--frozen LIB] [--cells ...] [--arcs CELL/PIN-OUT ...] -j N` | writes every corner of an ageing family on the frozen index, all corners' decks in one job pool, with a line for each corner written; with `--arcs` the libraries hold those arcs alone |
| `agedlib duty-study [--family build] [--report FILE] -j N` | fits the duty-cycle models to the workload corners under `build/lib/`, compares them and the two predictions without a model with the unseen duty cycles, prints the worst error of each, and writes each model's parameters and the arcs that it leaves out under `build/sigmoid/` |
| `agedlib family-check LIB ... [--cells CELL ...]` | fails unless the libraries hold the same tables on the same index, table by table, of every cell or of the cells given |
| `agedlib ageing-report [--aged tt_p100n100 tt_sp50 tt_sp50_a10]` | writes `reports/ageing_impact.md`, the delay change of aged libraries against `tt` |
| `agedlib hotcarrier-report [--build build] [--out reports/hotcarrier.md] -j N` | writes `reports/hotcarrier.md`: the device shifts of the first set at `tt_sp50_a10` beside `tt_sp50`, the delay change of the hotcarrier family against `tt_sp50`, and the operating-point study of the event charges, whose 98 decks it runs |
| `agedlib disable-check --corner tt` | re-simulates every release table of the written library, prints each entry and the worst, and fails when an entry misses or an arc that the library lacks is not on `signoff/pending` |
| `agedlib constraint-check --corner tt` | searches every constraint table of the written library again at the middle of its last interval, prints each comparison, and fails when one misses 5 % or 2 ps or a constraint that the library lacks is not on `signoff/pending` |
| `agedlib bench` | characterises the fresh `tt` first set at `-j 2` and at `-j` of every core under `build/bench/`, and prints the seconds, decks and decks per second of each. It is run for measurements and not in CI |
| `agedlib stress CELL --sp A=0.3,... [--joint FILE] [--bus Z=0.5] [--toggle A=0.1,...] [--corner tt]` | prints each device's type, gate net, channel nets, duty cycle, switch-level duty cycle and stressing vectors, then the disagreements with the switch-level rule and the readings near the limit; with `--toggle` also each device's hot-carrier charge and rate in every event, its damage and its hot-carrier traps |
| `agedlib event-charge [--corner tt]` | the event-charge bench: the charge of each device of `sg13g2_inv_1` on each output edge into 50 fF; under the sign-off it takes the corner, models and netlist that the sign-off hands it |
| `agedlib stress-report` | writes `reports/stress_sp50.md`, the stress of the first set at probability 0.5 on every input |
| `agedlib devsweep [--corner tt] [--traps FILE] [--report FILE]` | runs the device sweep and prints each row and the figures of the spec rows; under the sign-off it takes the corner, models and netlist that the sign-off hands it |
| `python3 -m agedlib.peer.charlib --cells CELL ... [--library LIB] [--no-timing]` | runs CharLib in its venv with the PySpice adapter, compares its arcs, tables and pin capacitances with the `tt` library, runs every entry beyond 1 % again in agedlib's own deck, and writes `reports/charlib_peer.md` and `build/peer/charlib_peer.csv`. It fails when CharLib writes no table for a cell |
| `python3 -m agedlib.flow --fresh LIB --aged LIB [LIB ...] [--report FILE]` | the design flow: mapping, guardbands, SDF and its read-back, and the ngspice replay, writing `reports/guardband.md` |
| `python3 -m agedlib.traps` | prints the illustrative trap table (`make traps` writes it to `stress/traps.toml`) |
| `python3 -m agedlib.hotcarrier` | simulates `sg13g2_inv_1`'s events and prints the illustrative hot-carrier table (`make hotcarrier` writes it to `stress/hotcarrier.toml`) |
| `agedlib recognition-report` | writes `reports/recognition.md` |
| `agedlib fresh-report` | writes `reports/fresh_tt.md` from the sign-off's `report.json` |
| `python3 -m agedlib.mapping LIB ...` | reads each library in OpenSTA with no warning allowed, maps `tests/cases/adder_cmp.v` onto each library and the registered design `tests/cases/registered.v` (`dfflibmap` and `abc`) onto each library that holds a flip-flop, and prints the cell counts. It fails when no library holds a flip-flop or a register stays unmapped |
| `python3 -m agedlib.pending check signoff/pending --misses FILE` | fails when a row names an accuracy check, apart from one item of the sign-off's arcs check whose reason starts with `tool:`, or when a miss is not on the list |

| make target | does |
|---|---|
| `install`, `test`, `bench` | as above |
| `library` | `tt` and `tt_sp50_a10` on the index of the committed `tt` sample, with `sg13g2_dfrbpq_1` and `sg13g2_dlhq_1` at `tt`, as in CI |
| `refine` | `tt` and `tt_p100n100` refined together with `sg13g2_dfrbpq_1` and `sg13g2_dlhq_1`, `sg13g2_dfrbp_1` refined on the same two corners into the libraries `sg13g2_aged_CORNER_offline`, `tt_sp50` and `tt_sp50_a10` on their new index, and `make sample` |
| `aged` | `tt_p100n100` and `tt_sp50` on the index of the committed `tt` sample, the second set at `tt_p100n100`, which `make flow` and `make reports` need |
| `family` | `agedlib family $(FAMILY)`, the uniform family by default |
| `flow` | the design flow on `tt` against `tt_sp50_a10` and `tt_p100n100` (after `make library` and `make aged`), writing `reports/guardband.md` |
| `peer` | CharLib against agedlib on `sg13g2_inv_1` and `sg13g2_nand2_1` with the run time of each tool, writing `reports/charlib_peer.md` |
| `study-sigmoid` | the workload family of the first set, then `agedlib duty-study`, which writes `reports/duty_cycle_model.md` |
| `map` | maps the test design onto every `build/lib/*/*.lib` |
| `signoff` | `signoff run signoff/sg13g2_aged.toml` |
| `sample` | copies the built `tt`, `tt_p100n100`, `tt_sp50` and `tt_sp50_a10` libraries and the offline `sg13g2_aged_tt_offline` and `sg13g2_aged_tt_p100n100_offline` libraries to `liberty/`, where the sign-off compares the `tt` and `tt_sp50_a10` samples with the next build |
| `reports` | writes the reports |

## Results

The figures below come from `.ci/run` on commit d148f87 in a fresh clone under `taskset -c 0,1` (2 cores), which passed in 1093 s with SIGNOFF PASS, and from the reports that it wrote under `build/reports/`. The same script on commit f6e2237, whose product code is that of d148f87, passed in 1362 s with SIGNOFF PASS, and its step times are given beside those of d148f87, because the machine's speed moved by up to 30 % between the two runs. The committed reports under `reports/` were written from the same commit, the offline libraries and families built with `-j 5`, and each names the command that wrote it.

| figure | value | limit |
|---|---|---|
| kit cells whose recognised truth table equals the kit's `function` and `three_state` | 60 of 60 combinational cells | |
| kit median error at `tt`, plain netlists | 3.18 % over 12740 entries | 25 % |
| sign-off delay, slew and capacitance items within bound at `tt` and `tt_sp50_a10` | 658 of 658 | every one |
| worst re-simulated entry at `tt` | 3.11 % (`sg13g2_a21oi_1` A2 fall slew, between grid points) | 5 % or 2 ps |
| worst release re-simulation entry | 2.80 ps against 10.06 ps at `tt`, 3.43 ps against 10.39 ps at `tt_sp50_a10` (`sg13g2_ebufn_2` 0 to Z at 1.8852 ns, between grid points) | 5 % or 2 ps |
| device sweep, worst threshold and mobility error over 22 rows | +0.214 mV and +0.0014 % (pMOS at a duty cycle of 1) | 1 mV and 0.5 % |
| event-charge bench, conducting device on the falling and the rising output edge | +6.07 % and +5.41 % at `tt`, +6.18 % and +5.55 % at `tt_sp50_a10` | 10 % |
| event-charge bench, the other device's share | 0.016 and 0.013 | 0.1 |
| planted fault `pmos_shift_on_nmos` | caught by the nMOS threshold row at a duty cycle of 1, 36.38 mV | |
| planted fault `hotcarrier_full_swing` | caught by the nMOS charge row of the falling edge, +107.77 % | |
| median delay change against `tt` (`reports/ageing_impact.md`, written on commit c0a8378) | +11.88 % at `tt_p100n100`, +10.20 % at `tt_sp50`, +13.40 % at `tt_sp50_a10` | |
| hotcarrier family against `tt_sp50`, median delay change (`reports/hotcarrier.md`, written on commit 1891718) | 0 (every entry equal) at a toggle rate of 0, +1.39 %, +1.98 %, +2.81 %, +4.50 % and +6.46 % at 0.05, 0.1, 0.2, 0.5 and 1 | |
| duty-cycle sample, worst unseen-point error of the two-term model | 2.02 ps against 7.01 ps (per-point), 6.50 ps against 9.76 ps (worst-case) | 5 % or 2 ps |
| duty-cycle sample, worst unseen-point error of the paper's model | 22.32 ps against 7.50 ps (per-point), 23.33 ps against 7.50 ps (worst-case), both arcs listed | 5 % or 2 ps |
| duty-cycle sample, value at 0.5 held and fresh value | 36.12 ps against 6.99 ps and 93.23 ps against 9.82 ps | figures |
| guardband of the test design at `tt_sp50_a10`, required and contained | 164.0 ps (13.63 % of 1.203 ns) with default groups, 157.0 ps (13.43 % of 1.169 ns) with conditional groups | |
| replayed critical path against OpenSTA at `tt_sp50_a10`, fresh and aged | +0.44 % and +0.79 % with default groups, +3.36 % and +3.91 % with conditional groups | 10 % |
| same path aged less fresh, ngspice against OpenSTA | 169.5 ps against 164.0 ps (+3.37 %) with default groups, against 157.0 ps (+7.98 %) with conditional groups | 25 % |
| worst replayed stage | `sg13g2_xnor2_1` B to Y, -32.1 % with default groups; `sg13g2_a21oi_1` B1 to Y, +13.5 % with conditional groups | reported |
| CharLib against agedlib at 0.6 of the slew (`reports/charlib_peer.md`, 504 entries of `sg13g2_inv_1` and `sg13g2_nand2_1`) | median -0.01 %, worst +2.99 % (0.5 ps), largest +14.5 ps (+1.26 %), 111 beyond 1 % | |
| the same at the same index, 588 entries | median -11.45 % | |
| entries beyond 1 %, run again in agedlib's deck | 87 the interpolation's (every delay entry), 7 CharLib's, 17 within 1 % on both sides | |
| CharLib pin capacitance against agedlib's | -10.20 % to -14.05 % | |
| CharLib seconds per table entry over agedlib's, one core each | 2.85 (`sg13g2_inv_1`) and 2.60 (`sg13g2_nand2_1`) | |
| `tt` and `tt_sp50_a10` on the committed index at `-j 2` | 485 s, 584 decks, 1.21 decks/s, of which 20 s for the hot-carrier events; 620 s (0.94 decks/s) and 22 s in the run on f6e2237 | 5 min a corner (not met in the run on f6e2237, on `signoff/pending`), 1 min for the events |
| duty-cycle sample at `-j 2` | 238 s (155 s for the fifteen corners, 360 decks); 310 s (200 s) in the run on f6e2237 | 5 min (not met in the run on f6e2237, on `signoff/pending`) |
| tests, CharLib step, design flow and sign-off | 156 s, 95 s, 20 s and 45 s | |
| `.ci/run` on 2 cores | 1093 s (18 min 13 s); 1362 s (22 min 42 s) on f6e2237 | 35 min |

The second set's and the three-state output's figures come from `.ci/run` on commit 291d299 in a fresh clone under `taskset -c 0,1`, which passed in 1416 s with SIGNOFF OPEN, and from `reports/fresh_tt.md` and `reports/recognition.md` that it wrote (the committed `reports/fresh_tt.md`, written on commit d35b3cf from a sign-off run on the same samples, holds the same figures). The verdict is OPEN and not PASS for two reasons. The sign-off judges every cell of its list at every corner, and `sg13g2_dfrbpq_1` and `sg13g2_dlhq_1` are not built at `tt_sp50_a10` yet. And 38 of its drive and enable items of `sg13g2_ebufn_2` place the table load on Z as the external capacitor, where the tables hold the net load with the capacitance of Z in it, and start each enable from a floating Z pulled to the other rail, where the tables start from the steady disabled driver. These 40 items are the only open ones, and the 38 stand on `signoff/pending` as tool rows, each with the result of a deck of the tests' own at its point. The rows that name a test give what that test printed when run with `pytest -s` on commit e4c7042.

| figure | value | limit |
|---|---|---|
| kit cells that hold state, recognised as a flip-flop or latch and equal to the kit's Verilog | 16 of 17 (`sg13g2_sighold` refused: storage with no clock) | |
| sign-off delay, slew, constraint and capacitance items at `tt` and `tt_sp50_a10` | 675 of 713, with `sg13g2_dfrbpq_1` and `sg13g2_dlhq_1` at `tt`, the other 38 being the tool rows | every one |
| `sg13g2_ebufn_2` drive and enable entries at the 23 points of those items, against a deck of the tests' own that places the net load less the capacitance of Z (`tests/test_three_state.py::test_z_tables_at_the_points_listed_against_the_sign_off`) | worst 1.16 % (the enable to Z rising at 1.4186 ns and 68.1 fF at `tt`) | 5 % or 2 ps |
| path from `sg13g2_inv_1` at 0.0966 ns through `sg13g2_ebufn_2` into one `sg13g2_inv_1`, OpenSTA against ngspice (`test_path_through_the_driver_into_a_light_load`), input rising and falling | +3.0 % and +2.4 % at `tt`, +2.4 % and +1.9 % at `tt_sp50_a10` | 10 % |
| `sg13g2_ebufn_2` enable at 2.5074 ns and the smallest load, the table beside the enable after 1 ns of bus hold | Z rising -188.59 ps beside -218.52 ps, Z falling 218.77 ps beside 207.19 ps | a figure for hold checks |
| kit median error at `tt` with the second set, plain netlists | 3.10 % over 14010 entries | 25 % |
| kit median error of the constraint tables at `tt` (not judged by the sign-off) | 4.25 % over 176 entries | |
| constraint tables searched again between grid points at `tt` | 14 of 14 within bound, worst +1.2 ps against 2.0 ps (`sg13g2_dlhq_1` D fall setup) | 5 % or 2 ps |
| two constraint entries against searches of the tests' own (`tests/test_clocked.py`) | `sg13g2_dlhq_1` D rise setup at a GATE slew of 2.5074 ns 271.5 ps against 271.3 ps, `sg13g2_dfrbpq_1` D rise hold at a D slew of 2.5074 ns -284.2 ps against -284.7 ps | 5 % or 2 ps |
| registered design (`tests/cases/registered.v`) on the fresh library | 107 cells, all 18 registers on `sg13g2_dfrbpq_1` | every register |
| constraint searches of the second set at `tt` at `-j 2` | 2913 runs in 582 s, 210 searches | |
| `tt` and `tt_sp50_a10` with the second set at `tt`, at `-j 2` | 909 s, of which 322 s before the constraint searches | 8 min for the second set (not met, on `signoff/pending`) |
| tests and constraint check | 187 s and 54 s | |
| `.ci/run` on 2 cores | 1416 s (23 min 36 s) | 60 min |

The kit's pulse widths at slow slews are the ramp time itself, while agedlib's are the 50 % width of the shortest pulse that still captures, a pulse shorter than its ramp being a clipped triangle. The sign-off, which simulates each pulse width and 30 % short of it, passes them. The kit's clock low pulse of `sg13g2_dfrbpq_1` at 0.51636 ns is 852 ps where agedlib's is 259 ps (`models/reference.tt.csv` of the run on 726956e).

Over the whole first set (`reports/duty_cycle_model.md`, `agedlib duty-study` on commit 1891718 over the fifteen workload corners, 124 tables), the paper's model misses the unseen-point bound on 17 of the 18 arcs with per-point exponents and on all 18 with worst-case ones, and the two-term model holds every combinational arc with per-point exponents and misses the three-state arcs of `sg13g2_ebufn_2` (worst 5.75 ps against 2 ps) and, with worst-case exponents, four combinational arcs as well. Every such arc and model stands on `signoff/pending` with its worst entry. Over the hotcarrier family the hot-carrier part of the shift at `tt_sp50_a10` has a median of 6.66 mV for nMOS and 1.55 mV for pMOS, and reaches 24.60 mV on the output nMOS of `sg13g2_mux2_1` (`reports/hotcarrier.md`). CharLib's tables agree with agedlib's at 0.6 of the slew to a median of -0.01 %, and every delay entry beyond 1 % comes from the interpolation of agedlib's table between its widest slew points (`reports/charlib_peer.md`).

## Method

### Netlist and recognition

The netlist reader takes one subcircuit from the kit's SPICE file and classes its ports by what they touch: the rails by the bulks of the pMOS and nMOS devices, inputs by gates alone, outputs by channels. Recognition is a switch-level evaluation over every input vector, which gives each output's truth table, its `function` (minimal sum of products, with the high-impedance vectors as don't-cares) and its `three_state` condition. An arc runs from an input to an output for every state of the other inputs in which the output is driven both ways and follows the input. An arc whose states set other inputs gets one timing group per state (`when` and `sdf_cond`), a single-state arc included, and a group without `when` that holds, at each point, the largest delay and the largest slew over the states. The state groups serve a timing tool that drops the group without `when` beside conditional ones (OpenSTA with `sta_cond_default_arcs_enabled` set to 0), and the default group serves one that ignores conditions. The slew of the slowest state is not used there, because the slowest state changes from one point to the next and its slew then jumps.

### Characterisation

The characterisation is split by job. `runner.py` holds the run folders, workers, parsing, solver settings, settling and retry, `arcs.py` the arc decks, tables and refinement, `three_state.py` the enable and release decks and the release comparison, `capacitance.py` the pin capacitance, and `characterise.py` the build of a corner that strings them together.

Each deck (`decks/arc.sp`) holds one arc state at one load, with two cell instances, one driven by a rising and one by a falling input ramp, so that both edges start from the operating point of the state. A `.control` loop runs one transient for every slew that the state needs at that load, changing the two ramps with `alter` between runs. Each transient starts from the operating point again, and the models and the cell are read once for all slews. The measurements follow the kit header: delay between the 50 % points, slew between the 20 % and 80 % points divided by `slew_derate_from_library`, and an input ramp whose 20 to 80 % time is the index slew times the derate. Every output must settle within 2 % of its rail by the end of each run, or the deck is repeated once with twice the settling time and then fails. The settling time is eight times a low estimate of the output slew, in which a stack of devices in series between the output and a rail drives as one device that many times weaker (three for the pull-up of `sg13g2_nor3_2`). ngspice runs with one thread (`set num_threads=1` in the run folder's `.spiceinit`), in one run folder per worker, and each round prints a progress line on standard error with the decks done, the failed runs and the time so far.

| item | rule |
|---|---|
| truncation-error control | `trtol=0.01`, `reltol=1e-4`, and `chgtol` a tenth of the load's swing charge (never above ngspice's 1e-14 C, which exceeds the whole charge of a 1 fF load) |
| maximum step | 1/200 of the run, so the step follows the edges and is not held at the ramp's resolution over the settling time |
| convergence | with `trtol`, the charge share and the maximum step four times tighter, every delay and slew of one arc of each cell of the first set, at every load of the smallest and the largest slew, moves by less than 0.1 % or 0.2 ps, and with `trtol=1` the same comparison fails (`tests/test_characterise.py`) |
| load index | the kit template's loads, all but the first (0.001 pF) times the drive, and for the drive and enable tables of a three-state output the load on the net (see Three-state outputs) |
| drive | widest single output nMOS over that of `sg13g2_inv_1` |
| corner conditions | supply and temperature from the header's `nom_voltage` and `nom_temperature`; a corner whose stated conditions differ from its header's is an error |
| refinement | the 13 by 13 lattice of grid points and midpoints is simulated, and an interval whose midpoint misses bilinear interpolation by more than 80 % of the arc bound (4 % or 1.6 ps, whichever is larger) gains that midpoint, for at most six rounds; a round runs one deck for each state and new lattice load |
| centre misses | split on the axis whose midpoints would serve, judged from the neighbouring edge midpoints |
| pin capacitance | charge drawn from the pin's source during the input ramp over the swing, at the fourth slew and fourth load of the grid, in every state of the other inputs, each edge on its own instance from the operating point; `rise_capacitance` and `fall_capacitance` take the largest and `capacitance` their mean. It is run before the arcs |
| failed runs | a non-zero exit, an error line, an undefined measurement or an unsettled output fails the arc, which is left out and listed |

A refined arc carries its own `index_1` and `index_2`, and each such shape gets a `lu_table_template` of its own (`TIMING_DELAY_8x10`, for example), because ABC reads a table only when its index has the length of its template's.

### Sequential cells

A cell whose switch-level evaluation leaves a gate net floating holds state. Its storage nets are the fewest nets, taken from the floating nets that lie on a loop through gates, whose held values break every such loop and let every input vector and every held state settle (`agedlib/sequential.py`). A held net keeps its value while no conducting path reaches a rail. One storage net that follows the other inputs at one level of a clock input and holds at the other is a latch (`latch (IQ, IQN)` with `enable` and `data_in`). Two nets that open at opposite clock levels, the first following the inputs and the second following the first, are a flip-flop (`ff (IQ, IQN)`), whose `clocked_on` is the edge that opens the second and whose `next_state` is the value that the second then takes. An input that sets every storage net to one level, whatever the other inputs and the state, is `clear` or `preset` at its active level. IQ takes the polarity of the first output that copies the last storage net, and every output function is written over the inputs, `IQ` and `IQN`. A cell whose storage needs more than three held nets, whose loop no held net resolves, or that has no input to act as a clock is refused with the net named.

The recognised group of every sequential cell of the kit is compared with the kit's Verilog model (`agedlib/verilog.py`, which reads the kit's UDPs, their tables and the gates around them): the kind, each group attribute, and each output function, evaluated over every assignment (`reports/recognition.md`).

| arc | `timing_type` | deck and event |
|---|---|---|
| clock to output | `rising_edge` | `decks/clocked.sp`, one instance for each output edge at each load, a transient for each clock slew. The data change over the smallest index slew 1 ns before the clock edge and the stored value starts opposite to them (`.nodeset` of every net from the switch-level state, checked at the start of the run) |
| latch data to output | `combinational`, `when` the enable is active, beside the default group | `decks/arc.sp`, as a combinational arc with the enable held open |
| clear to output | `clear` (output to 0) or `preset` (output to 1) | `decks/clocked.sp`, one instance in each state of the clock and the data, the stored value opposite to the cleared one, and the table holding the slowest state at each point, as the sign-off requires of a group without `when` |
| setup, hold | `setup_rising`, `hold_rising`; `setup_falling`, `hold_falling` for a latch open while its enable is high | a one-instance run for each offset, `rise_constraint` and `fall_constraint` over the data slew (`index_1`) and the clock slew (`index_2`) of the header's `CONSTRAINT_4x4` |
| recovery, removal | `recovery_rising`, `removal_rising` | as setup and hold, with the clear input's release against the clock |
| pulse width | `min_pulse_width` | `mpw_CONSTRAINT_4x4`, `rise_constraint` for a high pulse and `fall_constraint` for a low one, on the clock and on the clear input |

A constraint is the offset between the 50 % points of the two edges at which the cell just passes, the output carrying the smallest load of the index.

| constraint | the cell passes when |
|---|---|
| flip-flop setup, recovery | the output takes the new value with a clock-to-output delay at most 10 % above that of the reference run |
| flip-flop hold | the output, which starts opposite to the value captured before the data change, takes that value with a delay at most 10 % above the reference |
| latch setup | the output follows the data with a data-to-output delay at most 10 % above the reference and still holds the new value at the end of the run |
| latch hold, flip-flop removal | the output keeps its value to within 10 % of the supply over the whole run |
| pulse width | the output takes the new value with a delay from the pulse's first edge at most 10 % above that of the reference. A clock pulse is searched for either captured value and a clear pulse at either clock level, and the table holds the larger |

The reference run of a setup, hold or recovery entry has the constrained edge 1 ns clear of the related pin's whole ramp, because a reference inside the ramp is itself pushed out, and at a slow related ramp the 10 % point then moves far (the `sg13g2_dlhq_1` D rise setup at a GATE slew of 2.5074 ns was 252.9 ps in the `tt` sample of commit 324e7ee, with the reference at the bracket's end, against 271.3 ps in `tests/test_clocked.py::test_latch_setup_at_the_slowest_gate_against_a_clear_reference`). A pulse width takes the run at the passing end of its bracket, whose second edge already lies clear of the first ramp. Every flip-flop run writes its stored value with a clock pulse, 1 ns wider than its ramp, and the data then take the levels of the event 0.5 ns before its first edge. From the operating point with the clock stopped, two nets of the clocked feedback stacks of `sg13g2_dfrbpq_1` float to levels that no running clock leaves them at, which set the D rise hold at a D slew of 2.5074 ns to -302.7 ps in the same sample against -284.7 ps in `test_flop_hold_after_a_clock_pulse`. The delay and the output's excursion are judged from the end of the written state. A latch runs from its operating point.

Each entry is found by bisection over one-instance runs: both ends of the bracket (-1 ns to +1 ns about the clock edge; a pulse width from the full ramp time less 1 ns to the ramp time plus 1 ns), and the reference run, then eleven halvings to under 1 ps, the value written being the passing end. Where the two ends do not straddle the pass, one more run widens the bracket by 2 ns on the failing side (a pulse width down to minus its ramp time, where no pulse is left), and an entry that still has none fails with its bracket named. Every open entry of every table runs in one round of the job pool. A run has `reltol=1e-4`, `trtol=0.1` and a 20 ps maximum step. One `sg13g2_dfrbpq_1` run (the D rise setup at 0.51636 ns on both pins) takes 0.48 s, the median of twenty runs at offsets from -0.3 to +0.65 ns on one otherwise idle core (0.29 to 0.64 s), timed with the deck of commit cfd877e, against the 0.42 s of one instance on which the agedlib architecture (section Budgets) counts its 8 min for the fresh second set. The table of each constraint is then searched once more at the middle of the last interval of each axis, and bilinear interpolation must meet that search within 5 % or 2 ps, or the arc is left out and listed. `agedlib library` writes these comparisons to `build/lib/CORNER/constraints.txt`, and `agedlib constraint-check` repeats the search on the written library in `.ci/run`.

### Ageing states and corners

| family | corner | ageing state |
|---|---|---|
| fresh | `tt` | the kit's devices |
| uniform | `tt_pLPnLN`, `LP` and `LN` in percent from 0 to 100 in steps of 10, 121 corners | every pMOS at duty cycle `LP` and every nMOS at `LN`, as assumed in Reliability-Aware Design to Suppress Aging, Section 4.1 |
| workload | `tt_spSP`, `SP` in percent from 0 to 100 in steps of 10 and at 5, 35, 65 and 95 | every input at signal probability `SP`, each device at the duty cycle that the stress analysis finds, three-state outputs held at a bus-high probability of 0.5 |
| hotcarrier | `tt_spSP_aAA`, `AA` the toggle rate in percent; the family is `tt_sp50` at 0, 5, 10, 20, 50 and 100 | the workload state at `SP` plus the hot-carrier traps of every device at toggle rate `AA` on every input (see Hot-carrier stress) |

Every corner keeps the process, supply and temperature of `tt`, and its library `sg13g2_aged_CORNER` keeps the kit's cell names, so a design maps unchanged onto any of them. An aged corner writes `build/CORNER/CELL.sp`, the cell on the aged wrappers with each device's own shift, and `build/CORNER/shifts.csv`, the duty cycle and shift of every device. The sign-off simulates these netlists, and marks the aged corners `unlike_kit`, because the kit's tables hold fresh cells.

Refinement runs once for each arc, on `tt` and `tt_p100n100` together, and an interval splits where either corner misses. The resulting index is frozen in the committed `tt` sample (`liberty/sg13g2_aged_tt.lib`), and every corner, `tt` included, is then characterised on the points of that index alone, without the midpoint lattice, so each entry of one ageing state pairs with the same entry of every other. CI builds on the committed index, and the sign-off's runs between grid points judge whether it still holds. An arc that the committed sample does not hold yet (a new cell, or one that an earlier build left out) is refined on the corners built with it before it is characterised, in CI too.

`make refine` rebuilds the index, and must be run whenever a cell, a deck or the solver settings change. It writes the `tt`, `tt_p100n100`, `tt_sp50` and `tt_sp50_a10` samples under `liberty/`, and `sg13g2_dfrbp_1` at `tt` and `tt_p100n100` in libraries of their own (`liberty/sg13g2_aged_tt_offline.lib` and `liberty/sg13g2_aged_tt_p100n100_offline.lib`), because CI does not build that cell and the sign-off compares the committed `tt` sample with CI's build cell for cell, and a changed index means committing all of them again, because the sign-off compares the committed `tt` and `tt_sp50_a10` samples with what CI builds. `agedlib family-check` fails on two libraries of a family whose tables differ in an index or in presence.

### Three-state outputs

A three-state output carries `three_state` from recognition. An input that moves it between Z and a driven level gets `three_state_enable` and `three_state_disable` arcs, with one timing group for each data state that drives the output (`when` and `sdf_cond`) and the default group. Each state group has the tables of its one output edge, and the default group holds both.

| item | rule |
|---|---|
| enable deck (`decks/enable.sp`) | one instance for each data state and load, the capacitor being the net load less the output's own capacitance. The operating point has the driver disabled and the output held at the other rail by an initial condition, as the next driver on a bus holds it, and the enabling edge starts at 0.05 ns, so the measured window holds one output edge. The output must be within 2 % of the other rail when the edge starts, and delay and slew are measured from there as for any arc |
| enable after a bus hand-over | the driver drives the final level and is disabled over the smallest slew, a 100 Ohm switch pulls the output to the other rail from 0.3 ns for 1 ns, 20 ns or 1 us, and the enabling edge starts 0.2 ns after the switch opens. Each is printed by `agedlib library` and reported beside the table at the smallest and the largest slew and the smallest load |
| disable deck (`decks/disable.sp`) | one instance for each data state, with the output tied by a 0 V source to the rail opposite to the released driver, as the next driver holds it at a bus hand-over, and all slews in one `.control` loop. The delay runs from the enable input's threshold to the moment the driver current falls to 10 % of its value before the edge. Rise tables hold the release from 0 to Z and fall tables that from 1 to Z. The held output takes no charge from the load, so one run serves every load of the index |
| release transition | the transition tables hold the delay, as the kit's libraries do, because a released output makes no edge of its own |
| release re-simulation (`decks/release.sp`) | every release table, state groups and default group, delay and transition, is compared with a deck of one instance and one slew at the smallest and the largest grid slew and at the midpoint of the last interval, within the arc bound (5 % or 2 ps, whichever is larger). `agedlib library` runs it before writing and leaves out an arc that misses, with its worst entry. `agedlib disable-check` runs it on the written library in `.ci/run` |
| release figures | beside each re-simulated entry, the release with the output held at half the supply (a different event, printed as a sensitivity) and the fall time of the driver current from 80 % to 20 % |
| output capacitance | as for an input pin, with the driver off (`TE_B = 1` for `sg13g2_ebufn_2`) in every state of the data inputs, the output driven by the ramp |
| net load | the drive and enable tables are indexed by the load on the net, the output's own capacitance included, because a timing tool sums the capacitance of every pin on the net, the driving output's too. Their grid is the named grid raised by the largest own capacitance of the arc over the corners refined together (5.66 fF, the rise capacitance of Z in the `tt` sample of commit d35b3cf), and every deck places the table load less the corner's own capacitance of the output edge. A frozen load that does not exceed it leaves the arc out. The release tables keep the named grid, and `max_capacitance` is the largest load of the tables |

The enable tables start from the steady disabled driver, which gives the slowest enable. A bus hand-over leaves the node between the series pull-up devices of `sg13g2_ebufn_2` charged, and it drains to 0.19 V over hundreds of nanoseconds while the bus holds the output, so an enable after a short hold is faster (`tests/test_three_state.py::test_enable_from_a_drained_stack_is_slower`). The enable after 1 ns of hold is the figure for hold checks.

A release held at half the supply is not the event that the tables hold. On a slow enable ramp the driver current reaches 10 % at a different enable voltage, so the 1 to Z release of `sg13g2_ebufn_2` at 2.5074 ns takes longer at half the supply than at the opposite rail (see Results).

### Device stress

`agedlib stress` finds how long each transistor of a cell spends under bias-temperature stress, from the input signal probabilities and the netlist. One deck for each cell and corner (`decks/operating_point.sp`) holds one instance of the cell for every input vector, each input held at its rail by a source, and a DC operating point prints the gate, drain and source voltage of every device in every instance.

| item | rule |
|---|---|
| stressed device | the gate to channel voltage in the conducting direction exceeds half the supply: for an nMOS the gate above the lower channel terminal, for a pMOS the higher channel terminal above the gate |
| disabled three-state output | held by a source at 0 and at 1 in turn; the vector's probability is split between the two by the bus-high probability (`--bus Z=0.5`, the default) |
| vector probability | the product of independent input probabilities (`--sp A=0.3,B=0.5`), or a joint table (`--joint FILE`: a line of input names, then a line of levels and probability for each of the 2^n vectors, summing to 1 within 1e-9) |
| duty cycle | the summed probability of the vectors that stress the device |
| switch-level prediction | gate on and a channel net at the device's own rail, in the switch-level values of recognition with the held output as a source; every device and vector where it disagrees with the operating point is printed and reported |
| near the limit | every device and vector whose gate to channel voltage lies within a tenth of the supply of the limit is printed and reported |
| failed run | a non-zero exit, an error line, a missing or unparsed value, or a node more than 1 % of the supply beyond a rail fails the cell with its deck named, and gives no duty cycle |

The switch-level rule alone misses a device whose channel lies isolated between off devices. The middle pMOS of `sg13g2_nor3_2` (XP1) with A = 1, B = 0 and C = 1 has both channel terminals at 1.1035 V, so it is stressed, and at probability 0.5 on every input its duty cycle is 0.375 where the switch-level rule gives 0.25 (`reports/stress_sp50.md`). A disabled output is held because, left to its own leakage, the output of `sg13g2_ebufn_2` settles at 0.631 V with A = 0 at `tt`, which leaves its output nMOS (XN2) 31 mV short of the limit (`tests/test_stress.py::test_floating_three_state_output_is_named_near_the_limit`).

### Device shift

Each device is shifted by the equations of Reliability-Aware Design to Suppress Aging, Section 4.1, from the interface and oxide trap densities (`dN_IT`, `dN_OT`) of its type at its duty cycle. The trap densities are stated inputs in `stress/traps.toml`.

| item | rule |
|---|---|
| threshold shift | `dVth = q / Cox * (dN_IT + dN_OT)`, with `Cox = epsroxo * eps0 / toxo` read from the kit's lv MOS model cards and the corner's `toxo` factor |
| mobility | `mu / mu0 = 1 / (1 + alpha * dN_IT)` |
| trap table | for nMOS and pMOS, `dN_IT` and `dN_OT` in cm^-2 at each duty cycle from 0 to 1 in steps of 0.1, `alpha` in cm^2, and the lifetime and temperature that they stand for. A missing, garbled or falling entry is an error that names it |
| between rows | a power law between the neighbouring rows, and below 0.1 the law of the rows at 0.1 and 0.2 extended to zero |
| aged device | `sg13_lv_nmos_aged` and `sg13_lv_pmos_aged`, copies of the kit's lv MOS subcircuits made at build time, whose PSP instance parameters `delvto` and `factuo` take the subcircuit parameters `dvt` and `fuo`. A positive `delvto` raises the threshold magnitude of either type |
| aged cell | the cell's subcircuit with every device on its wrapper and its own `dvt` and `fuo` (`agedlib/agednet.py`) |

The shipped trap table is illustrative and is not measured data. It is written by `python3 -m agedlib.traps` (`make traps`), follows a power law of exponent 1/6 in the duty cycle and gives 20.8 mV for nMOS and 50.3 mV for pMOS at a duty cycle of 1 with the kit's oxide at `tt`. A user replaces it with the densities of a defect model for the lifetime and temperature of the design.

The device sweep (`agedlib devsweep`, `decks/device_sweep.sp`) proves the shift before any cell is aged. It places the nMOS and the pMOS of `sg13g2_inv_1` and ages them along the library's own path, the duty cycle and type into the shift and the resulting `dvt` and `fuo` into the wrapper, at every duty cycle of the table. The gate is swept at a drain voltage of 50 mV twice. The threshold is taken by maximum-transconductance extrapolation with `fuo` forced to 1, because a mobility factor alone moves that extrapolation through the model's series resistance. The mobility factor is the ratio of aged to fresh drain current 200 mV below the fresh threshold with `dvt` forced to 0. The set values are computed from the trap rows of the type placed, and never through the shift's own lookup of the type.

| figure | limit |
|---|---|
| measured less set threshold shift, each type and duty cycle | within 1 mV |
| measured less set mobility factor, each type and duty cycle | within 0.5 % |

The sign-off runs the sweep as the bench `device_sweep` with a spec row for each figure, and plants the fault `tests/faults/pmos_shift_on_nmos.patch`, which hands the pMOS trap rows to nMOS devices in the shift's lookup and must fail the nMOS threshold row at a duty cycle of 1.

### Hot-carrier stress

Hot-carrier injection damages a device while it carries current with a large voltage across its channel, which happens only on edges, so its stress follows the toggle rate of each input (`a`, transitions per clock cycle) and not the duty cycle. An event is one edge of one input in one state of the other inputs, events that leave the output still included, because an internal stage may still switch (the select inverter of `sg13g2_mux2_1` when A0 equals A1). Every event of a cell is simulated once, at the reference point of `stress/hotcarrier.toml` (the fourth slew of the index and the fourth load of the cell's own load index), in one deck per cell with one instance per event (`decks/hotcarrier.sp`). The deck's netlist has a 0 V source in series with every drain and is written for this deck alone.

| item | rule |
|---|---|
| event charge `Q` | integral of the drain current's magnitude over the times when the drain to source voltage exceeds half the supply, divided by the device width `w * m` (the kit's `w` is the width of all fingers), in C/um |
| disabled three-state output | held by a 100 Ohm switch at each bus value in turn, weighted by the bus-high probability (0.5), the switch opening before an edge that enables the output and staying closed through one that does not |
| event rate | `a * f / 2` for each edge, times the probability of the state of the other inputs |
| damage | `D = lifetime * sum over events of rate * Q`, in C/um |
| hot-carrier traps | `dN_IT_HC = K * (D / D_ref)^n`, with `K`, `D_ref` and `n` stated for each device type |
| shift | the hot-carrier traps are added to the interface traps of the device's duty cycle, in the threshold shift and in the mobility factor, so each device keeps one shift per corner and one aged netlist |
| toggle rate bound | a rate above twice the smaller of `sp` and `1 - sp` is refused, naming the input, because an input that changes at most once a cycle cannot toggle more often |
| hot-carrier table | `frequency_hz`, `lifetime_years` (that of the trap table), `slew_point`, `load_point`, `source`, and for `nmos` and `pmos` `coefficient_cm2`, `damage_reference_c_per_um` and `exponent`. A missing key, an unknown key or type, or a value that is not a positive number is an error that names the key |

The shipped table is illustrative and is not measured data. It is written by `python3 -m agedlib.hotcarrier` (`make hotcarrier`), which simulates the events of `sg13g2_inv_1` at the reference point and sets each type's reference damage to that of the inverter's own device at a toggle rate of 0.1 at 100 MHz over ten years, and its coefficient to give 20 mV (nMOS) and 5 mV (pMOS) there with an exponent of 0.5. A user replaces it with the coefficients of a hot-carrier model for the clock and lifetime of the design.

The hot-carrier corners `tt_spSP_aAA` hold every input at signal probability `SP` and toggle rate `AA`, both in percent, and age each device by its duty cycle at `SP` and its hot-carrier damage at `AA`. `agedlib family hotcarrier` writes `tt_sp50` at toggle rates of 0, 5, 10, 20, 50 and 100 %, and at a rate of 0 a corner's tables equal those of `tt_sp50`. `agedlib stress CELL --sp ... --toggle A=0.1,...` prints each device's charge and rate in every event beside its duty cycle, then its damage and hot-carrier traps.

The event-charge bench (`agedlib event-charge`) holds the charge to a hand value at every corner of the sign-off. `sg13g2_inv_1` is driven at the smallest index slew into 50 fF, and on each output edge the conducting device carries the load's charge while the output moves through half the supply, so its `Q * w` must lie within 10 % of `50 fF * VDD / 2` (30 fC at `tt`), and the other device's below a tenth of that. The sign-off plants `tests/faults/hotcarrier_full_swing.patch`, which drops the drain to source window and must fail the nMOS row of the falling edge.

`agedlib hotcarrier-report` writes `reports/hotcarrier.md` from a build that holds the hotcarrier family and `tt_sp50`. The shift of every device of the first set at `tt_sp50_a10` is set beside its shift at `tt_sp50`, so the difference is the hot-carrier part, and the delay change of each corner of the family against `tt_sp50` is given over every delay entry, with a histogram for each corner. A corner at toggle rate 0 must hold the tables of `tt_sp50` exactly, and the command writes the report and then fails when it does not. The operating-point study simulates every event of `sg13g2_inv_1` and `sg13g2_nand2_1` at each point of the cell's own 7 by 7 grid, one deck for each cell and point, and divides each device's charge in each event by its charge at the reference point. An event whose reference charge lies below 1 % of the largest of its cell is listed apart and not divided. A device's charge summed over its events is its damage gain at equal event rates, and the report names the device that gains most at the slowest slew and the one that gains most at the largest load. The report needs the whole family and is written offline, not in CI.

### Duty-cycle model

The shift of each delay and transition entry, aged less fresh, is modelled over the signal probability DC of the workload family, with `x = DC / (1 - DC)` and the limits at DC = 0 and 1 taken analytically.

| model | form | exponents |
|---|---|---|
| paper | `dD(DC) = dD(0.5) * tanh(x^alpha) / tanh(1)` (Workload Dependent Reliability Timing Analysis Flow, Section II.A, as printed in Activity-Aware Prediction of Critical Paths Aging in FDSOI Technologies, Section III.A) | `alpha` fitted by least squares over the eleven corners from 0 to 1 |
| two-term | `A_up * tanh(x^a_up) / tanh(1) + A_down * tanh(x^-a_down) / tanh(1)`, both exponents positive | amplitudes and exponents fitted per entry |

Each model is fitted with a per-point exponent (`sc`, each entry its own) and a worst-case one (`wc`, the exponents of the entry with the largest relative shift at 0.5 applied to its whole table, the two-term amplitudes refitted per entry). An entry whose shift stays below 0.1 ps has no exponent and is predicted unshifted. The libraries of the family share the frozen index, and the fit stops with an error on two libraries whose tables differ. The two terms stand for the devices stressed while the signal is high and those stressed while it is low, because the shift of one entry can change sign across the family, which the paper's single term cannot follow.

Every model, and the two predictions without a model (the value at 0.5 held at every DC, and the fresh value), is set against direct characterisation at DC = 0.05, 0.35, 0.65 and 0.95. The worst error over all entries, not the median, must lie within 5 % of the direct value or 2 ps, whichever is larger. An arc whose model misses is left out of that model's output (`build/sigmoid/MODEL_FORM.csv`) and stands on `signoff/pending` with its worst entry. The default group of a single-state arc repeats its state group's tables, so it is left out of the study, and no entry is fitted or counted twice. CI runs the study on two arc states (`sg13g2_inv_1` A to Y and `sg13g2_nor3_2` B to Y) over the fifteen workload corners, whose decks go through one job pool, and fails when an arc that misses is not listed. `sg13g2_nand2_1` A to Y left the sample because the three arcs took 523 s on 2 cores (the CI run on commit 317b7e4) against the 5 min budget, where the two took 238 s in the CI run on commit d148f87, 155 s of it for the fifteen corners. `make study-sigmoid` runs the whole first set offline.

### Peer comparison

CharLib 1.0.0 runs in a venv of its own under `build/peer/venv`, because its Liberty parser pins sympy 1.6.2. It is told each cell's function as agedlib recognises it, and runs the kit's subcircuit under its upper-case name on the `tt` models, at the supply, temperature, thresholds and grid of the `tt` library. Its input ramp runs from 0 to 100 % over the index slew, so each of its entries is set beside agedlib's default group at the same slew and at 0.6 of it. The report gives every arc difference (a `related_pin`, `timing_sense`, `timing_type` or `when` on one side only), and for each of the four tables the count, median and worst difference under both readings, with a histogram each. It also gives the pin capacitance of every input, and every entry beyond 1 % at 0.6 of the slew with its point. Each such entry is run again in agedlib's own arc deck exactly at its point, with the index slew at 0.6 of CharLib's slew so that the ramp is CharLib's, and the difference is put down to CharLib or to the interpolation of agedlib's table according to which of the two lies more than 1 % from that run.

CharLib reads its measurements through a fork of PySpice that no package registry serves. PySpice 1.5, which the registry serves, reads no `.meas` result back (ngspice 45 prints them on standard output after `Measurements for`), and fails a command on any standard-error line that is not a warning, the notes that ngspice writes while it steps gmin for the input capacitance of `sg13g2_nand2_1` included. The adapter `agedlib/peer/pyspice/pyspice_adapter.py` stands in for the fork. The runner puts its folder on CharLib's `PYTHONPATH` and installs it before CharLib is imported, and it patches PySpice in memory, so no installed file is changed.

| PySpice 1.5 | with the adapter |
|---|---|
| every standard-error line but a warning fails the command | a line that starts with `Note:` is logged and passes, and an `Error:` line, a failed `.meas` or any other line still fails it |
| `.meas` results are lost | the results after `Measurements for` are read from the run's output and kept on the analysis, and a declared `.meas` without a number fails the run |
| `Analysis` finds nodes, branches, elements and internal parameters | it falls back to the measurements |

The adapter's tests read transcripts of real ngspice runs through PySpice 1.5 (`tests/cases/pyspice_meas.out` and `pyspice_meas_failed.out`, written by `tests/record_pyspice_meas.py` with the venv's python from the decks beside them), so they need neither CharLib nor PySpice. `python3 -m agedlib.peer.charlib` exits non-zero when CharLib writes no table for a cell (no Liberty, a time or capacitance unit other than agedlib's, or no timing table), after writing the report with CharLib's message and the arcs that its own test vectors would give. A cell that CharLib cannot characterise, such as one with a three-state output, also makes it fail. CI runs it on `sg13g2_inv_1` without the timing, and `make peer` on `sg13g2_inv_1` and `sg13g2_nand2_1` with the run time, transients and seconds per table entry of each tool on one core.

### Design flow

`python3 -m agedlib.flow --fresh LIB --aged LIB [LIB ...]` maps `tests/cases/adder_cmp.v` (an 8-bit adder with a comparator and a multiplexer tree) with Yosys and ABC onto the fresh `tt` library and onto each aged library. OpenSTA (`flow/guardband.tcl`) times each netlist with a virtual clock, zero input delays, an input slew of 0.0966 ns and a load of 0.0234 pF on every output, both grid points. Every netlist is timed twice, with `sta_cond_default_arcs_enabled` at 1 (default groups) and at 0 (conditional groups), which `flow/constraints.tcl` sets for every OpenSTA run. With default groups OpenSTA applies the default group of a state-dependent arc to both input edges. With conditional groups each stage takes the groups with `when` of its own edges, and OpenSTA disables the group without `when` of every cell that has a conditional group, which is why every arc with side inputs carries a state group even where it has one state. OpenSTA writes SDF for every timing, and a second OpenSTA run (`flow/readsdf.tcl`) reads it back with no warning. In CI the aged library is `tt_sp50_a10`, and the committed `reports/guardband.md` gives `tt_sp50_a10` and `tt_p100n100`, each in a section of its own.

| figure | definition |
|---|---|
| required guardband | worst path delay of the fresh-mapped netlist with the aged library, less that with the fresh library, under each setting |
| contained guardband | worst path delay of the aged-mapped netlist with the aged library, less that of the fresh-mapped netlist with the fresh library, under each setting |
| path ranking | the top 20 paths of the fresh timing with default groups and their ranks after ageing, and the delay change of the top 100 |
| stage error | ngspice delay of a replayed stage against OpenSTA's delay of the same stage on the same edges, as a histogram for each setting |

Before timing, every arc of every cell that the mapped design uses is compared between the libraries and the recognised arcs, and the flow fails on any that is missing, because a missing arc only removes paths and would shrink the guardband. For the same reason every timing fails when `report_disabled_edges` lists an edge other than a default group dropped under conditional timing, or such a group whose pin pair keeps no other edge.

The critical path of each timing with default groups is replayed in ngspice on the corner's cell netlists, and the fresh critical path is replayed again with the aged netlists. Each stage's side inputs are held at the state that gives the slowest delay at its slew and load, each stage output is loaded with the input capacitance of its other fanout pins, and the start is driven by a ramp of the input slew. `flow/stages.tcl` then times every replayed path on the edges of its replay under both settings, each stage with `report_edges`. With default groups these delays must be those of the timed path, and with conditional groups every stage must keep an arc, or the flow fails. For every aged corner and both settings the replayed path must lie within 10 % of OpenSTA's delay, and the difference of the fresh path replayed aged and fresh must lie within 25 % of OpenSTA's difference. Any warning of Yosys, OpenSTA or ngspice fails the flow unless it is named with its reason in the code.

Stage errors are reported and not bounded, because errors of opposite sign cancel in a path. With default groups the `sg13g2_xnor2_1` B to Y stage of the fresh critical path is timed about 30 % slower than it replays (102.9 ps against 71.3 ps in `reports/guardband.md` on commit d148f87), because the default group of a non-unate arc holds the slowest state of either sense; with conditional groups it takes its own state's table. Conditional groups fix which table a stage's delay comes from, but not its slew, which OpenSTA takes as the worst over every arc into the pin, conditional arcs whose `when` is false included. The report therefore times every stage again on copies of the libraries without the state groups of single-state arcs (`BUILD/without/`), and names the stages that the added groups make worse and those that are not timed without them. The wiring test of the flow replays a recorded run of a two-bit version of the design (`tests/cases/flow_run.json`, written by `tests/record_flow_run.py`).

## Outputs

| path | contents |
|---|---|
| `build/CORNER/CELL.sp` | the netlist of each cell that the sign-off simulates |
| `build/CORNER/shifts.csv` | the duty cycle, hot-carrier damage and traps, and shift of every device at an aged corner |
| `build/sigmoid/` | each duty-cycle model's parameters (`paper_sc.csv` and the others) and `misses.txt`, the arcs that a model leaves out |
| `build/study/` | the workload corners of the duty-cycle sample that CI builds |
| `build/lib/CORNER/sg13g2_aged_CORNER.lib` | the written library of each corner |
| `build/stress/tt/CELL.sp` | the operating-point deck of each cell whose stress was analysed |
| `build/hotcarrier/CORNER/CELL.sp` | the hot-carrier event deck of each cell, with its runs under `runs/` |
| `build/hotcarrier/tt/CELL_sI_lJ.sp`, `operating_points.csv` | the operating-point study's deck of each cell at slew position I and load position J, and the charge in C/um of every device and event of `sg13g2_inv_1` and `sg13g2_nand2_1` at every grid point |
| `build/devsweep/tt/` | the device-sweep decks, their data and logs |
| `build/lib/CORNER/misses.txt` | a row for each cell or arc left out, in the format of `signoff/pending` |
| `build/lib/CORNER/releases.txt`, `releases.csv` | the release re-simulation that `agedlib library` made, one line for each table and slew, with the half-supply release and the current fall time |
| `build/lib/CORNER/enables.csv` | the enable after each bus hold, beside the table |
| `build/map/LIBRARY/` | the mapped test design, its cell statistics and the Yosys log |
| `build/flow/` | the design flow's mapped netlists, OpenSTA scripts, JSON path reports, SDF and replay decks |
| `build/signoff/sg13g2_aged/` | the sign-off's `report.json` and tool logs |
| `reports/` | Markdown reports, committed with the run that made them named in their first line |
| `build/reports/` | the same reports written afresh by `.ci/run` |
| `liberty/sg13g2_aged_tt.lib`, `_tt_p100n100.lib`, `_tt_sp50.lib`, `_tt_sp50_a10.lib` | the committed sample libraries |
