Design review
=============

Before design work began, the plan (agedlib architecture) was given with the requirements to reviewers who had no part in it, and they worked concrete cases through it from the kit's netlists, Liberty tables and device models. Only faults shown by a failing case were kept, and the plan carries every fix. The first table holds the ten findings of the Design review of the architecture. Parts that this landing does not build name their row on the list of unmet figures (``signoff/pending``).

.. list-table:: Findings on the architecture
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trap densities interpolated linearly between the duty-cycle rows 0 and 0.1 give 0.34 of the full shift at a duty cycle of 0.05, where the power law gives 0.61. The ``sg13g2_inv_1`` rise at signal probability 0.95 then misses the unseen-point bound (12.7 ps against 5.8 ps).
     - high
     - Power-law interpolation between rows, with the exponent of rows 0.1 and 0.2 extended below 0.1.
     - ``tests/test_shift.py::test_shift_below_the_first_row_follows_the_power_law`` (0.607 and 0.516 of the full shift at duty cycles 0.05 and 0.019) and ``test_power_law_between_rows_and_in_the_last_interval``. The unseen points at signal probability 0.95 are predicted in the duty-cycle study (``tests/test_dutystudy.py`` and the duty-cycle sample in ``.ci/run``).
   * - 2
     - The three-state disable cross-check let the output move through 100 kOhm, whose RC time (6.4 ns at 0.6 pF) swamps a release of tens of picoseconds, so the check could only fail or be loosened.
     - high
     - The output is held at the opposite rail by a 0 V source, as the next driver on a bus holds it, and the release is timed on the fall of the driver current to 10 %. The tables and their re-simulation both use this one definition (finding 17).
     - ``tests/test_three_state.py::test_release_resimulation_at_three_slews_and_both_edges`` and ``test_release_resimulation_fails_with_the_edges_swapped``, the re-simulation that ``agedlib library`` runs on every ``three_state_disable`` arc before writing it, and ``agedlib disable-check`` on the written library in ``.ci/run``.
   * - 3
     - A deck that raises and then lowers ``TE_B`` starts with the driver on, so at ``A = 1`` the output is already high at the enabling edge and never crosses 50 %. Both enable arcs would be dropped.
     - high
     - Enable arcs get a deck of their own that starts disabled, with the output at the opposite rail, and applies only the enabling edge.
     - ``tests/test_three_state.py::test_enable_deck_gives_a_delay_at_every_load`` (both data states, every load, the smallest and the largest slew), and the ``three_state_enable`` items of the sign-off's arcs check in ``signoff run``.
   * - 4
     - Pin capacitance measured only in side states that leave the output still gives none for ``inv_1`` A, ``buf_8`` A and both ``xnor2_1`` inputs, and without ``inv_1`` ABC cannot map.
     - high
     - Every side state is measured, switching ones included, and rise and fall capacitance take the largest.
     - ``tests/test_logic.py::test_capacitance_states``, the capacitance items of the sign-off's arcs check in ``signoff run``, and for the three-state output, measured with the driver off, ``tests/test_three_state.py::test_three_state_output_capacitance_against_ac``.
   * - 5
     - The planted fault sat in ``agednet.py``, which receives finished shifts only. A one-device nMOS sweep holds no pMOS shift there, so the patch could only crash or change nothing.
     - medium
     - The patch sits on the device-type lookup of the trap rows in ``shift.py``, and the sweep computes its expected value from the trap file for the type that it placed.
     - The ``[[fault]]`` entry ``tests/faults/pmos_shift_on_nmos.patch`` in ``signoff/sg13g2_aged.toml``, which ``signoff run`` plants and catches on the spec row ``nmos_dc100_threshold`` by its value (36.38 mV against a limit of 1 mV in the CI run on commit ecc67f8), and ``tests/test_shift.py::test_rows_of_each_type_differ``.
   * - 6
     - A drive taken as the sum of the output nMOS widths makes ``a21oi_1`` a drive of 2 and ``nor3_2`` a drive of 6, with loads up to 1.8 pF and slews near 11 ns, far beyond the slew index.
     - medium
     - Drive is the widest single nMOS on the output over that of ``inv_1`` (1, 1, 1, 2, 2, 8, 1, 1 for the first set).
     - ``tests/test_logic.py::test_drive``.
   * - 7
     - A mobility factor alone moves the maximum-transconductance threshold by 2.3 mV to 4.7 mV through the series resistance of the model, so any realistic trap row misses the 1 mV and 2 % limits on a clean build.
     - high
     - The threshold is proved with ``fuo`` forced to 1, and the mobility factor with ``dvt`` forced to 0 as a ratio of weak-inversion currents. Limits of 1 mV and 0.5 %.
     - The device-sweep bench and its 44 spec rows in ``signoff run``, ``tests/test_devsweep.py::test_sweep_with_a_tenth_of_the_mobility_lost`` (a mobility factor of 0.9 at a duty cycle of 1 leaves every threshold row within 1 mV) and ``test_limits_just_past``, and ``reports/device_sweep.md``.
   * - 8
     - Near zero load each midpoint split cuts the first interval's error only by about 0.6, so after three rounds ``a21oi_1`` B1, ``nor3_2`` C and ``inv_1`` A still miss the trigger and would be dropped.
     - high
     - Trigger at 80 % of the bound and at most six rounds.
     - ``tests/test_characterise.py::test_refinement_gives_up_after_six_rounds``, and ``agedlib library``, which prints the rounds of every arc.
   * - 9
     - The 13 by 13 midpoint lattice costs about 2.9 times the grid, so three refined corners take 31 to 41 min on 2 cores and CI overruns 60 min.
     - high
     - Refinement runs once on the fresh and worst-case corners, the index is frozen, and aged corners run on it without the lattice. The duty-cycle sample names three arc states.
     - ``.ci/run``, which prints the time of each step, ``tests/test_ageing.py::test_corners_refine_together`` (a split that one corner needs is taken by both, in either order) and ``test_frozen_arc_runs_its_index_alone``.
   * - 10
     - Refining each corner on its own lets one arc keep a different number of loads from one ageing state to the next, so the per-entry duty-cycle fit would pair unlike entries.
     - medium
     - The frozen index serves the whole family, and the fit stops with an error when indices differ.
     - ``tests/test_ageing.py::test_family_with_one_index_moved_fails`` (two libraries whose ``index_2`` differ for one table, in either order) and ``agedlib family-check`` on ``tt``, ``tt_p100n100`` and ``tt_sp50`` in ``.ci/run``. The duty-cycle fit pairs the entries through the same check (``tests/test_dutystudy.py::test_family_that_cannot_be_read_fails`` and ``tests/test_sigmoid.py``).

