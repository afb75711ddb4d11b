..
   ===========================================================================
   design_review.rst : review findings and the tests that cover them
   ===========================================================================

Design review
=============

1. Findings
-----------

The plan was read by reviewers who had only the request and the plan, each
working concrete cases through it. The table below keeps each finding, its
severity, the fix and the test or run that now covers it. A finding whose part
is not built yet says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - L1, B1
     - A window that waits for every node to settle never closes, because
       stack nodes in DFFHQNx1 drift on leakage for hundreds of nanoseconds.
     - high
     - Fixed window per cell and corner, the least multiple of 100 ps whose
       doubling moves no energy by 0.01 fJ, written into the deck.
     - ``charge-ledger setup`` runs the doubling on the solver on every
       transition of each cell, and ``charge-ledger hand`` repeats it on
       ngspice for DFFHQNx1 100>000 and 010>111 and DHLx1 100>000; unit
       tests ``window_is_least_settled_length`` and
       ``leakage_slope_does_not_hold_the_window_open``.
   * - O2, L1
     - Leakage read at the end of a transient is several times the settled
       value.
     - high
     - Leakage per state from a DC solution, subtracted as leakage times
       window from Liberty energies.
     - ``leakage.rs`` and ``decks/leakage.sp``: one DC point per legal state
       with every cell node nodeset from a writing transient and the solver's
       restarts from 0 V turned off, so a solve that leaves the state fails;
       the stored output level is checked on every solution. ``signoff``
       arcs compares three states per cell with its own ngspice run.
   * - L1
     - Stiff extraction RC rings at the femtocoulomb level, so a relative
       truncation test rejects every step.
     - medium
     - The solver's truncation test holds each node's charge error per step
       to 1e-3 of its charge plus an absolute 1e-18 C.
     - Unit test ``rc_follows_its_exact_response_and_books_c_v`` and
       ``charge-ledger solver-proof`` in every ``charge-ledger all``, where
       the DFFHQNx1 001>100 ledger bench runs with its parasitics in 420
       steps (reports/solver_R_tt.md).
   * - O1, L2
     - Liberty tables had no source beyond one ledger delay.
     - high
     - ``timing`` stage with ramp benches on the kit's 7 by 7 index.
     - ``charge-ledger timing`` and ``charge-ledger constraint``, and
       ``signoff run`` (liberty, arcs, reference).
   * - B3
     - Setup and hold on the 7 by 7 index need about 34,650 runs.
     - high
     - 3 by 3 constraint index, secant search of at most 8 runs.
     - ``charge-ledger constraint`` on DFFHQNx1 (170 runs) and DHLx1 (158
       runs), no entry above 8 runs with its reference; unit tests
       ``search_not_converged_within_its_runs_fails`` and
       ``searches_meet_their_budget_on_recorded_margins``.
   * - B2
     - The solver's error adds to ``signoff``'s own bound.
     - high
     - Solver figures written to Liberty held to 2% or 1 ps and 2% or
       0.01 fJ; ngspice writes until the solver is proven.
     - The solver writes the published ledger, whose every entry
       ``charge-ledger compare`` holds to the ledger's limits against ngspice
       (reports/compare_R_tt.md), and the Liberty tables, which
       ``charge-ledger timing-sample`` holds to 2% or 1 ps and 2% or 0.01 fJ
       against ngspice at five points of every cell's index
       (reports/timing_sample_R_tt.md). The hand-written cases are
       held to the noise of two decks (1% or 0.005 fJ, 0.005 fC, 0.1 uA,
       0.1 ps, ``case_limits_are_the_noise_of_two_decks``), and a fifth of
       the ledger's limits holds the convergence proof of the reference
       (``charge-ledger converge``).
   * - L3, O4
     - The state code assumed a high-transparent latch whose output is the
       stored bit, which misbooks ICGx1 and DLLx1.
     - high
     - State is (clock pin, data pin, stored bit); the output pin comes from
       the cell function; data-only classes hold the clock at the opaque
       level.
     - ``states.rs`` tests of all four kinds, ``clock_gate_enabled_rise_moves_gclk``.
   * - L4, O3
     - Comparing with the kit's VDD power group alone reads about twice high.
     - high
     - Compare with the sum of the VDD and VSS groups.
     - ``kitpower.rs`` matches every written power point to the kit's VDD
       plus VSS group of the same pin, related pin, condition and edge.
       Tests ``case_sum_passes`` and ``case_against_vdd_alone_fails`` on the
       two-group case (122% against one group). The ledger report gives the
       median of ``charge-ledger all`` with its measured reason.
   * - O5, L5, B4
     - Doubling a clock-path fin length moves CLK-to-QN past the bound only
       for M0 and only at light load.
     - high
     - Patch names M0; own command at 80 ps and 2.88 fF or less.
     - ``[[fault]]`` entry ``fin_length``, caught by ``charge-ledger
       delay-case`` on ``dffhqnx1_clk_qn.sp`` at 8.3 to 10.2 times the
       allowed difference.
   * - O5
     - Invert timing_sense had no unate arc to act on.
     - medium
     - DHLx1 D-to-Q arc written as positive_unate.
     - ``[[fault]]`` entry ``invert_timing_sense``, caught by ``signoff``
       liberty.
   * - B5
     - A 10 mV table with a one-sided derivative at Vds = 0 misses by 13.8%
       in subthreshold.
     - medium
     - Vds axis through zero with 1 mV steps below 50 mV, limit 1% or
       1 pA per fin.
     - ``charge-ledger devices`` in every ``charge-ledger all``: 200 drawn
       biases per device and the centre of every grid cell against direct
       ngspice, an accuracy gate (reports/devices_R_tt.md). Unit tests
       ``subthreshold_at_0p15_volt_with_vds_1_to_5_mv`` on the committed
       window, and ``ten_millivolt_steps_through_zero_would_miss``, where
       the same window cut to 10 mV steps misses at Vgs 0.15 V and Vds
       1.5 mV by 2.3 pA against 1 pA allowed.

