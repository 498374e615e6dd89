=========================================
egwave-datasheet design review findings
=========================================

This document carries the findings R1 to R8 of the design review of the
architecture, section 1, each with the test or run that covers it in
egwave-datasheet. The state given is that of commit 853fb9e, which
characterises all eight cells at tt_025C_1v80. Section 3 adds the cases
found while the Verilog, SPEF and SDF writers were built, section 4
those found while the waveform sidecar was built, section 5 those
found while its playback was built, section 6 those found when each
output edge was given a transient of its own from the DC operating point,
section 7 the cases T1 to T6 of the review of the landed library,
sections 8 and 9 the cases of the second refinement and of the mutation
audit, section 10 those of the receiver capacitance, section 11 those of
the datasheets, section 12 those of the library review at 5d0b015, and
section 13 those found while the transient solver was built, and section
14 the cases of the timed paths, the histograms and the kit report.

1. Findings of the design review
================================

Table 1 gives each finding with its failing case, its severity, the fix or the
reason there is none yet, and what covers it. A row of ``signoff/pending`` is
named where the covering test arrives with a later part.

.. list-table:: Table 1. Findings R1 to R8
   :header-rows: 1
   :widths: 5 27 8 35 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - ebufn_4 with A high and TE_B rising. Z stays near 1.8 V, so the
       disable arc has no 50% crossing, and the missing crossing stopped the
       whole run.
     - high
     - Fixed. A failed point fails only its cell, which is left out and
       written to ``build/reports/left_out.txt`` while the run goes on. An
       ngspice error on standard output is charged to the point that raised
       it. One on standard error, such as "Timestep too small", stands in
       the log after all of standard output, so it is charged to no point
       and fails the whole job, and with it the cell; this was found while
       the playback was built (measured results, section 10). The disable arc
       holds Z at mid-supply through 1 mOhm and ends when the current into
       that source falls to 10% of its enabled value, so it completes at
       every point (architecture, section 3.4).
     - Unit tests ``unlisted_left_out_cell_is_returned`` (``src/report.rs``),
       ``error_is_blamed_on_its_point`` (``src/spice.rs``) and the disable
       measure's tests (``src/measure.rs``), and the integration test
       ``disable_points_match_the_recorded_deck``
   * - R2
     - ebufn_4's rising sidecar table with its voltage order reversed. The
       model side finds no crossing and the job aborts, where the arc itself
       should fail.
     - high
     - Fixed. ``egwave playback`` records each of these as a failure of
       its arc and goes on with the others: a model-side measure that
       ngspice cannot take, a played start voltage or swing more than 1 mV
       from the sidecar's, a figure past its bound, and a sidecar arc that
       does not read. A reversed voltage order is caught when the sidecar
       is read, because the first point is then not the start voltage.
       A measure of the transistor side that ngspice cannot take, or an
       ngspice error, still fails the run.
     - The ``[[fault]]`` entry ``ebufn_4_reversed_rise_points`` and the
       integration test ``a_garbled_sidecar_arc_fails_and_the_others_play``
   * - R3
     - OpenSTA adds Z's own 5.2 fF to the net, so 0.5 fF of external load is
       looked up at 5.7 fF. The delay comes out about 29 ps late at 0.01 ns
       slew.
     - high
     - Fixed. Z's tables are indexed by total net capacitance, Z's own
       8.22 fF with the driver off included, and the deck's load is the
       index less that capacitance. OpenSTA at 3 fF gives 97.06 ps and
       133.75 ps against ngspice's 97.12 ps and 133.88 ps. signoff's arcs
       check reads the index as external load, so its ebufn_4 items stand
       under a ``tool:`` row (measured results, section 6).
     - Integration tests ``opensta_at_three_femtofarads_matches_ngspice`` and
       ``tables_at_index_less_pin_capacitance_match_ngspice``
   * - R4
     - clkinv_8 at 0.01 ns slew. The 0.5 fF and 1.38 pF waveforms cross near
       66 ps, so the solver's current interpolated in V is two-valued.
     - high
     - Fixed. At each time the samples are taken in load order and kept
       while their progress runs one way, so the current stays
       single-valued, and behind the samples the current follows the
       heaviest load's static curve (method, section 12.1). Into the
       lightest table load at the fastest slew the solver gives the
       table's delay and slew within 0.5%, and into 1.38 pF the bilinear
       table within 5% or 2 ps.
     - Integration test
       ``clkinv_8_at_the_fastest_slew_into_the_lightest_and_a_heavy_load``
   * - R5
     - A square-law driver with 12 fF of its own into a pi net. Leaving out
       that capacitance put the solver's far-end delay 9.4% off ngspice.
     - high
     - Fixed. The own output capacitance is fitted for each arc and edge
       from the waveforms, written into the sidecar as ``own_capacitance``,
       added to the load in each table's current and placed on the driven
       node (method, section 12.1). A linear driver of 3 fF of its own gives
       a fit within 1%, and behind 1 kohm into 40 fF the solver matches the
       same driver integrated directly within 2%. On the unseen cases the
       worst delay error is +1.41% (run SV1, measured results, section 17).
     - Unit tests ``the_fit_finds_the_own_capacitance`` and
       ``a_pi_net_behind_a_resistance_matches_the_driver_integrated_directly``;
       ``egwave solve --check`` in the test command
   * - R6
     - nand3_1 rising into 0.5 fF at the unseen slew 0.01653 ns. A time axis
       stretched by slew predicted 44.0 ps against 37.77 ps from ngspice.
     - high
     - Built for playback. The sidecar's reader interpolates each point's
       time and voltage, the extremes included, linearly in slew and load
       through the ``table`` module (``WaveSet::at``). Played back in the
       first and the last slew and load interval of every arc of the
       sidecar, all within the bounds (measured results, section 10);
       clkinv_8, the cell of this finding, has no arc in the sidecar. The
       solver plays the three nearest table slews and interpolates far-end
       delay and slew quadratically in the logarithm of slew (method,
       section 12.3). On the 40 unseen cases, 19 of them in the first or
       the last slew interval of their cell, the worst delay error is
       +1.41% and the worst slew error +2.79% (run SV1).
     - Unit test ``interpolation_is_bilinear_for_each_point_off_the_grid_and_in_the_last_interval``,
       ``egwave playback`` in the test command; for the solver, unit tests
       ``off_the_grid_in_both_axes_and_in_the_last_intervals`` and
       ``slews_just_inside_and_just_past_the_table``, and ``egwave solve
       --check`` in the test command
   * - R7
     - Full tables for 98 to 110 side states at a fixed 1 ps step came to
       about 141 CPU minutes, against a CI limit of 60 minutes on two cores.
     - high
     - Built in part. Each output edge has a transient of its own from
       the DC operating point (case D1), and each transient stops at the
       end of its window. Each
       point's maximum step and stop time are set from probe runs at the
       first and the last slew. A cell's max_capacitance search runs in one
       ngspice session, which loads the models once, and the cells search
       side by side. Grid jobs are sized by the pool: the workers are shared
       out by each cell's estimated cost, and each cell's points are cut
       into jobs of near-equal cost. Side states are screened at the
       table's corners and centre, but on these cells every state stays
       within 2% of the slowest at one position at least, so none is
       dropped. On the nine-point grid all eight cells took 290 s on 8 cores
       and 898.5 s on two, inside a CI run of 19 minutes. On the settled
       index of the refinement (6,066 grid points against 4,455), and on a
       slower boot, they take 2731.8 s and 3000.9 s on two cores, in CI
       runs of 54 min 42 s and 59 min 57 s, at the edge of the limit. CI
       therefore characterises a fixed sample of six cells, named in the
       README, and ``tests/run_all --all`` runs all eight.
     - Timed characterisation of clkinv_8 and nand3_1 at tt, and the timed
       search of seven cells, recorded in egwave-datasheet measured results,
       sections 2 and 6 (runs A8, A2, SA8 and SA2 against B8, B2, SB8 and
       SB2, and runs P8, CI6, CI8, CI9 and CI10)
   * - R8
     - clkinv_8 at 0.5 fF and the midpoint slew 0.01653 ns. The interpolated
       lowest voltage missed ngspice by 25.4 mV while the delay missed by only
       0.13 ps.
     - high
     - Built in part. Start, final, lowest and highest voltage and swing are
       measured at every point and written to ``build/results/``.
       ``egwave refine`` applies the midpoint rule to the start, lowest and
       highest voltage as well as to delay and slew. On the seed grid it
       found clkinv_8's lowest voltage 13.6 mV off at 10 ps; on the settled
       index of run R2 three voltage tables still missed, by up to 8.14 mV
       at 50.23 ps and 0.5 fF, and their edges were left out of the
       sidecar. On the index of runs R3 to R5, committed in
       ``config/index/``, every voltage table lies within its limits and
       the sidecar holds every edge (measured results, section 7).
     - ``egwave playback`` in the test command, which holds start, lowest
       and highest voltage within 10 mV or 10% of the excursion at a point
       in the first slew interval of every arc of the sidecar (worst
       7.12 mV in run ALL2, measured results, section 13.3);
       ``config/index/tt_025C_1v80.toml`` and the report
       ``build/reports/refine.txt`` (runs R3 to R5)