A second review of the plan added three cases (Cases from a second review of the plan). Case 1 was run as an ngspice operating point of ``sg13g2_nor3_2`` at ``tt`` with A = 1, B = 0 and C = 1 (``tests/cases/nor3_middle_pmos.sp``, run by ``tests/test_stress.py::test_nor3_middle_pmos_against_a_single_instance``): both channel terminals of the middle pMOS (``net2`` and ``net3``) settle at 1.104 V, so that device sees 1.10 V across its oxide and the case holds. The stress analysis reads the same two voltages, within 1 mV, from its deck of eight instances. Cases 2 and 3 were worked through the plan by reading, and are now covered by the design flow's own checks.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 4 40 36 20

   * - No.
     - Failing case
     - Fix in the plan
     - Covered by, or row on the list
   * - 1
     - The middle pMOS of the ``sg13g2_nor3_2`` stack is on while its channel lies isolated between off devices. Its internal nodes sit near the supply, so it sees almost the full supply across its oxide, but the rule for floating channel terminals counts it as unstressed.
     - Stress is read from the DC operating point of every input vector, with a half-supply rule on the gate to channel voltage.
     - ``tests/test_stress.py::test_nor3_middle_pmos`` (duty cycle 0.375 against the hand calculation, 0.25 by the switch-level rule, and the one disagreement listed), ``test_nor3_middle_pmos_against_a_single_instance`` (its two channel voltages against a deck with one instance, within 1 mV) and ``test_probabilities_zero_and_one`` (duty cycle 1 at A = 1, B = 0, C = 1); the disagreement stands in ``reports/stress_sp50.md``.
   * - 2
     - The replay limit of 10 % on a whole path is wider than the guardband itself, so a replay that passes on the fresh and on the aged timing can still miss the guardband entirely.
     - One identical path is run fresh and aged in ngspice, and the difference of the two must lie within 25 % of the difference that OpenSTA gives.
     - ``tests/test_flow.py`` (the 10 % and 25 % limits just past and just inside) and the design flow in ``.ci/run``, which replays the fresh critical path fresh and aged and fails when the difference misses 25 % of OpenSTA's.
   * - 3
     - An arc left out of the aged library removes every path through it from the aged timing, so the guardband comes out smaller than it is.
     - The flow refuses a guardband when an arc of a cell that the mapped design uses is missing from the aged library.
     - ``tests/test_flow.py``, in which an aged library with one arc removed must fail before any timing.