2. Second review
----------------

A second reading of the plan raised the cases below, found by reasoning on the
plan without simulation. Each is entered with what became of it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - 1
     - A 10% clock-to-output push-out has no meaning for a latch, whose
       output follows D, or for a clock gate, whose output stays low when
       the enable is blocked, so solver and ngspice can agree on a wrong
       constraint.
     - high
     - Criterion per cell kind: for a latch, D-to-Q growth and the right
       held value at the closing edge; for the clock gate, delay growth of
       passed pulses and a GCLK glitch limit for blocked ones.
     - ``constraint.rs``: CLK-to-output push-out for the flip-flops, D-to-Q
       growth and held level at the closing edge for the latches; unit tests
       ``criteria_follow_the_cell_kind`` and ``latch_runs_close_on_the_right_edge``;
       ``signoff`` arcs on DFFHQNx1 and DHLx1. The clock gate's criterion is
       not built and stands in the ICGx1 pending row.
   * - 2
     - SE and SI of SDFHx1 and SE of ICGx1 never toggle, so their supply
       charge has no ledger row and no hidden power.
     - medium
     - States over every input pin, the extra toggles in the ledger and as
       hidden power.
     - Not built yet; the SDFHx1 and ICGx1 pending rows name it.
   * - 3
     - One window opening 20 ps before the 50% point misses the first part
       of a 320 ps input ramp, so Liberty energies could ship about 25% low.
     - high
     - A window per Liberty table point that opens 10 ps before the ramp
       leaves its rail and closes 10 ps before the next ramp of the bench,
       which must be at least one cell window after the later of the ramp's
       end and the output's 90% point. The edge gap of the timing bench
       grows by 12 ps per fF of load so that heavy loads meet it.
     - ``check_window`` stops a run whose window closes early (tests
       ``window_must_outlast_the_later_of_ramp_and_output``,
       ``windows_close_before_the_next_ramp``); the hidden-power walks leave
       one cell window and 20 ps after every ramp.
   * - 4
     - With 0.13 fJ per ns of leakage, doubling any window adds more than
       0.01 fJ, so no window length passes.
     - medium
     - The doubling test compares energies less the final state's DC
       leakage times the added time.
     - ``pick_window`` with ``leakage_slope_does_not_hold_the_window_open``;
       ``charge-ledger setup`` applies it.
   * - 5
     - The stage budgets sum to 57 minutes before constraint runs, pattern
       runs, installation and tests are counted.
     - medium
     - Run times are measured and printed per step by ``.ci/run``; the
       budget is reworked once the solver exists.
     - Still open, pending row ``build:budget:ci``.

3. Findings of the convergence proof
------------------------------------

The convergence proof of the ngspice reference, run on every transition
that moves the output, found the case below. The plan's 1 ps step had been
proven on the solver's peak current only.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - V1
     - The VDD current peak of a 20 ps edge is about 3 ps wide, so ngspice
       at a 1 ps maximum step reads it low. On DHLx1 111>100 it gives
       50.70 uA against 51.31 uA at 0.5 ps and 51.75 uA at 0.25 ps, which
       is more than the fifth of the 5% limit that the proof allows.
     - medium
     - The ledger bench steps at 0.25 ps and the proof at 0.125 ps. Delay
       searches and the window sweep, which read no peak, keep 1 ps.
     - ``charge-ledger converge`` on both cells in every ``charge-ledger
       all``; its table is in the ledger report.

4. Findings of the device sweep
-------------------------------