2. Second review of the plan
============================

The second review of the plan raised two cases about ebufn_4's three-state
output, whose tables are indexed by total net capacitance. Both were worked
out on paper and not simulated. With a true output capacitance O and a pin
capacitance P, a C_o fitted from such tables comes out as O less P, so the
solver's driven node misses P. A load index built on the total from 0.5 fF
would ask the deck for an external load of the index less P, which is
negative at its first points.

Table 2 gives the cases and where their rules are kept.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 5 27 8 35 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - ebufn_4 with O = P = 6 fF into a 10 fF net. The solver drives 10 fF
       where the cell drives 16 fF.
     - high
     - Fixed. The solver places the fitted capacitance and the pin's own
       ``capacitance`` on the driven node of a three-state output (method,
       section 12.1). With the pin capacitance left off, ebufn_4's light
       TE_B case misses by -15.19% in delay and three of its cases fail
       with a negative driven node.
     - Unit test
       ``a_three_state_output_needs_its_pin_capacitance_on_the_driven_node``,
       the light-net case ``ebufn_4_A_rise_pi_50r_2f`` of the unseen cases,
       and the ``[[fault]]`` entry ``solver_without_pin_capacitance``
   * - 2
     - ebufn_4 with a 6 fF Z pin on a nine-point grid from 0.5 fF. Built on
       the index, the first four points (0.5 to 3.7 fF) lie below 6 fF, so
       their external loads would be negative.
     - high
     - Fixed in the index function. ``grid::three_state_index`` builds the
       geometric grid on the external load from the first grid load and adds
       the pin capacitance to each point to form the index. Its unit test
       checks that no external load falls below the first grid load and
       that the grid built on the index would put four points below zero.
       ebufn_4's grid is built with it.
     - Unit test ``three_state_index_never_asks_for_a_load_below_the_first``

3. Findings of the writers
==========================

Building the Verilog, SPEF and SDF writers and the Yosys mapping (commits
6d37c10 to 128e4e1) raised two cases in the written Liberty. Table 3 gives
them.