A third review took the operating-point stress rule and the freed time step. Findings 14, 15 and 16 are built.

.. list-table:: Review of the changed stress rule and time step
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - With the driver off, the output of ``ebufn_2`` floats in the operating-point deck and settles where its own leakage puts it (0.63 V with A = 0 at ``tt``), so the output nMOS sits 31 mV short of the stress limit and the pull-up takes a shift from a leakage artefact.
     - high
     - A disabled three-state output is held at each bus value in turn, weighted by a stated bus-high probability of 0.5 by default.
     - ``tests/test_stress.py::test_ebufn_2_bus_held_low_and_high`` (duty cycles of the output devices with the bus held at 0, at 1, at 0.5 and at 0.2 against a hand calculation) and ``test_floating_three_state_output_is_named_near_the_limit`` (the floating output settles at 0.63 V and the report names XN2 within a tenth of the supply of the limit).
   * - 15
     - Freeing the time step saves 4 times only at the smallest slew, because from 0.33 ns up the old step was already coarser than the ramp's tenth, so the 8 min budget does not follow from the step alone.
     - medium
     - One deck for each arc state and load runs a transient for every slew that it needs from a ``.control`` loop, which alters the ramps and reads the models and the cell once, so a refinement round pays a start for each new load and not for each lattice slew.
     - The seconds, decks and decks per second that ``agedlib library`` prints in ``.ci/run``, and ``tests/test_characterise.py::test_refinement_gives_up_after_six_rounds``, which counts the decks of a round.
   * - 16
     - Halving the maximum step moves nothing where the step does not bind, so the old convergence test was blind, and with ``trtol=1`` it still passed while the 0.33 ns ``a21oi_1`` deck was 4 ps off.
     - low
     - The convergence test tightens ``trtol``, the charge tolerance and the maximum step together by 4 at the smallest and the largest slew, within 0.1 % or 0.2 ps, on one arc of each cell of the first set.
     - ``tests/test_characterise.py::test_convergence`` and ``test_convergence_fails_with_a_loose_truncation_limit``.

Two later reviews read the landed three-state build, a CI run under ``taskset -c 0,1`` and the changed plan. Findings 18 and 21 concern the CI budget, findings 17, 20 and 22 the three-state release and enable, and finding 19 the duty-cycle model.