Building the device tables of architecture section 5 found the cases below,
each shown by an ngspice probe on the kit's TT model card.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D1
     - Fin scaling is not exact for qb. The model's qb holds a part of about
       -7.0e-21 C per device: by op at Vgs -0.5 to 0.7 V, qb of 1 to 4 fins
       was -6.9999, -7.0014, -7.0029 and -7.0044e-21 C. Three times a
       one-fin table missed qb of a 3-fin copy by 1.4e-20 C, 4.7 times the
       1e-21 C per fin limit, at every 3-fin point of the first comparison.
       Currents, qg, qd and qs scale to the printed digits.
     - medium
     - Each table holds a one-fin and a two-fin copy, swept together, and
       n fins are (2 - n) times the first plus (n - 1) times the second.
       The part per device is bias independent in that probe, so it carries
       no current.
     - 3-fin and 6-fin points of ``charge-ledger devices``; unit test
       ``three_fins_scale_the_one_fin_table``, where three times the
       one-fin value holds the current and misses qb.
   * - D2
     - The current of a source that drives a terminal carries the Newton
       residual of its node, up to abstol. At Vgs -0.305 V and Vds
       -0.315 V the drain source gave 10.74 pA by op and 7.28 pA inside a
       dc sweep, against the model's ideff of 10.81 pA. A scan of every
       cell centre against such currents showed 4 NMOS and 5 PMOS misses
       up to 1.07 times the 1 pA limit, which moved with the sweep order.
     - medium
     - Tables and the direct points take the model's own terminal currents
       ideff and igtot, which agree with the source currents to eight
       digits at 13 uA and carry no residual.
     - ``charge-ledger devices``: worst current at the cell centres is 0.28
       of its limit after the change.
   * - D3
     - With abstol below ngspice's 1 pA default the OSDI model's rounding
       noise defeats Newton at negative Vgs and Vds: at 0.1 pA one Vds
       segment fell back to gmin and source stepping on 66 points, and the
       whole sweep ran for over 15 minutes without ending.
     - medium
     - The sweep and the direct points use reltol 1e-6, vntol 1 nV and
       abstol 1 pA, and a point that needs gmin stepping, source stepping
       or a transient op is an error.
     - Unit test ``a_rescued_point_is_an_error``; the sweep of every
       ``charge-ledger all``.

5. Findings of the solver
-------------------------

Building the solver of architecture section 6 found the cases below, each
seen in ``charge-ledger solver-proof`` runs.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - The kit's netlists hold 1e-5 ohm resistors. One rounding step of a
       node voltage near 0.7 V moves their current by about 1e-11 A, above
       the 1 pA abstol, so Newton on the DFFHQNx1 ledger bench cycled
       between residuals of +4.3 and -6.8 pA at one node until it gave up.
     - high
     - The KCL tolerance of a node adds eight machine epsilons times the sum
       of conductance times voltage of its resistors.
     - The DFFHQNx1 ledger transition of ``charge-ledger solver-proof``.
   * - S2
     - With the 1 ps cap over the whole 1.2 ns ledger bench the solver took
       1,202 steps, and the sparse LU of the 504 unknowns takes most of the
       time of an iteration, so the solver was only 2.2 times faster than
       ngspice.
     - high
     - The cap holds only in the energy window and is 10 ps before it, which
       leaves 420 steps and moves the window charge by 0.4 aC (3.1702 to
       3.1706 fC, ngspice 3.1705 fC). The LU
       still bounds the speed.
     - Speed table of reports/solver_R_tt.md; the 35 times of architecture
       section 11 is not met and stands in ``signoff/pending``.
   * - S3
     - At a 1 ps step cap in the energy window the solver read the VDD
       current peak of DFFHQNx1 111>101 as 37.13 uA against ngspice's
       40.23 uA at 0.25 ps, 1.5 times the 5% or 2 uA limit, in the first
       ``charge-ledger compare`` of the solver ledger. Every energy and
       charge met its limit at 1 ps.
     - high
     - The solver's cap in the windows that figures are read in is 0.25 ps,
       as ngspice's; 10 ps stays outside them.
     - ``charge-ledger compare`` in every ``charge-ledger all``.
   * - S4
     - The tables were swept with the bulk on the source, so the model's
       gate-induced drain leakage flowed out of the source terminal. In a
       stack the source is not the bulk, so the solver booked GIDL to the
       wrong node and at the wrong drain-to-bulk bias: by op, GIDL of a
       2-fin NMOS at Vd 0.6 V, Vg 0.1 V is 6.17 pA with the source at 0.1 V
       or at 0 V alike, so it depends on the gate and drain against the bulk
       only. DFFHQNx1's solver leakage read 0.1543 nW in state 011 against
       ngspice's 0.1748 nW, and 11 of 16 leakage entries missed the 5%.
     - high
     - The tables also hold the model's GIDL current. The solver takes it
       off the swept drain current and books GIDL of the drain and of the
       source to the bulk, read from the table with the bulk in the source's
       place.
     - ``charge-ledger devices`` compares GIDL with the other currents;
       ``charge-ledger compare`` puts every leakage entry within 0.02 of its
       limit after the change.

6. Driver subtraction
---------------------

The ledger's e_input and e_clock are each driver's supply charge less that of
an unloaded copy of the driver on the same stimulus (architecture section 4),
in the deck template and so in both engines and the hand-written cases. The
hand calculation of ``charge-ledger hand`` holds e_input of DFFHQNx1 000>010
to the D pin's capacitance times VDD squared within 10%, which a factor of 2
or the driver's own share left in cannot meet (unit test
``input_energy_against_pin_charge``).

7. Findings of the added cells
------------------------------