.. list-table:: Table 3. Cases found with the writers
   :header-rows: 1
   :widths: 5 27 8 35 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - Yosys ``abc -liberty`` on the library of eight cells. abc's Liberty
       reader stopped on an assertion, because fa_2's and ebufn_4's tables
       carried index lengths other than their cell's one template.
     - high
     - Fixed. The writer emits one ``lu_table_template`` for each set of
       index variables and values, so every table has exactly its
       template's index.
     - Unit test ``every_table_has_the_index_of_its_template`` and the
       mapping of ``addsel4`` (``egwave designs``, measured results,
       section 8.2)
   * - W2
     - clkinv_8, whose only arc is left out after refinement, is still the
       library's one inverter, and nand2_1 has no arc from A. abc maps the
       adder with 11 clkinv_8 and 21 nand2_1, so 32 of its 83 instance
       inputs are untimed, and OpenSTA and the SDF take the nets that
       clkinv_8 drives at zero slew.
     - medium
     - Open. The cells fed by such a net are timed at zero input slew, an
       extrapolation below the first slew point. ``egwave designs`` fails
       on an untimed input unless its arc was left out after a midpoint
       miss. It ends when clkinv_8's slew tables and nand2_1's A delay
       table pass.
     - The nets are named in ``build/reports/designs.txt``;
       ``arc:sky130_fd_sc_hd__clkinv_8/...`` rows of ``signoff/pending``

4. Findings of the sidecar
==========================

Building the waveform sidecar (commits 09186bf to d9781e6) raised four
cases. Table 4 gives them.

.. list-table:: Table 4. Cases found with the sidecar
   :header-rows: 1
   :widths: 5 27 8 35 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - A sidecar whose timing groups hold only ``ecsm_waveform_set``
       groups. OpenSTA's ``read_liberty`` warns "no table models found in
       timing group" (1311) on each of them.
     - high
     - Fixed. The sidecar is the Liberty of the same run, written by the
       same code from the same model, with the waveform sets added at the
       end of each timing group. It has no table of its own. OpenSTA's own
       Liberty reader tests put an ``ecsm_waveform_set`` beside the tables
       of a timing group in the same way.
     - Integration tests ``opensta_and_yosys_read_the_sidecar_with_no_warning``
       and ``every_sidecar_table_is_the_liberty_table`` (measured results,
       section 9.3)
   * - S2
     - An edge that does not pass its final rail has its lowest (falling)
       or highest (rising) voltage near the end of its window, up to 11.8 ns
       after the settle time. That time follows the flow's hold, which ends
       the window, and says nothing of the cell. Interpolation between grid
       points carried it along: halfway between two loads of fa_2 A to COUT
       at 1.5 ns, a 0 V "lowest" stood 6 ns after the settle point.
     - medium
     - Fixed. An extreme after the settle time within 1 mV of the final
       voltage is taken as the final point. In run S1 no such extreme lies
       further than 0.296 mV from the final voltage, so every waveform has
       16 points. An undershoot of more than 1 mV after the settle time
       would keep its own point and time.
     - Unit tests ``creep_after_the_settle_time_is_the_final_point`` (both
       orders, just inside and just past 1 mV) and
       ``an_extreme_at_the_start_is_one_point``, and the clkinv_8
       integration test
   * - S3
     - clkinv_8, the cell of the plan's overshoot trial, has no waveform in
       the sidecar, because its only arc is out of the Liberty after its
       slew tables missed.
     - medium
     - Open. Its recorded waveforms reach 423.3 mV above VDD and 358.9 mV
       below ground at 10 ps and 0.5 fF (measured results, section 9.2).
       They enter the sidecar when its arc passes.
     - ``arc:sky130_fd_sc_hd__clkinv_8/...`` rows of ``signoff/pending``
   * - S4
     - The first crossing of a level in the direction of travel can fall in
       a dip that comes before the edge. ebufn_4's TE_B enable, falling, at
       10 ps and the lightest load: Z dips to 1.743 V at 26 ps, rises to
       1.8286 V at 47.4 ps, then falls. Its 2% point stands at 1.6 ps and
       its 5% point at 73.4 ps. At 10 ps the 2% time jumps from 5.3 ps at
       10.64 fF to 72.8 ps at 13.54 fF, so an interpolated waveform between
       them has its 2% point where the output is above 1.8 V.
     - low
     - Open. The issue defines each point at its first crossing, and five
       grid entries of that arc (10 and 18.7 ps, the lightest loads) show
       it. The delay and slew of the tables take the last crossing before
       the middle one, as ``measure::transition`` does. Playback's first
       point of that arc stands at 12.6 ps and 10.06 fF, below the load
       interval where the 2% time jumps, and passes; no playback point
       falls in that interval, and no ``meas`` line looks at the 2% point.
       The ``meas`` lines take the first crossings after the window's start
       on both sides, so on such an edge they agree with each other, not
       with the Liberty's definition of slew.
     - None yet

5. Findings of the playback
===========================

Building the playback (commits 55f9be3 to caff82e) raised four cases.
Table 5 gives them.

.. list-table:: Table 5. Cases found with the playback
   :header-rows: 1
   :widths: 5 27 8 35 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - A played source whose start point stands 2.4e-18 s after the input
       ramp's breakpoint at t0: ngspice stops with "Timestep too small",
       because two breakpoints differ by rounding alone.
     - high
     - Fixed. A source's times are written as the deck's own expressions
       for the start of the window plus an offset (``{t0+...}``),
       so its start point is the input's breakpoint itself.
     - Unit test ``a_pwl_starts_on_the_window_start_and_stays_inside_its_window``
       and every playback run
   * - P2
     - An arc that failed playback was taken out of the sidecar before the
       check that signoff/pending names it. A second run found the arc
       without waveforms, skipped it, and passed.
     - high
     - Fixed. The pending check comes first, and the sidecar is written
       again only when every failed arc is named. An arc that misses an
       edge's waveforms, with no committed voltage miss to take it out,
       fails on every later run.
     - A trial with the planted fault: unlisted, it fails; listed, the
       sidecar loses the arc; run again, the arc fails as missing and still
       needs its row (closing note of issues 9 and 10)
   * - P3
     - The sidecar was written again from the waveforms it had read, for
       every cell, and an arc of a cell that was not played and did not
       read lost its waveforms silently.
     - medium
     - Fixed. Every arc of the sidecar that does not read fails, and the
       sidecar is written again from the results and the runs, as
       ``egwave write`` makes it, less the failed arcs, and read back.
     - The same trial
   * - P4
     - "Error: measure ..." lines, which ngspice prints for a ``meas`` that
       it cannot take, counted as simulation errors. ngspice writes them to
       standard error, which the log holds after standard output, so a
       missing model-side crossing failed the whole job.
     - medium
     - Fixed. Such lines no longer count as errors; the reader of the
       measures fails a missing transistor value as an error of the run,
       and a missing model value as a failure of its arc. Characterisation
       decks hold no ``meas`` line.
     - Unit tests ``a_measure_that_failed_is_left_to_its_reader`` and
       ``evaluation_takes_the_slowest_state_and_fails_an_arc_on_its_model_side``