.. list-table:: Review of the CI budget, the three-state arcs and the duty-cycle model
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The release tables held the output at half the supply and the second simulation at the opposite rail. These are two events, so at 2.51 ns the 1 to Z release of ``sg13g2_ebufn_2`` was 134.7 ps against 103.1 ps, a correct table missed and the arc was left out, while the 25 % bound could catch neither a 20 % error nor a correct table.
     - high
     - One definition, the opposite-rail hold of a bus hand-over, for the tables and for a re-simulation in a deck of one instance and one slew at the smallest and the largest grid slew and at the midpoint of the last interval, within the arc bound (5 % or 2 ps). The half-supply hold is printed beside each entry as a sensitivity.
     - ``tests/test_three_state.py::test_release_resimulation_at_three_slews_and_both_edges``, ``test_release_tables_held_at_half_the_supply_miss`` (tables that carry the half-supply values must fail), ``test_release_resimulation_fails_with_the_edges_swapped``, ``test_release_limit_just_past``, and ``agedlib disable-check`` in ``.ci/run``, which prints the worst entry.
   * - 18
     - ``agedlib bench`` in ``.ci/run`` built the first set twice more, 1140 s of a 37 min CI run on 2 cores, so the aged corners, the duty-cycle sample and the design flow could not fit in 60 min.
     - high
     - ``.ci/run`` runs no ``agedlib bench``. The library step prints its own seconds, decks and decks per second, which are CI's throughput figure. ``agedlib bench`` stays as a command for measurements.
     - ``.ci/run`` under ``taskset -c 0,1`` on a clean clone, with the time of each step (the run on commit ecc67f8 passed in 2453 s).
   * - 19
     - The shift of one entry changes sign across the signal-probability family, because pull-up and pull-down age in turn (``inv_1`` cell_fall at 2.5074 ns and 1 fF shifts by -65.6 ps at DC = 0, -17.3 ps at 0.5 and +45.4 ps at 1). The paper's single term keeps the sign of ``dD(0.5)`` and misses DC = 0.05 there.
     - high
     - The paper's model is fitted and reported as printed, with every sign-changing entry named. The project's two-term model sums a rising and a falling bounded sigmoid. Both are held to the unseen-point bound, and an arc whose model misses is left out of that model's output and listed.
     - ``tests/test_sigmoid.py`` (a synthetic sign-changing entry that the single term misses and the two-term model fits, the analytic limits, the worst-case pick in both orders) and ``tests/test_dutystudy.py``, and the duty-cycle sample in ``.ci/run``, where the paper's model misses all three arc states at DC = 0.05 (``sg13g2_inv_1`` cell_fall at 2.5074 ns and 1 fF by 15.18 ps against 5.21 ps) and the two-term model holds every entry.
   * - 20
     - The release transition taken from the driver current (80 % to 20 %, 1214 ps for the 1 to Z release at 2.5074 ns) becomes the slew of the output pin in OpenSTA and slows every arc driven from that net.
     - high
     - The release transition tables hold the delay, as the kit's libraries do, and the current fall time is a figure of the release re-simulation.
     - ``tests/test_three_state.py::test_sample_holds_the_release_arc`` (every release transition equals its delay) and ``test_release_arc_leaves_the_data_path_alone``, which is a listed miss: with the delay as the transition the slew at Z on the path from A still changes when the release arc is added (``agedlib:threestate:release_transition``).
   * - 21
     - An aged corner on the frozen indices of the written ``tt`` library costs more than the 2.5 min once budgeted, and the fresh corner took 957 s against 8 min, so the CI line for the characterisation was at least 23 min.
     - medium
     - Each corner is budgeted from its frozen index and the measured cost per deck, and the row ``agedlib:budget:fresh_tt`` on ``signoff/pending`` is recounted that way.
     - The library step's decks and seconds in ``.ci/run`` (the run on commit ecc67f8 passed in 2453 s) and the deck count of the frozen indices in ``agedlib:budget:fresh_tt``.
   * - 22
     - Enable tables taken after a 1 ns bus hand-over, with the pull-up stack of ``sg13g2_ebufn_2`` still charged, were up to 35 ps optimistic.
     - high
     - Tables start from the steady disabled driver, and enables after a bus hold are figures.
     - ``tests/test_three_state.py::test_enable_tables_start_from_the_steady_disabled_driver``