Running every stage on DFFHQNx2 and DLLx1 found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - N1
     - The constraint search, tuned on DFFHQNx1 and DHLx1, ran out of its 8
       runs on DFFHQNx2 hold (fall, 320 ps on both pins) with a bracket of
       43.284 to 43.390 ps, and on DLLx1 setup (rise, 320 ps data, 5 ps
       clock) with 50.940 to 51.094 ps. Near the limit the margin bends,
       and the secant crept up on it from one side for three or four runs.
     - high
     - Inside a bracket the next offset is the inverse quadratic
       interpolation through the three latest runs with usable margins
       when they straddle the limit; the secant rules stay as they were
       otherwise. ``charge-ledger constraint`` then took a mean of 5.50 runs
       on DFFHQNx2, 4.94 on DLLx1, 5.58 on DFFHQNx1 and 4.75 on DHLx1, none
       above 8, in a probe run on a scratch build folder.
     - Unit tests ``quadratic_root_of_a_bent_margin`` and
       ``searches_meet_their_budget_on_recorded_margins``; the constraint
       stage of every ``charge-ledger all``.
   * - N2
     - The kit's DFFHQNx2 tables run from 1.44 to 92.16 fF, twice the
       template's loads, so the power median check found no kit entry at
       0.72 fF and stopped.
     - medium
     - ``timing`` takes the index of each cell's own kit tables, and the
       Liberty writes each table's index and the cell's largest load.
     - Unit test ``cell_index_comes_from_its_own_tables``; ``signoff run``
       reference on DFFHQNx2.

8. Findings of the scan flip-flop
---------------------------------

Running every stage on SDFHx1 over all four of its input pins found the
cases below. Figures come from probe runs on a scratch build folder at
commit d5ee3cd and later, each named in the row.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S5
     - The ngspice leakage of SDFHx1 read 1.7 to 5.1% below the solver in
       the four states with CLK and IQ high (10111: 0.1560 against
       0.1640 nW, past the 5% limit). ngspice solves a DC point for the
       node voltages themselves, and at net 14 (NM18 source, NM21 drain,
       NM22 source) a 1e-5 ohm piece turns one rounding step of 0.68 V
       into 1.5e-11 A of KCL error, as large as the 1.7 to 2.6e-11 A that
       flows through the floating net. The net then sat 9 mV low. The
       deck's own VDD pin drew 0.1727 nW against 0.1560 nW from VSS and the
       inputs. The solver balances the net, because it solves for the
       update and books each resistor current into both nodes as one
       number. Table lookups at ngspice's own node voltages agreed with
       BSIM-CMG to four digits for the devices in question.
     - high
     - The leakage decks include a DC copy of the converted netlist in
       which every resistor below 1 mohm is raised to 1 mohm (251 pieces),
       which moves no node by more than 1e-12 V at leakage currents. All 60
       states of the five cells then converge, the two readings of the
       supply agree within 1.1%, and the solver agrees with ngspice within
       0.08% in every state. The VDD pin's own current is now measured,
       and a gap of more than 2% from VSS and the inputs fails the run.
     - Unit tests ``dc_copy_raises_only_the_smallest_resistors`` and
       ``balance_just_inside_and_past_two_percent_in_both_orders``; the
       leakage column of ``reports/compare_R_tt.md``.
   * - S6
     - A setup or hold of D, SI or SE taken in one side state alone is not
       the cell's: SE selects between D and SI, and its limits differ by
       20 to 40 ps between the two selected values.
     - high
     - Each pin is searched in two conditions, D with SE low and SI low or
       high, SI with SE high and D low or high, and SE with D and SI held
       apart both ways, and each entry takes the larger limit. A
       condition whose pin moves the stored value the same way as the one
       before is seeded from it, and the priors follow the stored value's
       edge where SE inverts it.
     - Unit tests ``scan_pins_hold_the_other_inputs_where_the_pin_reaches_the_master``,
       ``larger_takes_the_greater_limit_in_both_orders`` and
       ``a_hint_is_read_by_the_stored_edge``.
   * - S7
     - The 8-run search ran out on D (hold, rising, 320 ps data, 5 ps
       clock, SI low) with a bracket of -51.848 to -51.642 ps, and on SE at
       three to five entries, all with D high and SI low.
     - high
     - A search that runs out still bounds its limit from above by its
       lowest passing run, so an entry whose bound lies at or below the
       other condition's limit is set by that condition (D's entry by
       -51.239 ps with SI high). SE stays open at two entries, hold with a
       rising SE at 5 ps on both pins (at or below -6.757 ps, against
       -9.249 ps) and setup with a falling SE at 5 ps on SE and 320 ps on
       CLK (at or below 12.956 ps, against -42.853 ps). The two tables that
       hold them are left out of the Liberty, SE's other two are written,
       and the pin stands in ``signoff/pending``.
     - Unit tests ``an_open_bound_at_or_below_the_other_limit_is_settled_by_it``
       and ``an_open_entry_is_never_stored``; the constraint stage of
       every ``charge-ledger all``.
   * - S8
     - A toggled side pin driven by an ideal source would book none of its
       input energy, so SE and SI rows would carry no e_input.
     - medium
     - A toggled side pin goes through a copy of the data driver on the
       data driver's supplies, with an unloaded copy of its own, so e_input
       holds the pin's draw.
     - Unit test ``a_toggled_side_pin_goes_through_a_driver_copy``.