6. Findings of the DC start
===========================

Giving each output edge a transient of its own (commits 4b28d15 to
28b8fe6) fixed one case of the second review of the architecture and
raised three more. Table 6 gives them.

.. list-table:: Table 6. Cases of the DC start
   :header-rows: 1
   :widths: 5 27 8 35 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - a221oi_2 A2 to Y rising at 172.4 ps and 0.60 fF, the related pin
       falling in the second window of one transient. The pull-up's
       internal nodes start where the first edge left them, and the table
       gave 254.4 ps against 274.0 ps from a DC start (+7.7%), past the
       5% bound (random draw RD-20261221).
     - high
     - Fixed. Every window of every point is a transient of its own,
       started from the DC operating point with the related pin at its
       start level, and writes its own waveform file. A three-state
       output's operating level and holding source follow the start
       level. The input ramps make one edge, so no deck names a hold.
     - Integration test ``tests/dc_start.rs`` on the case
       ``tests/cases/dc_start/a221oi_2_a2_rise.toml``; unit tests
       ``both_edges_run_from_their_own_start_levels_and_files``,
       ``three_state_points_set_the_pin_and_the_holding_source`` and
       ``a_missing_garbled_or_truncated_second_window_fails_the_point``
   * - D2
     - The max_capacitance search and screening of a221oi_2 in one ngspice
       session. With two transients a point, a screening batch outgrew
       the pipes: ngspice waited on its full output pipe while the flow
       was still writing the batch to its input, and both waited for good.
     - high
     - Fixed. A session writes each batch from a thread of its own while
       it reads the output.
     - Unit test ``a_batch_larger_than_the_pipes_completes``, which stops
       after 120 s on the old session
   * - D3
     - A playback point that marks each of its transients with its
       ``egwave point N`` line. The log reader set a point's verdict to a
       pass at each marker, so an ngspice error in the first transient
       was cleared by the marker of the second.
     - medium
     - Fixed. A marker adds a point once, and an error under any of its
       transients stays.
     - Unit test ``an_error_stands_when_its_point_marks_a_later_transient``
   * - D4
     - ebufn_4's Z with the driver off, its falling charge now taken from a
       DC start with Z at the supply. The pull-down stack's inner node
       (a_393_47#, behind the NMOS devices that A low turns on) sits at
       1.41 V at DC but at 1.13 V after a rise and a 0.97 ns hold, so the
       fall gives 8.83 fF against 8.21 fF before, and the rise 8.21 fF as
       before (run DC4, and a deck of the old single transient). The mean that the index adds grows from
       8.22 fF to 8.52 fF, so the committed index, built on 8.22 fF, asks
       the deck for 0.20 fF at its first point, below the first grid load
       of 0.5 fF that the architecture gives (section 3.5).
     - medium
     - Fixed. A refinement step moves a three-state output's index onto
       the own capacitance of the run it reads, every external load kept,
       and such a step does not settle the cell. Run R3 moved Z's index by
       +0.305 fF onto 8.521 fF, and run R4 settled ebufn_4 on it.
     - Integration test ``the_first_external_load_is_the_first_grid_load``
       (``tests/three_state.rs``, 0.500 fF on the results of run C4) and
       unit test ``a_three_state_index_follows_its_own_capacitance``


7. Review of the landed library
===============================

The architecture's design review, section 4, read the landed library as a
library engineer would and raised six cases about the screening of side
states, the measurement, the job sizes and the receiver capacitance and
datasheets to come. Table 7 gives each with what covers it.

.. list-table:: Table 7. Cases T1 to T6
   :header-rows: 1
   :widths: 5 27 8 35 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - fa_2 keeps 1,881 of its 1,980 grid points after the cover, at 1.1 to
       1.2 s a point on two cores, so a CI run of all eight cells would
       take 47 to 58 minutes.
     - high
     - Fixed. CI's sample is explicit: clkinv_8, nand3_1, nand2_1, buf_1,
       mux2i_1, ebufn_4 and, after the cover, a221oi_2. fa_2 stays out
       until its cost a point falls below 0.3 s, and egwave-datasheet
       method, section 3.2, gives its measured cost a point and what
       drives it.
     - ``ci_sample`` of ``config/cells.toml`` and the cells of
       ``signoff/egwave_ci.toml``; the timed ``.ci/run`` and the per-cell
       lines of ``build/reports/run_time.txt`` (measured results,
       section 12)
   * - T2
     - The datasheets' accuracy section reads signoff's report of the same
       run, which does not exist when the writers run.
     - high
     - Not built, because the datasheets are not built. They are to be
       written after sign-off from the reports of the same run.
     - ``part:datasheets``
   * - T3
     - Two kept states whose slews differ by 6% and whose delays cross
       between two loads. Taking the slew of the slowest-delay state puts
       a 3% step into the slew table that no added index point removes.
     - medium
     - Fixed. A table entry's delay is the slowest state's and its slew
       the largest of any state (``flow::table_entry``), in the model build
       and in refinement's grid and midpoint figures. The sidecar keeps
       the waveform of the slowest-delay state, and its playback compares
       it with that state's own transistor run.
     - Unit tests ``crossing_delays_leave_no_step_in_the_slew_table`` and
       ``the_slew_is_the_largest_of_any_state``
   * - T4
     - A third state 0.3% below the kept two at the five screening points
       and 3% above them at light load and middle slews is dropped, and
       the table is 3% fast there.
     - medium
     - Fixed. After the kept states' grids, every dropped state runs the
       centres of the table's four quadrants and the midpoints of its four
       edges, and one that beats the kept states there by more than the
       cover's limits joins them and runs the full grid.
     - Unit test ``a_state_slowest_at_an_interior_point_joins_in_the_confirmation``;
       the comparison of the cover's tables with every state's on the full
       grid for a221oi_2, fa_2 and mux2i_1 (measured results, section 12)
   * - T5
     - ebufn_4's TE_B rises only in the disable arc, whose output is held at
       mid-supply, so its rising receiver capacitance has no run to come
       from.
     - medium
     - Not built, because receiver capacitance is not measured yet. Its
       rising value is to come from a disable edge of its own with Z held
       only by its load (architecture, section 3.4).
     - ``part:receiver_capacitance``
   * - T6
     - a221oi_2 A2 to Y rising at 172.4 ps and 0.60 fF, measured after the
       first edge in the same transient: 254.4 ps in the table against
       274.0 ps from a DC start (+7.7%).
     - high
     - Fixed, as case D1 of section 6.
     - Integration test ``tests/dc_start.rs``; signoff's arcs check on
       a221oi_2, mux2i_1 and fa_2 (measured results, section 12)


8. Findings of the second refinement
====================================

Refining the index again on the DC-start measurement to 17 points an
axis (commits 6219fd3 to dddd5ca, runs R3 to R5 of the measured
results, section 7) raised three cases. Table 8 gives them.

.. list-table:: Table 8. Cases of the second refinement
   :header-rows: 1
   :widths: 5 27 8 35 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - Under a cap of 13 points an axis the settled index left clkinv_8
       A to Y, nand2_1 A to Y, a221oi_2 C1 to Y and fa_2 B to SUM
       negative unate out of the Liberty, and three waveform sets out of
       the sidecar, so clkinv_8 had no timing group and 32 of addsel4's
       83 instance inputs were untimed.
     - high
     - Fixed. The caps are 17 points an axis and 2,000 points a cell over
       its kept states (``config/grid.toml``). Runs R3 to R5 settled
       every cell with no table left out.
     - Runs R3 to R5; ``tests/refined_index.rs``; signoff's arcs check
       and ``egwave designs`` in run ALL2
   * - F2
     - The ``arc:`` rows of ``signoff/pending`` for tables that run R3
       found within their limits stood on, because no check compared the
       rows with the tables that the committed index leaves out.
     - medium
     - Fixed. ``egwave characterise`` and ``egwave write`` fail when a
       row names a left-out table of a cell of the run that the committed
       index no longer leaves out.
     - Unit test ``a_table_row_stands_only_while_its_table_is_left_out``
   * - F3
     - ``CellIndex::check`` took any left-out table name holding a slash,
       so ``/delay_fall`` and ``A-Y-negative_unate/`` read as tables.
     - low
     - Fixed. A name must be an arc key (related pin, output, sense and
       an optional three-state timing type) and one of the refined tables
       with its edge.
     - Unit test ``table_name_must_hold_its_arc``

9. Mutation audit
=================

An audit planted small changes in a copy of the crate, and 11 of 12
survived every unit test. Each now has a unit test that passes on the
product and fails on the planted change. Run MA applied every planted
change, one at a time, to a copy of the crate at the commit it names,
and ran its test there. Table 9 gives each planted change with its test.

.. list-table:: Table 9. Planted changes and the tests that fail on them
   :header-rows: 1
   :widths: 5 40 40 15

   * - No.
     - Planted change
     - Test
     - Run MA
   * - M1
     - ``index::CornerIndex::voltage_misses`` with its filter inverted
     - ``voltage_misses_list_only_voltage_tables``
     - fails
   * - M2
     - ``playback::own_capacitance`` returning the sum of rise and fall
     - ``own_capacitance_is_the_mean_on_a_three_state_output_only``
     - fails
   * - M3
     - ``playback::plan_arc`` taking the first state's hold, and
       separately the first state's step
     - ``a_playback_place_takes_the_longest_hold_and_shortest_step_of_its_states``
     - fails, both
   * - M4
     - ``sdf::timing`` with its ``untimed`` flag inverted
     - ``a_net_is_untimed_exactly_when_no_arc_of_its_driver_reaches_it``
     - fails
   * - M5
     - ``sidecar::report`` picking the highest lowest voltage
     - ``the_report_takes_the_lowest_undershoot_in_either_order``
     - fails
   * - M6
     - ``refine::cell_insertions`` keeping the first miss's excess of an
       interval
     - ``interval_ranks_by_its_largest_excess``
     - fails
   * - M7
     - ``verilog::paths`` with the enable edges z1 and z0 swapped
     - ``z1_and_z0_are_the_enable_tables_at_the_specify_point``
     - fails
   * - M8
     - ``spef::write`` accepting a pin on two nets
     - ``pin_on_two_nets_fails``
     - fails
   * - M9
     - ``index::CellIndex::check`` accepting any table name
     - ``table_name_must_hold_its_arc``
     - fails
   * - M10
     - ``rcnet::elmore`` accepting a negative pin capacitance
     - ``pin_capacitance_zero_passes_and_negative_fails``
     - fails
   * - M11
     - ``sdf::write`` doubling every IOPATH value, and separately
       ``sdf::timing`` swapping rise and fall
     - ``an_iopath_is_written_at_its_table_value_in_nanoseconds``
     - fails, both
   * - M12
     - ``playback::meas_lines`` taking the rise threshold where the fall
       threshold belongs, in four places (input, output, lower and upper
       slew threshold) one at a time
     - ``meas_lines_take_each_edges_own_thresholds``
     - fails, all four

10. Findings of the receiver capacitance
========================================

Measuring the receiver capacitance by charge at every grid point (commits
771f07a onwards, run C6 of the measured results, section 14) raised four
cases. Table 10 gives them.

.. list-table:: Table 10. Cases of the receiver capacitance
   :header-rows: 1
   :widths: 5 27 8 35 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The full-swing receiver capacitance, the charge to the end of the
       input ramp, lay up to 22.4% below the pin's ``fall_capacitance``
       at the pin-capacitance conditions (a221oi_2 C1), and 31 of 40 pin
       edges missed 1%. The pin capacitance counted the charge to the end
       of the window, and the output is often still switching when the
       ramp ends: its coupling back through the gate draws more charge
       from the input source.
     - medium
     - Decided by measurement (case L1 of Table 12): the pin capacitance
       is now the charge over the input ramp, the full swing. Against
       the kit its median error is 2.15% rising and 2.48% falling, where
       the window's charge gave 2.45% and 11.21% (run PC1). The listed
       miss ``miss:receiver/full_swing_against_pin_capacitance`` was
       taken off the list in the commit that changed the definition.
     - Integration tests
       ``the_liberty_pin_capacitance_is_the_full_swing_at_its_conditions``,
       ``a221oi_2_c1_pin_capacitance_matches_meas_integ_on_both_edges``
       and
       ``the_window_charge_less_the_full_swing_is_the_charge_after_the_ramp``
   * - V2
     - TE_B's ``rise_capacitance`` came from the disable points, whose
       output is clamped at mid-supply, and its rising receiver
       capacitance from the release points, whose output its load alone
       holds. The two circuits differ.
     - low
     - Fixed with case L2 of Table 12: TE_B's rise takes the release
       points, the circuit of its receiver capacitance. At the
       pin-capacitance conditions it is 7.021 fF against the clamped
       points' 6.952 fF (run PC1).
     - Unit test
       ``a_three_state_pin_capacitance_takes_the_enable_and_the_release_points``;
       integration test
       ``the_liberty_pin_capacitance_is_the_full_swing_at_its_conditions``
   * - V3
     - An enable arc moves its related pin one way for both output edges,
       so its entry has two candidate points, one for each state that its
       delay tables hold; a disable arc likewise.
     - low
     - Each entry takes the larger value of the two states, piece by
       piece, and records the state it took.
     - Unit test
       ``a_three_state_pin_takes_the_larger_of_the_tables_states_and_the_disable_its_release_points``
   * - V4
     - No entry of run C6's library is negative, so the path of a negative
       value is exercised only on synthetic currents and hand-made tables.
     - low
     - None needed: the sign is kept through measurement, tables, sidecar
       and report, and each of these has a test with a negative value.
       The least first pieces stand at the fastest slew and lightest
       load of falling inputs, where the output moves with the input
       before the threshold (section 14).
     - Unit tests
       ``a_current_that_turns_negative_before_the_threshold_gives_a_negative_first_piece``
       and ``a_negative_value_is_counted_and_printed_with_its_sign``;
       integration test
       ``the_least_first_piece_of_each_cell_and_the_output_by_the_threshold``

11. Findings of the datasheets
==============================

Writing the datasheets of all eight cells (commits a490a75 onwards) from
the products of run DS0 of the measured results, section 15, and reading
those of clkinv_8 and ebufn_4 raised six cases. Table 11 gives them.

.. list-table:: Table 11. Cases of the datasheets
   :header-rows: 1
   :widths: 5 27 8 35 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - a221oi_2 C1 to Y ``cell_fall`` is -8.4 ps at 1.5 ns and 0.5 fF, so
       its plot against load on a log delay axis failed, and the datasheet
       with it.
     - high
     - A table plot takes a log delay axis only where every value is
       positive, and a linear one with a zero line otherwise.
     - Integration test
       ``every_plot_parses_and_holds_one_mark_a_point_of_its_series`` on
       every cell of the run
   * - W2
     - The side-state plot took each delay as a share of the slowest
       state's. At a221oi_2 C1's falling output at the slowest slew and
       lightest load the slowest delay is negative, and the faster states
       came out 54% to 129% above it.
     - medium
     - Each state's delay less the slowest is taken over the larger of
       the slowest delay's magnitude and 40 ps, the histograms' rule, so
       no state stands above zero.
     - Reading the plot of a221oi_2 C1
   * - W3
     - The histograms' bins are 0.5 wide to 10 and 5 to 50 wide beyond, and
       bars drawn by count made the wide bins look the most common:
       clkinv_8's 208 entries in [-20, -15) against the kit stood three
       times taller than the 67 in the fullest fine bin.
     - medium
     - Each bar's height is its count per 0.5 of the axis, and the axis
       and caption say so.
     - Unit test ``a_bin_twice_as_wide_stands_half_as_tall``
   * - W4
     - Waveforms at the first, middle and last load of clkinv_8's index
       put a 3.8 ns edge beside a 40 ps one, so the 0.5 fF waveform's
       undershoot of -0.359 V could not be seen.
     - medium
     - The waveform plots take the first load and those a quarter and half
       of the way along the index, where the excursions beyond the rails
       are largest, at the first and last slew; the heavy loads stand in
       the table plots.
     - Reading the plots of clkinv_8 and ebufn_4
   * - W5
     - A three_state_disable arc's two corners were written in the first
       two corner columns, so the slowest slew's delay stood under
       "fastest slew, heaviest load".
     - medium
     - Its corners stand in the lightest-load columns of their slews, and
       its edges are named 0 to Z and 1 to Z.
     - Reading the datasheet of ebufn_4
   * - W6
     - signoff gives two ngspice values for every delay and slew item
       (``ngspice_ps``). Its text prints them as a range for 128 of the
       223 passing items, and the one nearer
       the table for each of the 13 failing items (run DS0).
     - low
     - The error is taken against the nearer of the two, the value that
       signoff quotes for a failed item.
     - Unit test
       ``a_report_reads_its_items_and_the_nearer_ngspice_value``

12. Findings of the library review at 5d0b015
=============================================

A review of main at 5d0b015 read the library as a library engineer reads
it: pin capacitance against the kit, fa_2's second output, and a mutation
audit of 14 planted changes, five of which the unit tests did not catch.
Acting on it raised one more case (L4). Table 12 gives the cases with what
covers each; the figures are those of run PC1 in egwave-datasheet measured
results, section 16.

.. list-table:: Table 12. Cases of the library review
   :header-rows: 1
   :widths: 5 27 8 35 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - Every input had the same rise and fall capacitance to four digits
       (clkinv_8 A: 22.1469 fF and 22.1476 fF), because the charge to the
       end of the window is the difference between two settled operating
       points. The kit's fall capacitance lies 4% to 17% below its rise
       capacitance on every input of CI's seven cells, and the window's
       charge missed the kit's fall capacitance by a median of 11.21%.
     - high
     - The pin capacitance is the charge from the pin's source over the
       input ramp over the voltage moved (``flow::pin_capacitance``), at
       the same conditions. Median error against the kit 2.15% rising
       and 2.48% falling; worst +16.45% (clkinv_8 A fall) and +9.70%
       (mux2i_1 A1 rise). The Liberty, the Verilog specify loads, the SDF
       and the datasheets take it; signoff's capacitance items pass.
     - Unit tests
       ``pin_capacitance_is_the_mean_full_swing_of_each_edge_at_its_entry``;
       integration tests
       ``the_liberty_pin_capacitance_is_the_full_swing_at_its_conditions``
       (two code paths, and liberty-db's read of the Liberty) and
       ``a221oi_2_c1_pin_capacitance_matches_meas_integ_on_both_edges``;
       ``build/reports/pin_capacitance.txt``
   * - L2
     - TE_B's rise took the clamped disable points (case V2).
     - low
     - The release points, as its receiver capacitance.
     - Unit test
       ``a_three_state_pin_capacitance_takes_the_enable_and_the_release_points``
   * - L3
     - signoff's decks load both of fa_2's outputs with the table's load,
       the flow's decks the other output with 0.5 fF. At CIN to SUM
       negative-unate rise (10 ps, 127.7 fF) the table gave 998.4 ps
       against signoff's 968.8 ps to 970.3 ps.
     - medium
     - Measured with ``egwave other-load``: the flow's own deck gives
       998.41 ps with COUT at 0.5 fF, 969.93 ps at 127.655 fF and
       968.26 ps at its last grid load, so the difference is the other
       output's load. No table of fa_2's nine arcs is faster than a
       heavier load gives: the COUT arcs move by 0.01% at most, and the
       SUM negative-unate halves are slower by up to 6.03% with COUT at
       0.5 fF. The tables keep the convention, which the README states.
     - Unit tests of ``flow::other_load``; ``egwave other-load`` in
       ``tests/run_all --all``, which fails where a table is faster by
       more than 2.5% or 1 ps
   * - L4
     - Once rise and fall differ, the SDF's INTERCONNECT delays, taken
       with each load pin at the mean of its two capacitances, missed
       OpenSTA's own wire delay from the SPEF by 1.46% at u3/Y to u4/B of
       path_sample; OpenSTA takes a pin's capacitance by edge.
     - medium
     - Each INTERCONNECT has a rising delay with every pin at its
       ``rise_capacitance`` and a falling one at its
       ``fall_capacitance``.
     - Unit test ``interconnects_carry_the_elmore_delay``; integration
       tests ``an_interconnect_is_the_hand_elmore_delay`` and
       ``opensta_reads_the_spef_as_written``
   * - L5
     - ``flow::screening`` ``delay_met`` with ``<=`` changed to ``<``
       survived the unit tests.
     - low
     - A case exactly on the delay floor: states at 20.00 ps and 19.75 ps
       with the floor at their difference; the cover must stay [1].
     - Unit test ``a_state_exactly_on_the_delay_floor_is_kept_alone``
   * - L6
     - ``measure::receiver_pieces`` with the threshold replaced by a fixed
       0.5 survived.
     - low
     - A 40% threshold on a linear ramp: the crossing at 40% of the ramp.
     - Unit test ``the_first_piece_ends_at_the_given_threshold``
   * - L7
     - The sidecar reader's duplicate check comparing only with the
       previous group survived.
     - low
     - Two rise groups at ``threshold_pct`` 100 with a fall group between
       them must fail with the duplicate named.
     - Unit test ``twin_receiver_groups_apart_fail``
   * - L8
     - ``flow::jobs::sized_jobs`` with the job cap removed survived.
     - low
     - nand2_1's 24 points on 2 workers make six jobs of four points.
     - Unit test
       ``nand2_1_on_two_workers_runs_six_jobs_of_four_points``
   * - L9
     - The stale-row check in ``main.rs`` inverted survived.
     - low
     - The decision moved into ``report::no_stale_table_rows``, tested
       with one stale row (an error naming it) and with none.
     - Unit test ``a_stale_table_row_fails_the_run_by_name``
   * - L10
     - The README set out the method, so a new user had to read it to
       find the commands and products, and it still said that clkinv_8
       had no arc.
     - low
     - The README keeps what a user needs, with the library's
       conventions; the method is in egwave-datasheet method, and
       ``doc/samples/`` holds a Liberty and sidecar sample of nand3_1 and
       ebufn_4 written by ``egwave write --sample-cells``.
     - Reading the README

13. Findings of the transient solver
====================================

The solver was first tried on a linear driver of known answer, a ramp
source behind 2 kohm with 3 fF of its own, whose waveforms the unit tests
write into a sidecar set and whose delay and slew into a lumped load are
solved in closed form. Three cases came from those trials and one from the planted
fault. Table 13 gives them; the figures of the real cells are those of run
SV1 in egwave-datasheet measured results, section 17.

.. list-table:: Table 13. Cases of the transient solver
   :header-rows: 1
   :widths: 5 27 8 35 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - The trajectory followed the sidecar's final point, which holds the
       final voltage at the time the output enters the settle band. The
       curve's end was steepened, so the driver's current near its rail
       was too large. Behind 1 kohm into 40 fF the far-end slew came out
       175.49 ps against 181.85 ps (-3.5%).
     - high
     - Fixed. A trajectory ends at its 98% point and decays exponentially
       to the final voltage with the time constant of its slope there.
     - Unit test
       ``a_pi_net_behind_a_resistance_matches_the_driver_integrated_directly``
   * - N2
     - The own capacitance fitted from the interpolated slopes at the
       fraction points came out 3.110 fF for a driver of 3.000 fF (+3.7%).
     - medium
     - Fixed. The fit takes the times between fraction points, which are
       in proportion to the total capacitance where the current depends on
       the voltage alone, and needs no slope. It finds the 3 fF within 1%
       and a three-state output's -3 fF within 3%.
     - Unit tests ``the_fit_finds_the_own_capacitance`` and
       ``a_three_state_output_needs_its_pin_capacitance_on_the_driven_node``
   * - N3
     - On a trial grid of slews three times apart and loads four times
       apart, the quadratic in the logarithm of slew missed the closed-form
       answer by -2.7% in delay at 150 ps and 40 fF.
     - low
     - None needed. The committed index steps by at most 1.87 in slew and
       2.21 in load. On a grid of those steps the closed-form answer is met
       within -0.21% in delay and +1.36% in slew at 200 ps and 40 fF (the
       last interval of both) and within +0.04% and -2.12% (0.36 ps) at
       13 ps and 1.6 fF (the first), inside the specification's bound.
     - Unit test ``off_the_grid_in_both_axes_and_in_the_last_intervals``
   * - N4
     - A three-state output's fitted capacitance alone on the driven node,
       the planted fault of case 1 of the second review. ebufn_4's cases
       miss by up to -15.19% in delay and -49.01% in slew, and three fail
       with a negative driven node.
     - high
     - The check fails and names both ebufn_4 arcs, since
       ``signoff/pending`` does not list them.
     - ``[[fault]]`` entry ``solver_without_pin_capacitance``

14. Findings of the timed paths, the histograms and the kit report
==================================================================

The plan's review of this part found five faults, P1 to P5, building it
raised three more, P6 to P8, and a path of a small driver raised P9.
Table 14 gives them; the figures are those of runs ALL5, PF1 and ALL6 in
egwave-datasheet measured results, section 18.

.. list-table:: Table 14. Cases of the timed paths, the histograms and the kit report
   :header-rows: 1
   :widths: 5 27 8 35 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - OpenSTA times a path other than the one that switches: path_sample's
       in_b reaches ebufn_4 both as data (u2, u3, u4 to A) and as enable
       (u10 to TE_B). Falling, it turns the driver off while the data path
       moves A, so Z never switches, yet OpenSTA times A to Z.
     - high
     - Each case lists every stage pin with its edge, OpenSTA reports the
       path with ``-rise_through`` or ``-fall_through`` at each, and a case is
       valid only when every listed pin crosses its threshold exactly once
       in its named direction. The racing case is found not valid, as
       ``u5/Z does not switch``.
     - ``tests/cases/paths/race.toml`` and the integration test
       ``a_case_built_to_race_is_not_valid``
   * - P2
     - ebufn_4's 13 items that fail under the ``tool:`` row would stand in
       the histograms as model errors of up to -53%.
     - medium
     - They are binned apart under the row's name, and the 16 figures of
       the own check that stands in for them (``three_state.csv``) are
       binned in their place; the items that pass under the row stay. The
       datasheets now follow the same rule.
     - Unit tests of ``src/histograms.rs``; ``signoff_tool_*`` in
       ``build/reports/histograms/``
   * - P3
     - A path through the enable from a floating Z starts wherever the
       operating point leaves the node.
     - high
     - A three-state net starts at its driven level or, with its driver off,
       at the rail opposite the level that the cells' functions give it at
       the end, as the enable arc is characterised. A case through a
       three_state_disable arc is refused when the file is read.
     - The enable cases of ``ci.toml`` (in_te rising with Z falling and
       rising), unit tests ``levels_follow_the_functions_and_an_off_driver_floats``
       and ``a_path_through_a_disable_arc_or_an_unknown_port_is_refused``
   * - P4
     - The kit holds entries near or below zero (a221oi_2 C1 to Y
       ``cell_fall`` at 1.5 ns: -13.3 ps), where a plain percentage
       means nothing.
     - medium
     - A relative error is taken against the larger of the reference's
       magnitude and 40 ps in the histograms and the kit report, and every
       file says so. The entry's -8.43 ps against -13.34 ps gives 12.28%
       rather than 36.8%.
     - Unit tests of ``src/histograms.rs`` and ``src/kitreport/``
   * - P5
     - In a shared ngspice process an error after one case's endpoint has
       crossed would be blamed on no case, or on the next.
     - high
     - Each case writes ``egwave point N`` before its transient, and an
       error line between two markers fails that case alone; a log without
       the closing marker fails the job.
     - Unit test ``an_error_between_two_case_markers_fails_that_case_alone``
   * - P6
     - The levels of the gates behind ebufn_4 could not be found when its
       driver was off at the start, so no deck was written.
     - medium
     - A net whose driver is off has no level, and neither have the outputs
       of the gates that it drives.
     - Unit test ``levels_follow_the_functions_and_an_off_driver_floats``
   * - P7
     - Six of the sixteen cases of ``ci.toml`` were found not valid because
       the last sample of ``wrdata``, printed to nine digits, stood a
       rounding short of the stop time.
     - medium
     - The last sample must reach the stop time less half a step.
     - Unit test ``arrivals_of_a_clean_case_and_the_reasons_of_faulty_ones``
   * - P8
     - In addsel4, whose nets have no RC, the last stage's pin and the
       endpoint port are one node, and ngspice was asked to write the
       vector twice.
     - low
     - Each vector is written once and read for every listed pin on it.
     - The addsel4 cases of ``ci.toml``
   * - P9
     - buf_1 into two clkinv_8 ran 12.99% slow falling: clkinv_8 A's
       ``fall_capacitance`` counted charge after A's 50% crossing.
     - high
     - Pin capacitance is the charge to the input's threshold crossing.
     - buf_fanout cases of ``ci.toml``; test
       ``a_buf_1_sees_clkinv_8_a_as_its_written_capacitance``