.. list-table:: Review of hot-carrier stress, sequential cells and the committed index
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The second set's own counts did not fit its CI line (``sg13g2_dlhq_1`` has four constraint tables of 16 entries, ``sg13g2_dfrbp_1`` was in the sample but not in the count, three corners were built), so CI would take 64 to 86 min on 2 cores.
     - high
     - Built so far, the CI part: every corner that CI builds is characterised on the index of the committed ``tt`` sample without the midpoint lattice, ``tt_p100n100`` leaves CI and is written with the other samples by ``make refine``, and the duty-cycle sample runs its fifteen corners through one job pool. CI builds ``sg13g2_dfrbpq_1`` and ``sg13g2_dlhq_1`` at ``tt`` on the committed index, and ``sg13g2_dfrbp_1`` is refined offline on ``tt`` and ``tt_p100n100`` into libraries of its own, because the sign-off compares the committed ``tt`` sample with CI's build cell for cell. The aged second-set sample comes with the stress of a stored state (``agedlib:sequential:cells``).
     - ``.ci/run`` under ``taskset -c 0,1`` on a clean clone, with the time of each step (1483 s on commit 317b7e4, the library step 595 s for ``tt`` and ``tt_sp50``; 1093 s on commit d148f87, the library step 485 s for ``tt`` and ``tt_sp50_a10``); ``tests/test_refine.py`` (one lattice round on ngspice that splits where interpolation misses and not where it holds, and a sample with one cell removed whose arcs are refined).
   * - 24
     - The hot-carrier charge was divided by ``w * ng * m``, but the kit's ``w`` is already the width of all fingers, so ``sg13g2_buf_8`` XN1 (``w=5.92u``, ``ng=8``) would get an eighth of the charge per micrometre of ``sg13g2_inv_1``, whose ``ng=1`` hides the fault.
     - high
     - The event charge is divided by ``w * m``.
     - ``tests/test_hotcarrier.py::test_charge_per_micrometre_of_all_fingers`` (``sg13g2_buf_8`` XN1 and ``sg13g2_inv_1`` XN0, each at its own fourth load, within 10 % of each other) and ``test_charge_divides_by_w_times_m``, and the event-charge bench of the sign-off with its planted fault ``hotcarrier_full_swing``.
   * - 25
     - A clock at ``a = 2`` breaks the toggle-rate bound, a corner's ``AA`` on every input gives a clock too few edges, and an event list without the stored value makes a flip-flop's output-stage charge a full event or nothing.
     - high
     - Built so far, the combinational part: a toggle rate above twice the smaller of ``sp`` and ``1 - sp`` is refused with the input named, and at a toggle rate of 0 a combinational cell takes exactly the tables of its workload corner. The clock's exemption and the stored values come with the sequential cells (``agedlib:sequential:cells``).
     - ``tests/test_hotcarrier.py::test_toggle_rate_bound``, ``test_hot_carrier_corner_inside_the_bound`` and ``test_hot_carrier_corner_past_the_bound_fails`` (a rate just past the bound refused and one just inside accepted, both sides of 0.5), and ``test_zero_toggle_rate_keeps_the_workload_tables`` (``tt_sp50_a0`` against ``tt_sp50`` on ``sg13g2_inv_1``).
   * - 28
     - Timing with ``sta_cond_default_arcs_enabled`` at 0 drops every group without ``when`` of a cell that has a conditional group, so ``sg13g2_a21oi_1`` A1 and A2 and ``sg13g2_ebufn_2`` A to Z lose their only arcs. With default groups a path through ``sg13g2_xnor2_1`` B takes the default group's rise transition of 201 ps where the state gives 80 ps.
     - high
     - Every arc whose states set other inputs carries a group with ``when`` for each state, a single-state arc included, beside its default group. The flow times every netlist under both settings, fails when a disabled edge leaves a pin pair without an arc or a stage of a replayed path goes untimed, and reports the stage errors under both settings and on copies of the libraries without the added groups.
     - ``tests/test_flow.py::test_conditional_timing_reaches_every_stage`` and ``test_conditional_timing_fails_on_a_lost_arc`` on the committed sample, ``test_disabled_edges``, ``test_stages_made_worse``, and the two-setting tables of ``reports/guardband.md``.
   * - 26
     - A constraint judged by the clock-to-output delay has no reference where the passing cell makes no edge: a ``sg13g2_dlhq_1`` whose output already followed the data before the latch closed, and a removal where the output stays cleared. Four latch tables and the removal table would be dropped.
     - high
     - The pass is defined for each kind: the new value and a delay at most 10 % above the settled one for flip-flop setup, hold and recovery (the hold with the output starting opposite to the captured value, so that it makes an edge) and for pulse widths; the data-to-output delay and the value held after the close for latch setup; no excursion beyond 10 % of the supply for latch hold and flip-flop removal.
     - ``tests/test_clocked.py::test_defined_entries`` (one ``sg13g2_dlhq_1`` setup entry, one hold entry and one ``sg13g2_dfrbpq_1`` removal entry searched in ngspice), ``test_pushout_limit`` and ``test_excursion_limit`` (each criterion just past and just inside 10 %), and the sign-off's runs at each constraint and 30 % short of it.
   * - 27
     - A hold searched only after the clock edge finds no crossing where the hold is negative (most entries of a flip-flop's hold and removal tables), and a 2 ns bracket from zero cannot hold the pulse widths at the slowest slews.
     - medium
     - Setup, hold, recovery and removal are searched from -1 ns to +1 ns about the clock edge and pulse widths from the ramp time less 1 ns to the ramp time plus 1 ns. Without a straddling pair one more run widens the bracket by 2 ns on the failing side, a pulse width down to minus its ramp time where no pulse is left, and an entry that still has none fails with its bracket named.
     - ``tests/test_clocked.py::test_search_outside_the_bracket_fails`` (a crossing past either end), ``test_search_widens_once``, ``tests/test_sequential.py::test_widened_pulse_width_has_no_pulse``, and the sign-off's runs at each constraint and 30 % short of it.
   * - 29
     - Sixteen offsets in one deck cost 7.1 s against 0.42 s for one instance, because one matrix takes the time steps of every instance's edges, so the fresh second-set sample would take about 27 min on 2 cores.
     - high
     - Bisection over one-instance runs, both ends first and then eleven halvings to 1 ps from the 2 ns bracket, every open entry of every table in one round of the job pool. A run takes ``trtol=0.1`` and a 20 ps maximum step, which keep its clock-to-output delay within 0.01 ps of the arc decks' solver settings (one ``sg13g2_dfrbpq_1`` D fall setup run at a clock slew of 0.3294 ns, run once outside the library build with the deck of commit cfd877e: 239.333 ps against 239.339 ps).
     - The timing of one ``sg13g2_dfrbpq_1`` constraint run in the README, ``tests/test_clocked.py::test_search_finds_a_crossing_within_a_picosecond`` (thirteen runs) and ``test_clock_to_output_against_a_long_setup``, and ``.ci/run`` under ``taskset -c 0,1`` with the time of each step.
   * - 30
     - OpenSTA added Z's own 5.66 fF to loads already in the ``sg13g2_ebufn_2`` Z tables, timing a path into one inverter up to 22 % slow.
     - high
     - Z tables take the net load, and decks place it less that capacitance.
     - ``tests/test_three_state.py::test_path_through_the_driver_into_a_light_load``
   * - 31
     - A latch setup referenced inside the GATE ramp, and flip-flop runs from a clock-stopped operating point, were about 18 ps optimistic.
     - high
     - References clear the related ramp by 1 ns, and a clock pulse writes flip-flop states.
     - ``tests/test_clocked.py::test_latch_setup_at_the_slowest_gate_against_a_clear_reference`` and ``test_flop_hold_after_a_clock_pulse``