9. Findings of the clock gate
-----------------------------

Running every stage on ICGx1 over CLK, ENA and SE found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - G1
     - The kit books GCLK's rise from CLK only as a scalar on GCLK and puts
       its energy under CLK's own pin, which has no load axis, so the power
       median has no kit table to hold those entries to, and the kit's
       conditions on GCLK are ORs ("(ENA) + (!ENA * SE)") that the reader
       refused.
     - medium
     - A kit condition is read as an OR of AND terms, and an entry matches
       a table when its own condition implies one term. GCLK's arcs are
       matched under the condition they are measured in (ENA high, SE
       low). An entry whose only kit table is a scalar is counted and
       named in the report, not compared.
     - Unit tests ``kit_or_condition_matches_any_term`` and
       ``clock_gate_entries_find_one_kit_table_each``.
   * - G2
     - OpenSTA infers a gated-clock check only where the enable reaches
       the gated clock through a combinational arc. ICGx1 has no ENA to
       GCLK arc, so ``report_check_types -clock_gating_setup`` finds no
       path, and a script that relied on it would pass on nothing.
     - medium
     - ``sta/gated.tcl`` takes the library setup and hold of ENA against
       CLK, which OpenSTA labels a clock gating-check end-point when the
       cell carries ``clock_gating_integrated_cell``, and fails when that
       label, a register's clock through GCLK or any slack is missing or
       negative.
     - ``bash sta/run.sh`` step ``gated``.
   * - G3
     - The study's activity classes hold the output still under a
       clock-only pattern, which an enabled clock gate breaks by function,
       and its all-switching class needs the output to move on data
       edges, which GCLK never does.
     - low
     - The clock gate has classes of its own with SE held low: clock only
       with the gate enabled and disabled, ENA toggling with CLK held low
       and high, and ENA with CLK so that GCLK pulses come and go. Each is
       held to the pattern limit of architecture section 7.
     - ``charge-ledger patterns --cell ICGx1_ASAP7_75t_R``; unit tests
       ``clock_gate_class_breaks_are_refused`` and
       ``clock_gate_output_breaks_the_clock_only_class``.
   * - G4
     - A blocked pulse gives no slope to search on: GCLK's peak steps from
       millivolts to a whole pulse within a fraction of a picosecond, so
       the setup of a falling ENA or SE and the hold of a rising one can
       only bisect, and with seeds from their neighbours up to 22 ps off,
       four ENA entries and two SE entries, all with a 320 ps edge, ran
       out of their 8 runs. The solver's tables agreed with ngspice on all
       72 entries within 1.0 ps in a probe run on a scratch build folder.
     - high
     - A table with an entry that no search closes is left out of the
       stored constraints and the Liberty, and the pin stands in
       ``signoff/pending`` with the entries. The enabling setup and the
       enabled hold of ENA and SE converge and are written, and OpenSTA
       takes them as the gating check at ENA.
     - Unit tests ``clock_gate_figures_just_past_their_limits_fail_and_just_inside_pass``
       and ``an_open_entry_is_never_stored``; the constraint stage of
       every ``charge-ledger all``.

10. Review of the plan for corners, flavours and selection
----------------------------------------------------------

The plan for the L and SL flavours, the FF and SS corners and the selection
report was read by one reviewer with the request and the plan, who probed
Yosys, OpenSTA and ``signoff`` on the kit and the flow's gcd design. The
findings are listed below. A part that is not built yet stands in
``signoff/pending`` under the row named.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - The budget added up to 120 minutes on two cores, its fixed items
       alone to 53, and nine libraries of solver work (about 1,700
       core-seconds each on the slower host) could not fit a 60-minute CI
       at any solver speed.
     - high
     - Every library is written afresh in CI with ngspice on a fixed
       sample, and on every entry only at R and TT. Budgets are set in
       core-seconds of the developers' host, sign-off faults run once, and
       the solver's work per library is held to 300 core-seconds, which
       needs the solver at 100 times ngspice and constraint searches
       started from their neighbours. The set-up's window doubling runs on
       the solver, the convergence proof runs one decade tighter at abstol
       10 pA instead of 1 pA, and ``charge-ledger all`` runs the cells of
       a library side by side.
     - CI step times printed by ``.ci/run``, with the 2-core time and the
       host's ngspice time for a DFFHQNx1 ledger bench in the row
       ``build:budget:ci`` of ``signoff/pending``. The solver's speed
       stands in ``build:budget:solver-speed`` until every cell meets 100
       times.
   * - C2
     - The unsized gcd netlist misses its 310 ps period at every corner
       (worst setup slack -140 ps at FF, -317 ps at TT, -639 ps at SS), so
       admitting a candidate only at a slack of zero or more admits none.
     - high
     - A candidate is admitted where no endpoint's slack falls below its
       slack with DFFHQNx1 in R at the same corner. An empty admitted set
       is an error.
     - The selection stage, not built yet (``build:next:select``): a test
       of an empty admitted set, and the selection report.
   * - C3
     - The kit's Verilog models carry no delays, so every register-fed D
       changes at the clock edge in the VCD, while the ledger prices a D
       edge at 1.034 fJ with the clock low and 0.305 fJ with it high. A
       replay at the same times could not catch it and breaks hold.
     - high
     - Each D edge is placed at its clock edge plus its OpenSTA arrival,
       clock first at one instant. A replay edge inside setup or hold is a
       timing error.
     - The selection stage, not built yet (``build:next:select``): a test
       with D arriving in the clock's low phase.
   * - C4
     - A flavour configuration with no library at any corner ends SIGNOFF
       FAIL ("no [[corner]] has a lib"), which present rows of its corners
       do not cover.
     - medium
     - Until a flavour has a corner, its configuration stands in
       ``signoff/pending`` on its logic, liberty, arcs and reference run
       rows, which gives SIGNOFF OPEN, and CI runs it all the same. Only
       such a run row of arcs or reference may stand on the list.
     - CI's sign-off of ``signoff/charge_ledger_l.toml`` and
       ``signoff/charge_ledger_sl.toml`` in ``scripts/signoff.sh``;
       ``tests/pending_gates.sh``; unit tests
       ``a_library_not_built_names_its_pending_rows`` and
       ``pending_list_holds_every_library_not_built``.
   * - C5
     - In gcd the mapped netlist folds the enable multiplexer into D, so a
       flop behind a clock gate would see its data input change with the
       clock held, which the recorded D does not show, and the gate's ENA
       toggles are not recorded. The gated candidate came out underpriced.
     - medium
     - The RTL enable and multiplexer data input are kept by name and
       recorded. GCLK is derived from the clock and the latched enable, and
       the gated flop is decomposed on (GCLK, data input, stored bit).
     - The selection stage, not built yet (``build:next:select``): a
       selection test on a hand-written gated trace.


11. Findings of the STA checks
------------------------------

Building the one-flop power check and a first timed-path check on the
mapped counter found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - OpenSTA takes every pin of a ``when`` apart from the others and
       averages each group's rise and fall energy. With D moving in the
       clock's low phase the falling clock never sees D apart from the
       stored bit, yet OpenSTA books a share of CLK's fall_power under
       ``D & QN`` and ``!D & !QN``. At a D activity of 0.5 its power reads
       5.7% above the Liberty summed over the same 20-cycle trace, and a
       rise and fall swapped within one group would not move it at all,
       so the 10% ngspice limit cannot catch such a swap.
     - low
     - The report sums the Liberty over the exact trace as well and splits
       the difference into the tool's statistics and the Liberty against
       ngspice (within 0.4% in both cases). The swap stays outside what
       the 10% limit can see.
     - ``charge-ledger sta-power`` and ``reports/sta_power_R_tt.md``; unit
       test ``trace_prices_each_event_from_its_state``.
   * - S2
     - On a max path OpenSTA takes every load pin at the top of the kit's
       capacitance range. On the counter's worst path OA21x2's A2 is
       loaded with its A1 high and draws 0.349 fF by charge over swing,
       against the 0.585 fF that OpenSTA uses. OpenSTA's arrival at the
       capture pin is 148.8 ps against 134.1 ps in ngspice on the path's
       kit cells (11.0%, limit 10%), and 129.3 ps for the same path on
       OpenSTA's min analysis. Given OpenSTA's own loads as capacitors,
       the four stages sum to 150.2 ps in ngspice.
     - high
     - None in this change. The limit is the specification's and is not
       widened, so the timed-path check is not part of CI and
       ``build:check:timed-path`` stays in ``signoff/pending``.
     - Probe runs of the timed-path check and of the OA21x2 pin charge at
       TT, described in this finding.

12. Findings of the constraint and hidden-power samples
-------------------------------------------------------

Holding the setup, hold and hidden-power tables to ngspice, and running the
clock gate's own activity classes, found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - T1
     - The 3 by 3 setup and hold index (5, 40 and 320 ps) is read by
       bilinear interpolation in the slews, while the constraints are close
       to straight in their square roots. Against DFFHQNx1's entries on the
       kit's 7 by 7 index, the 3 by 3 table missed by up to 6.5 ps (hold of
       a falling D at 320 ps on D and 160 ps on CLK), and a 5 by 5 table
       (5, 20, 40, 160 and 320 ps) still by up to 2.2 ps.
     - high
     - The index is split at the kit's points while the entries of the
       finer index miss the coarser table's interpolation by more than 3%
       or 1 ps, the room left between the 5% or 2 ps bound against ngspice
       and the 2% or 1 ps bound between the engines.
     - Unit test ``finer_entries_are_held_to_the_coarser_interpolation``;
       ``charge-ledger timing-sample`` at two fixed points between grid
       points of every written table.
   * - T2
     - The hidden-power walk chained every hidden transition of a pin in
       one bench. Stack nodes that float while a latch is opaque kept the
       charge of the steps before, so ICGx1's ENA fall under
       CLK & !SE & GCLK drew 0.352 fJ in the walk and 0.385 fJ from a state
       written by the clock, and both of the clock gate's enable groups
       read about 8% low.
     - medium
     - Every hidden transition runs on a bench of its own, its from-state
       written by the set-up edges as in the ledger.
     - Hand-written benches in ``tests/cases/hidden/`` and
       ``reports/hidden_power_R_tt.md``; unit test
       ``every_hidden_transition_has_its_own_bench``.
   * - T3
     - The clock gate's ENA fall with CLK high and the latch holding a 1
       costs 0.413 fJ in the ledger, whose bench raised ENA while the latch
       was transparent, and 0.345 fJ in a pattern that raises ENA while the
       latch is opaque. The node between the latch's stacked pull-down
       devices sits at 0.533 V after the first history and at -0.122 V
       after the second, so the state code does not fix that node.
     - low
     - None. The pattern (test 5) lies 9.9% below its prediction, within
       the pattern limit of 0.1 fJ per transition, and the difference is a
       limit of the state-transition method on this cell.
     - ``charge-ledger patterns --cell ICGx1_ASAP7_75t_R``, test 5.

13. Review of the committed reference
-------------------------------------

The change that commits each library's ngspice reference and holds CI to it
(architecture sections 1, 3, 7, 11 and 12) was read by one reviewer with the
request and the plan, who ran short ngspice probes of DFFHQNx1 010>111 and
INVx1 at R, L and SL. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - G1
     - The budget lines mixed 2-core wall seconds with core-seconds and the
       measured host with the slowest one. Recomputed for nine libraries on
       the slowest host, CI took 71 to 78 minutes with the solver and set-up
       targets met, and 122 to 129 minutes with the code of that time.
     - high
     - Every budget line is for nine libraries in core-seconds of the
       slowest host. The ngspice side of the Liberty sample joins the
       reference and only a fixed sample runs again. ``charge-ledger all``
       prints the solver's core-seconds of each library, which the budget
       row holds against the line of 220.
     - CI step times printed by ``.ci/run``; the solver's core-seconds
       printed by ``charge-ledger all`` and given in
       ``reports/reference_R_tt.md``; the rows ``build:budget:ci`` and
       ``build:budget:solver-speed`` of ``signoff/pending``.
   * - G2
     - A D-to-Q minimum or a setup or hold time comes from a search whose
       decks depend on ngspice's own results, so no one deck digest stands
       for it, and the solver's search takes another path.
     - medium
     - Every point of a search is a deck with a row of its own, which CI
       builds again and holds to its digest, and the solver is judged on
       the searched value. The searches of ``timing-sample`` that start from
       the solver's answer keep the start of the reference run as a seed,
       so CI builds the same points whatever the solver finds.
     - Unit test ``a_searched_row_whose_recorded_point_changes_fails``.
   * - G3
     - The OSDI model and the ``.spiceinit`` are loaded outside the deck
       and ngspice's version was recorded nowhere, so a new model or
       simulator would leave every digest matching while the tables moved,
       and read as a solver miss.
     - medium
     - Each table's header holds ngspice's version line and the SHA-256 of
       the OSDI model and of the ``.spiceinit`` text, which ``all`` checks
       before any deck is served, naming the table. The sample holds one
       state's leakage and one side-pin column.
     - Unit test
       ``a_changed_osdi_model_or_ngspice_version_fails_naming_the_file``;
       ``tests/cases/reference/sample.txt``.
   * - G4
     - The INVx1 capacitance was once written to one file per corner,
       which three flavours set up at once would overwrite (0.6145, 0.6387
       and 0.6608 fF at TT).
     - medium
     - The capacitance is written in each cell's set-up file under corner
       and flavour, as the code does.
     - Test ``two_flavours_of_one_corner_keep_their_own_set_up`` in
       ``tests/flavours.rs``, which sets up R and L at TT at once on one
       build folder.

14. Findings of the committed reference
---------------------------------------

Building the committed reference and the solver's own set-up found the cases
below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - K1
     - The clock buffer took the fins whose rise and fall slew at the
       cell's pin differ least. On DHLx1, n3 p4 and n4 p5 both agree within
       5%, at 2.9% and 4.7% on ngspice but at 1.75% and 1.73% on the
       solver, so the solver's set-up sized the buffer n4 p5 against
       ngspice's n3 p4 and the set-up check failed.
     - medium
     - The buffer takes the fewest fins in all whose slews agree within
       5%, then the least mismatch. Every cell keeps n3 p4 on both engines
       (0.4 to 3.3% on ngspice, 0.4 to 2.2% on the solver), and the next
       smaller buffers miss 5% by far (n2 p3 at 9.7% on DHLx1), so no deck
       moved.
     - Unit tests
       ``clock_pick_takes_fewest_fins_within_the_match_in_either_order``,
       ``clock_pick_of_equal_fins_takes_least_mismatch_then_fewer_n_fins``
       and ``solver_setup_just_inside_and_past_its_limits``; the set-up
       table of ``reports/reference_R_tt.md``.
   * - K2
     - The constraint sample's middle point was the middle of each table's
       own index, which the solver refines. An index split otherwise by a
       solver change would move that point and leave ngspice decks with no
       reference row.
     - low
     - The middle point is 40 ps on both axes, the middle of the starting
       index, which every split keeps.
     - Unit test ``constraint_points_on_any_index``.
   * - K3
     - A leakage deck sets its nodes from the last point of the run that
       wrote the state, which is ngspice's own result, so its ``.nodeset``
       lines are left out of its digest. A change to which nodes are set
       would leave every digest matching.
     - low
     - None in the digest. The writing run's deck is held by its own row,
       the leakage figure must still land in the named state, and the
       sample's leakage deck runs again on ngspice with its nodesets.
     - ``tests/cases/reference/sample.txt`` (DHLx1 state 010).
   * - K4
     - The searches of the constraint sample share each reference run
       (the CLK-to-QN with the data long settled) among the entries of one
       clock slew and edge, and the first worker to ask built it from its
       own entry. A served run then built another entry's reference deck
       and found no row (DFFHQNx1 hold of a rising D at 100.8 ps and
       15.87 ps).
     - medium
     - The sample builds every shared reference before its searches, each
       from the first entry of its key in the order of its points, as the
       constraint stage already did.
     - Unit test
       ``a_shared_reference_is_built_from_the_first_entry_of_its_key``; the
       clean-clone CI run that serves the reference.

15. Findings of the solver speed work
-------------------------------------

The solver's work of R at TT was measured by kind of deck in the clean-clone
CI run of commit b7056e5 (eight workers, host bench 9.65 s): 4,871
core-seconds, of which the constraint searches took 67%, the Liberty timing
runs 12%, the window doubling of the set-up 7%, hidden power 6% and the
ledger benches 2%. The cases below came out of that work.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - The runs of one setup or hold search differ only in the data edge
       that the search moves, yet each ran its power-up and the edges that
       write the stored state again, about a quarter of its steps.
     - medium
     - A run goes on from the last breakpoint up to which the previous run
       of its thread had the same circuit, options, source values,
       breakpoints and windows. The trace is the one that the run would
       have had from zero, bit for bit, so no figure moves. Ledger benches
       and the speed bench of the solver proof start from zero, because
       their times are set against ngspice's.
     - Unit tests ``resumed_run_equals_a_run_from_zero``,
       ``run_from_zero_when_asked_or_when_anything_before_differs``,
       ``latest_fitting_checkpoint_is_taken`` and ``same_until_a_time``;
       the clean-clone CI run of b7056e5, whose Liberty equals the
       committed sample.
   * - S2
     - A trig, targ or when card capped the step at 1 ps from its ``td`` to
       the end of the run. A setup or hold run reads its CLK-to-output
       crossing about 100 ps after the clock edge and then ran some 250 ps
       more at 1 ps to read the settled output. A probe that took the cap
       off these windows altogether moved CLK-to-QN by up to 5.8 ps near
       the limit, because the latch's regeneration needs the short step.
     - medium
     - The window keeps its cap until every crossing that its card reads
       has happened and ends at the next accepted point. Every point up to
       the crossing is that of a capped run, so delays, slews and D-to-Q
       minimums read on those points do not move. Figures read after the
       ended window (the settled output of a constraint run, the second
       edge of a timing run) move, by 37 nV, by 0.04% of a delay and by
       0.02% of an internal energy in the probe of 86 decks.
     - Unit tests ``window_ends_once_its_crossings_have_happened`` and
       ``step_cap_windows_follow_the_measures``; ``compare`` and
       ``timing-sample`` hold the moved figures to ngspice in CI.
   * - S3
     - Two changes that looked cheaper per Newton iteration showed no
       measurable gain: the Jacobian of the resistors, capacitors and
       sources stamped once per run instead of per iteration, and the LU's
       scatter loop without bounds checks. On 16 constraint decks on one
       core of the shared host their median times were 1.05 and 1.03 of
       the old, within a spread of 0.82 to 1.34.
     - low
     - Neither is kept. The factorisation and triangular solves take about
       a third of a run's time, the assembly and the device tables another
       third, so no single part sets the speed.
     - Profile of the solver on the 86 probe decks.

16. Findings filed against written figures
------------------------------------------

Each finding below has rows of its own in ``tests/cases/probes.txt``, which
``charge-ledger probe`` runs on ngspice against the written Liberty in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F1
     - ICGx1's hold of a falling ENA or SE was 3.0 to 5.1 ps optimistic: a
       pulse 17 ps late passed, because only GCLK's dip was bounded.
     - high
     - The pulse's CLK-to-GCLK growth is also held to 10%.
     - ``gate-hold-push-out`` probe rows.
   * - F2
     - DLLx1's setup of a falling D was 3.4 to 3.6 ps optimistic: the
       bench's tested edge was the latch's first close since power-up.
     - high
     - Latch benches close and reopen the latch before the tested edge.
     - ``latch-setup-search`` probe rows.
   * - F3
     - Pin capacitance was 10 to 31% low on ICGx1 CLK, SDFHx1 SI and the
       latches' D: each pin was measured in one state where its edge moved
       nothing.
     - high
     - The largest charge over swing over the pin's states is written.
     - ``pin-capacitance`` probe rows.
