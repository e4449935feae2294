Design review
=============

Before any design work, three reviewers who had no part in the architecture
read only the specification and the architecture. Each worked concrete cases
through it and reported faults that it could show. Row 12 came from a probe
made while the architecture was being fixed. The table keeps each finding, its
fix and the test or run of this project that covers it. A part that comes in a
later issue is marked "not built yet", and its ``todo:`` row stands in
signoff/pending until it lands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - inv_8 cell_fall at 1.5 ns slew and 0.5 fF is -90.1 ps in ngspice on a
       Tout50 of about 1160 ps, so the bound of 4.5 ps is 0.4 % of Tout50. The
       paper's closed forms are 3 % average and 11 % worst on Tout50, and half
       of Tout50 rests on the first-order short-circuit estimate.
     - high
     - The tables come from the charge balance integrated over the real ramp
       with the fitted currents of both networks. The closed forms stay and are
       reported beside it. The fit holds the current in the switching window.
     - ``impel verify --spice`` on every cell in ``make check`` (the zero
       crossing and Tinref at both end loads, the Liberty tables as the gate and
       the closed forms reported); the no_short_circuit fault, whose clean
       baseline passes inv_8 at 1500 ps and 0.5 fF; tests/test_points.py;
       tests/test_solver.py::test_rc_discharge_matches_hand_calculation;
       ``make reports`` (First cells against ngspice)
   * - 2
     - Bottom and intermediate positions used equation 23 below Tinref and
       equation 20 above it, which differ at Tinref, so Tout50 stepped along a
       diagonal of every table.
     - high
     - The closed-form domains are joined where they are equal, found by a
       root search. The integrated evaluation has no domain split.
     - tests/test_closed.py::test_no_step_at_join (every position, two loads).
       Section III.E's slow form with Vsmax = 0 never meets the fast form at
       most loads, so the slow form keeps the Vsmax of equation 16
   * - 3
     - Extracted nand4_1 has 8 instance signatures with ad, as, pd and ps that
       the plain netlist lacks, so one plain devices.json either stops char or
       gives zero junction capacitance to the extracted configuration.
     - high
     - ``impel fit --netlist plain|extracted`` writes one devices.json per
       variant with the digest of its netlists, and char refuses a mismatch.
     - tests/test_char.py::test_char_refuses_other_netlists and
       test_char_refuses_a_plain_fit_for_the_extracted_variant; ``signoff run
       signoff/impel_extracted.toml`` in ``make check``
   * - 4
     - Verification ran only off-grid loads and missed both end loads, Tinref
       and the zero crossing, and its time was four times low.
     - high
     - Each arc is checked at the table corners, 20 jittered slews with drawn
       loads, and the zero crossing and Tinref at both end loads. The step is
       held only while the input moves.
     - ``impel verify --spice`` in ``make check``; tests/test_points.py
       (corners, one jittered slew and load in each of 20 log strata, off the
       grid, zero crossing, Tinref); tests/test_transient.py::test_step_halving_and_hand_check;
       the cost section of Dense verification against ngspice at tt
       (``make verify-report``), which projects the plain first-release cells
       against the budget
   * - 5
     - hdll headers have slew_derate_from_library 0.75, so a ramp of slew / 0.6
       is 33 % too slow and every written transition 25 % low.
     - high (next release)
     - Tin = slew x derate / (upper - lower), and the written transition is
       the measured time divided by the derate.
     - tests/test_liberty.py::test_derate_075; the hdll configuration is not
       built yet
   * - 6
     - Off-stack nodes sit at Vsb of 1.45 to 1.53 V, and a linear body term
       fitted to 0.9 V is 56 mV off at 1.5 V.
     - high
     - Vsb is swept from 0 to Vdd, and the subthreshold law has its own
       non-linear body term, bounded to 10 mV of gate voltage.
     - tests/test_fit.py::test_subthreshold_body_at_1v5; ``impel verify CELL
       --leakage`` in ``make check``, which holds every internal node of every
       input state within 10 mV of ngspice .op (reports/leakage-tt.md)
   * - 7
     - With only the six cells, Yosys cannot map any design.
     - high
     - nand2_1 and nor2_1 join the first release, and mapping uses ABC's
       ``map``.
     - not built yet (``todo:yosys-map``)
   * - 8
     - signoff holds every arc to 5 %, and ``[models] wider`` widens a whole
       configuration, so a bottom arc within the 10 % class bound fails.
     - medium
     - No ``wider``. Such an arc is left out by an ``arc:`` row with a 'tool:'
       reason, and the faults are caught by our own commands on the per-cell
       Liberty.
     - signoff/impel.toml sets no ``wider``; the class bound of 10 % at bottom
       and intermediate positions with its reason (Dense verification against
       ngspice at tt, whose measurements are those of row 27);
       tests/test_judge.py::test_class_bound_edges; the ``arc:`` rows of
       nand4_1 D fall and a2111oi_2 A1 and A2 rise; both faults are caught by
       ``impel verify CELL --spice`` on the per-cell Liberty, which also fails
       a left-out arc that is worse than its row
       (tests/test_spice.py::test_left_out_arc_past_its_row_fails)
   * - 9
     - Refinement within 1 % cannot converge where the delay crosses zero, and
       a cap of 15 points leaves the error unbounded.
     - medium
     - The rule is 1 % or 0.4 ps at interval midpoints and cell centres, and a
       table that misses it at 15 points is an error.
     - tests/test_grid.py (zero crossing, 0.4 ps and 1 % edges, the cap).
       The rule is still missed on 26 of the 27 pins of the eight plain
       cells (all but o311ai_1 A3), three of them found only by the dense
       evaluation of row 23, so the tables keep their best points and each
       residual stands on signoff/pending as a ``miss:grid/`` row (row 16)
   * - 10
     - Every leakage state is under 8.3 pW, so a swapped pair that differs by
       only a little over 1 pW can pass.
     - medium
     - The negated_when pair differs by more than twice the bound.
     - the negated_when fault of signoff/impel.toml: a221oi_1 with every input
       low and every input high (0.339 and 2.723 pW in our own ngspice .op)
       trade their ``when`` strings, and ``impel verify
       sky130_fd_sc_hd__a221oi_1 --leakage`` fails both states;
       tests/test_leakage_verify.py::test_state_just_past_one_picowatt
   * - 11
     - The cache key used size and time stamp, and every kit file is stamped
       1970; nested includes were not covered.
     - medium
     - The key hashes the content of every included file, followed through
       nested ``.lib`` and ``.include`` lines.
     - tests/test_ngspice.py::test_key_follows_nested_include
   * - 12
     - The plain alpha-power law is 10 % to 77 % low on nfet_01v8 at Vgs of
       0.8 to 0.9 V, where slow ramps switch.
     - high
     - A smooth overdrive and a smooth linear-to-saturation join, with bounds
       of 2 % RMS and 5 % worst in the switching window.
     - the fit report of every ``impel fit`` run in CI;
       tests/test_fit.py::test_alpha_power_by_hand and
       test_moderate_inversion_against_ngspice; the device playback is not
       built yet (``todo:playback``)

Review of the changes made in the first slice
---------------------------------------------

Building the first slice changed the architecture in six places: a terminal
capacitance matrix per instance signature in place of two-terminal
capacitances, a stack factor on the equation 10 width of merged stacks, the
placement of the junction nodes inside merged stacks, a moderate-inversion law
between the subthreshold and alpha-power laws, the handling of the 15-point cap
of grid refinement, and the closed forms' slow domain. A reviewer that had no
part in these changes read the specification, the architecture and the changes,
worked cases through the code, and reported the five faults below. No fault was
found in the capacitance matrix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 13
     - nand4_1 D fall at 1500 ps and 0.5 fF: with the output at its 80 %
       crossing the merged stack's ends sit at 1.44 V and 0.65 V, and junctions
       placed at fixed fractions measured at half supply sit at 0.999 V and
       0.805 V where the current balance gives 0.806 V and 0.713 V. The extra
       swing falls inside the slew window (transition +21.98 ps at 1500 ps), and
       the same placement gives the D rise and C fall misses.
     - high
     - The stack's own current balance, solved on the stack factor's grid,
       places every junction at the stack's present end voltages, and the
       junction capacitance is projected with the slopes of that placement.
       The transitions of the three arcs then meet the bound, but nand4_1 D
       fall is -9.61 ps (-13.7 %) in delay at 1500 ps and 0.5 fF, C fall
       -3.81 ps at one point and D rise -2.42 ps (-6.2 %) in transition at
       10 ps, so the three arcs stayed out of the library. The reviewer measured
       that solving every junction as a node of its own brings them within
       the bound; that takes the stack out of equation 10, where the
       stack_width_sum fault is planted, and is left for the dense
       verification issue. Since the change of row 27 only D fall of the
       three stands out of the library.
     - tests/test_solver.py::test_junctions_follow_the_current_balance; the
       first-cells run of nand4_1 D fall, C fall and D rise
   * - 14
     - The 10 mV step limit was taken from the output's rate only. nand4_1 D
       fall at 1500 ps and 0.5 fF moved an internal node by 262 mV in one
       Tin/40 step while the output moved 7 mV, and the delay was 1.14 ps low
       against a run with a twentieth of the step.
     - medium
     - Every reduced node is held to the limit, and a step that moves any node
       more than twice the limit is taken again at half the size, at most 8
       times. The ramp is crossed in 80 steps or more.
     - tests/test_solver.py::test_halving_the_step_moves_the_delay_little
   * - 15
     - The band and window bounds of the device law are checked at Vsb = 0
       only. At Vsb = 0.9 V the joined nfet law is 8.79 % RMS and 11.56 %
       worst from 1 nA up, and on the nand4_1 D fall path device B carries
       21.01 uA in ngspice against 22.19 uA in the law (+5.6 %). A 5 % change
       of the stack's current moves the delay by 1.31 ps at 0.5 fF.
     - medium
     - Not fixed in this slice. The bounds should hold at every swept Vsb up
       to 0.9 V, which the present fit misses, so the law's body terms need a
       refit. It stands on signoff/pending as ``miss:law/band-vsb``.
     - not built yet
   * - 16
     - At 15 points an axis, 67 of 196 cell centres of inv_8 cell_fall miss
       the interpolation rule, and inv_8 rise_transition at 1288 ps and 476 fF
       is 2.07 % off the solver. The claim that the tables meet 5 % or 2 ps
       rested on the solver, not on the written tables.
     - medium
     - The cap stays at 15 points as the issue states, and the residual of
       each table stands on signoff/pending as a ``miss:grid/`` row.
       signoff's arcs check reads the written tables on and between the grid
       points, and the dense verification reads them at jittered points and
       the table corners, not at the worst centres.
     - tests/test_grid.py::test_capped_refinement_keeps_the_worst_and_reports;
       signoff's arcs check
   * - 17
     - Keeping Vsmax in the slow closed form moved it further from ngspice at
       every slow point of nand4_1 at 0.5 fF (B fall at 1152 ps: +304.2 ps
       against +111.1 ps with Vsmax = 0), and the join lies at 0.41 Tinref.
     - low (the closed forms are reported only)
     - Not fixed in this slice. With Vsmax = 0 the two forms do not meet at
       most loads, so a blend over a fixed interval around Tinref is the
       proposed fix. It stands on signoff/pending as
       ``miss:closed/slow-vsmax``.
     - tests/test_closed.py::test_no_step_at_join; the closed-form columns of
       the first-cells report

Cases from a second reading of the architecture
-----------------------------------------------

A second reading of the architecture and the specification raised four cases.
Each was run in the shortest simulation that shows it, on 2026-12-19, at tt
with the kit's models and netlists. All four held for the architecture as it
was read then; the table gives what holds today.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 18
     - A bottom arc inside the 10 % class bound but over signoff's 5 % would
       remove its whole cell, which empties the two-cell extracted library and
       drops required cells from the plain one.
     - high
     - Only the arc is left out, by an ``arc:`` row keyed by cell, pin, output
       edge and ``when``. The merge removes that edge of that vector's group,
       and of the pin's group without a condition wherever the vector supplies
       one of its entries, and the other vectors stay in. The merge of today's
       per-cell files keeps every timing group of nand4_1 and a2111oi_2 and
       removes only the D fall tables of nand4_1 and the A1 and A2 rise
       tables of a2111oi_2. Each of those pins has one vector, which
       supplies the pin's group without a condition, so that group loses the
       same edge.
     - tests/test_merge.py::test_arc_row_drops_one_edge_of_one_pin,
       test_row_of_the_slower_vector_takes_the_default_edge and
       test_row_of_the_faster_vector_keeps_the_default_edge; the ``arc:`` rows
       of nand4_1 and a2111oi_2
   * - 19
     - The subthreshold bound of 10 mV of gate voltage is about 30 % of
       current. In nand4_1 with A = B = 0 the upper off device sees
       Vgs = -47.7 mV in ngspice .op, below the sweeps' Vgs = 0, and our law is
       33 to 46 % low at the three off-state bias points measured (ngspice's
       slope factor is 1.50 at Vds = 1.8 V, the law's 1.37).
     - high
     - The fit sweeps the channel current (BSIM4's own ``id``) from
       Vgs = -0.15 V to 0.45 V, |Vds| from 1 mV and Vsb up to 1.6 V, and
       fits the subthreshold law there and on its 1 pA to 1 nA band together.
       The law's slope factor moves with Vsb and with Vds (its drain term
       grows with Vsb), its drain factor is BSIM4's smooth Vdseff over
       Vdsat, and it has an output conductance and a bend toward moderate
       inversion. At ngspice's own bias of every transistor in every input
       state of the eight cells the channel is then within 0.42 % RMS and
       1.33 % worst (nfet_01v8) and 0.45 % and 2.23 % (pfet_01v8_hvt), where
       the earlier law was 34 % low on an off nfet at Vgs = 0 and
       Vds = 1.8 V. Its error is judged by the leakage gate, not by the fit
       (row 34).
     - tests/test_fit.py::test_off_state_channel_against_ngspice,
       test_state_terms_match_where_ngspice_agrees_and_catch_a_factor_of_two
       and test_subthreshold_body_at_1v5; the fit report of every ``impel
       fit`` in CI; ``impel verify CELL --leakage`` in ``make check``. The
       stacked-device bench puts the top device's source within 0.04 mV of
       ngspice .op in every row, where the channel-only balance was +12.4 to
       +57.8 mV off on nfet stacks and -30.1 to -93.5 mV on pfet stacks
       (reports/stack-bench.md, made by ``make stack-bench`` on 2026-12-20).
   * - 20
     - A smoothed alpha-power law has a weak-inversion slope of alpha / 2nUt,
       about 35 % low, where the low-voltage corner switches.
     - medium
     - The joined law hands over to the subthreshold law below threshold and
       stays within -2 to +7 % (nfet) and -3.4 to +4 % (pfet) of ngspice's log
       slope from 0.1 to 0.5 V at tt; the strong law alone is 33 % low. A trial
       fit at -40 C and 1.44 V with the ss models stops, because the pfet
       moderate-inversion fit does not converge in 10000 evaluations.
     - ``todo:fit/ss_n40C_1v44`` on signoff/pending; the corners are not
       built yet
   * - 21
     - A fit accepted at 2 % RMS and 5 % worst would fail a playback gate of
       1 % and 3 %.
     - medium
     - One set of bounds for the fit and playback. At 3240 window points the
       fit never used, the joined law is 0.42 % RMS and 1.03 % worst (nfet) and
       0.88 % and 2.02 % (pfet). devices.sp holds the strong law only, while
       the tables use the joined law, so playback must be built on the joined
       law.
     - ``todo:playback`` on signoff/pending

Cases from the cost work
------------------------

``impel char`` cost about 6 CPU seconds an arc on the five cells of this change,
against 80 before, and 7.5 on the seven cells of reports/performance.md today. Its integration step takes one mass matrix and one Jacobian,
a single Newton iteration for the trapezoidal stage and an acceptance rule for the BDF2
stage, and the grid refinement judges its later passes on a cubic estimate. Rows 22 and
23 began as our own probes. A reviewer that had no part in the change then read the
specification, the architecture and the code, ran the new and old evaluations side by
side on every arc of nand2_1, nor2_1, nand4_1 and nor3_2, and reported the dense figures
of row 23 and rows 24 and 25. It found no difference over the allowance on the 169 points
of each doubled shipped grid, nor on slow-ramp and fast-ramp scans of the same arcs. The
comparisons against commit 8fbbd86 in row 22 were run with scripts that are not part of
the project; the committed check is the reference test named in the table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 22
     - With one mass matrix per step, a step limit of 20 mV and 40 steps across
       the ramp, values moved by up to 0.51 ps against commit 8fbbd86
       (nand4_1 D fall transition at 1500 ps and 0.5 fF) and by 0.37 ps on
       inv_8, up to 1.85 times the allowance of 0.2 ps or 0.2 %. A second mass
       matrix per step with a local error control held the values but cost as
       much as the 10 mV steps.
     - high
     - The step limit stays at 10 mV and 80 steps across the ramp. The largest
       move is then 0.13 ps, 0.65 of the allowance (inv_8 fall transition at
       1500 ps and 0.5 fF). ``impel char`` of inv_8 and nand4_1 with both
       versions gave the same axes but for one load of nand4_1 A, and the
       same worst, 0.65 of the allowance, over the 4,440 shared table points.
       A reference evaluation made with commit 8fbbd86 is held at top,
       intermediate and bottom positions. It was made again with the change
       of row 27, which moves the bottom arc by design.
     - tests/test_integrated.py::test_evaluation_holds_the_reference_at_every_position
   * - 23
     - After the first pass the refinement judges the interpolation rule on a
       cubic through the grid points and evaluates only the estimate's
       failures, so a bump or a single change of slope narrower than the
       grid's spacing between new points is not seen (25 of 200 random test
       functions missed the rule with no miss reported). A dense evaluation of
       every midpoint and centre of today's written grids finds that
       nand4_1 D misses the rule (rise_transition 0.47 ps against 0.41 ps)
       where ``impel char`` reports no miss, and that nor3_2 C misses it by
       3.49 times where ``impel char`` reports 1.73 times. The full evaluation
       of commit 8fbbd86 chose other axes for nor3_2 C, whose worst miss is
       1.98 times. Ten of the twelve pins keep the same axes and the same miss.
     - medium
     - None in the refinement, because a dense evaluation of every table
       costs about as much as the rest of ``impel char``. The written tables
       are judged by dense verification, and every written value is an
       evaluated one. A ``miss:grid/`` row quotes the miss that ``impel char``
       reports, because the pending check compares it with char.json, and the
       dense figures of the two pins are given here only.
     - tests/test_grid.py::test_estimate_finds_a_feature_between_the_new_points,
       a listed ``miss:`` row; test_written_tables_hold_only_evaluated_values
   * - 24
     - The acceptance rule checks only the BDF2 stage's residual. Where the
       current falls as a node voltage rises, the stage matrix changes sign
       and the stage has a spurious root of zero residual: a one-node circuit
       whose channel current has a narrow rise near 0.95 V stalled there and
       gave a 50 % crossing of 202.2 ps against 139.7 ps from scipy's LSODA,
       with no error. No fitted device has a negative output conductance;
       a merged stack's factor gives one of up to 0.1 % per mV.
     - low
     - A step whose stage matrix has no positive determinant is halved, like
       one over the residual limit. The same circuit then crosses at
       139.5 ps, and the written tables of the five cells do not move.
     - tests/test_integrated.py::test_falling_current_gives_no_spurious_root
   * - 25
     - The architecture's budget line for ``impel char`` also holds the
       extracted nand4_1 and a221oi_1 (50 arcs), which the projection of the
       eight plain cells leaves out.
     - low
     - ``make bench`` reports the projection of the plain cells, and the
       step table of ``make check`` measures both libraries. In the
       fresh-clone run of commit 1526b9d impel char took 21.2 CPU minutes for
       the plain cells and 7.5 for the extracted pair, which stands on
       signoff/pending as over the 15 minutes.
     - reports/performance.md; ``miss:budget/char-with-extracted``

Cases from the many-vector cells
--------------------------------

a221oi_1 and o311ai_1 brought nodes that hang on the output through pass devices.
The figures below are the integrated evaluation against our own ngspice transients at
the smallest load of the pin's grid (0.5 fF) and 5.5 fF, at 10 ps and 1.5 ns, on every
vector of both cells that has such a node, run on 2026-12-20 with a script that is not
part of the project. The committed checks are named in the table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 26
     - A node of the networks off the two paths that hangs on the output
       through on pass devices was projected as swinging rail to rail with
       the output. An nfet passes a high level only to about a threshold
       below its gate, and the pass devices delay the node's charge. On the
       18 arcs of a221oi_1 and the 12 of o311ai_1 that have such a node, at
       0.5 fF and 10 ps and 1.5 ns, the worst delay was +37.36 ps, 18.7 times
       the 5 % or 2 ps bound (a221oi_1 C1 fall when A1&!A2&B1&!B2 at 1.5 ns),
       and +15.52 ps, 7.8 times (o311ai_1 C1 fall when A1&!A2&!A3&B1 at
       10 ps). A projection that stops at the pass device's threshold mended
       the transitions but left the delay of the first at +30.69 ps.
     - high
     - Such a node is a reduced node of its own, joined to the node it hangs
       on by the pass devices' own currents. The worst delay is then
       -10.69 ps, 1.6 times the bound, on the bottom arc a221oi_1 A1 rise
       when A2&B1&!B2&!C1 at 10 ps, and -1.13 ps, 0.27 times, on o311ai_1.
       The mean delay error at 0.5 fF falls from 7.42 to 1.81 ps (a221oi_1)
       and from 15.74 to 0.49 ps (o311ai_1). In a221oi_1 with A1 falling at
       10 ps and 0.5 fF, node a_204_47 stands at 0.809 V and 0.974 V at the
       output's 50 % and 80 % crossings, against 0.808 V and 0.978 V in
       ngspice, where the old projection gave 0.9 V and 1.44 V.
     - tests/test_integrated.py::test_side_node_against_an_ngspice_waveform
       and test_side_nodes_are_solved_with_their_pass_devices; dense
       verification of a221oi_1 and o311ai_1 in ``make check``

Bottom positions of deep stacks
-------------------------------

nand4_1 D fall was out of the library at -13.7 % and the same class was measured at
the bottom of a2111oi_2's four-high pfet stack. The figures below are the integrated
evaluation against our own ngspice transients of nand4_1 D fall at 0.5 fF, with
crossing times and internal nodes read from the waveforms, run on 2026-12-20 with
scripts that are not part of the project. Times are from the input's 50 % crossing.

.. list-table::
   :header-rows: 1
   :widths: 10 14 18 18 20 20

   * - slew
     - ngspice delay
     - merged stack, delay error
     - error when the output leaves 95 % (1.71 V)
     - top device's source solved, delay error
     - a_277_47 reaches 1.0 V, after a_109_47 (ngspice)
   * - 10 ps
     - 48.66 ps
     - -6.14 ps
     - -5.6 ps
     - -2.47 ps
     - 11.4 ps
   * - 82 ps
     - 64.58 ps
     - -3.92 ps
     - -3.7 ps
     - -0.9 ps
     - 23.1 ps
   * - 182 ps
     - 78.20 ps
     - -3.87 ps
     - -4.5 ps
     - -0.7 ps
     - 34.8 ps
   * - 680 ps
     - 97.48 ps
     - -7.15 ps
     - -9.3 ps
     - -2.2 ps
     - 78.1 ps
   * - 1500 ps
     - 70.09 ps
     - -9.65 ps
     - -14.9 ps
     - -3.52 ps
     - 135.2 ps

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 27
     - The devices above a bottom switch were one merged element whose
       junctions sat where the stack's DC balance puts them. In the real stack
       the junctions start charged from the output (about 1.5 V in nand4_1)
       and drain through upper devices that the body effect holds near
       threshold, so the top device's source lags the switch's drain by 11 ps
       at 10 ps and by 135 ps at 1.5 ns. The merge let the top device conduct
       at once, and the whole delay error arose before the output left 95 %,
       at every slew (table above). The other candidates were measured and
       ruled out: at the output's 50 % crossing the merged junctions stood
       within 16 mV of ngspice, and the merged element's current equalled an
       exact DC balance of the three devices within 0.1 % (86.28 against
       86.33 uA at 10 ps), so neither the stack factor's bias point nor the
       junction capacitance along the swing was the cause. At 124.5 fF and
       10 ps the error was -12.2 ps, half of it before the output moved and
       half along the swing, where the merged stack carried 0.6 % more than
       ngspice's top device (87.66 against 87.13 uA at the 50 % crossing).
     - high
     - In every merged group, above or below the switch and in both
       networks, the device nearest the output is solved on its own with its
       lower node as a reduced node, and the devices below it stay merged by
       equation 10 with the stack factor. nand4_1 D fall is then -2.47 ps
       (-5.1 %) at 10 ps and -3.52 ps (-5.0 %) at 1.5 ns at 0.5 fF, and
       -7.8 ps (-0.6 %) at 124.5 fF. The same rule below the switch brought
       a221oi_1 C1 rise, two top arcs that were out at +7.6 % and +6.0 %,
       within 1.1 %. Evaluated at every point of the dense verification of
       the eight cells, every arc is within 5 % except nand4_1 D fall
       (-5.1 %) and a2111oi_2 A1 and A2 rise (-7.0 % and -5.9 %, all at
       10 ps and 0.5 fF), where the junctions below the solved node still
       follow the DC balance. They meet the 10 % class bound and stay out by
       'tool:' rows. The stack_width_sum fault still moves nand4_1 D fall by
       -35 % at 124.5 fF, through the merge of B and C. The reference evaluation of row 22 was
       made again with this change, because nand4_1 D fall moves there by
       +3.27 and +5.82 ps by design. The other arcs of that reference had
       moved by at most 0.11 ps since commit 8fbbd86, within the allowance.
     - tests/test_integrated.py::test_bottom_of_nand4_1_against_ngspice_at_the_smallest_load,
       test_intermediate_arc_of_a2111oi_2_against_an_ngspice_waveform and
       test_merged_groups_keep_the_device_nearest_the_output_apart;
       dense verification in ``make check``

Leakage probes
--------------

Before the leakage work we compared our channel-only current balance with ngspice
.op at gmin 1e-18 on every input state of nand4_1 and on single off devices, on
2026-12-20 with scripts that are not part of the project. The leakage work that
followed is in rows 32 to 36.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 28
     - An off pfet leaks mostly by GIDL, which the law leaves out by design
       (it is fitted to the source current). A pfet_01v8_hvt of 1 um at
       Vgs = 0 and Vds = 1.8 V carries 4.57 fA in its channel (the law gives
       4.29 fA) and 1.499 pA of GIDL to its body, with 10 fA of drain
       junction current. nand4_1 with every input high draws 10.90 pW in
       ngspice and 0.031 pW in our balance. An off nfet_01v8 of 0.65 um has
       no GIDL there and 113.1 fA in its channel, where the law gives
       74.2 fA (-34 %). The other 15 states of nand4_1 draw 0.055 to
       0.272 pW in ngspice, under the 1 pW floor, and our balance is 40 to
       94 % low on them, with internal nodes up to 87.5 mV off.
     - high
     - GIDL and GISL are fitted per device in the BSIM4 form to ngspice's
       ``igidl`` against Vdg and Vdb (nfet_01v8 gives none, as measured), and
       every junction per instance signature to ngspice's ``ibd`` and
       ``ibs`` (saturation current and emission coefficient). One balance of
       the three currents gives each input state's leakage, power being Vdd
       times the VPWR and VPB currents, and the initial nodes of every arc
       (row 36). nand4_1 with every input high then draws 10.898 pW in our
       balance against 10.898 pW in ngspice, and every state of the eight
       cells is within 0.8 % and every internal node within 0.5 mV
       (reports/leakage-tt.md).
     - tests/test_fit.py::test_gidl_by_hand_against_ngspice and
       test_junction_by_hand_against_ngspice;
       tests/test_leakage.py::test_inv_8_by_hand_from_the_fitted_currents;
       ``impel verify CELL --leakage`` in ``make check``

Leakage
-------

Rows 32 and 34 come from the third review of the architecture, which found them
before the leakage work, and keep that review's numbers. Row 36 is our own.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 32
     - The leakage .op was accepted only where the rerun at gmin 1e-16
       agreed within 1 %, but states under 1 pW move by up to 1.9 %
       (0.0043 pW), so about 80 states would stay undecided and fail CI.
     - medium
     - Agreement within 1 % or 0.01 pW, whichever is larger. Over the 130
       states of the eight cells the largest move between the two gmins is
       4.3 fW (a2111oi_2 when A1&!A2&!B1&!C1&!D1) and the largest share
       1.9 % (o311ai_1 when !A1&!A2&!A3&!B1&!C1, 0.057 pW), so every state
       is accepted by the floor or the share.
     - tests/test_leakage_verify.py::test_gmin_disagreement_stops_the_check
       and test_gmin_disagreement_exits_2; ``impel verify CELL --leakage`` in
       ``make check``
   * - 34
     - The architecture's fit section still made an off-state bound miss a
       fit error, although an earlier review had moved those figures to the
       leakage gate, and playback held to the fit's own bounds would bring
       that fault back.
     - medium
     - Only the bounds of the switching window, strong inversion, the 1 nA
       band and the subthreshold band stop the fit. The off-state terms
       (channel at off-state bias, GIDL and GISL, junctions) are reported
       against a 1 fA floor on their sweeps and at every transistor of every
       input state of the listed cells, and judged by the leakage gate.
     - tests/test_fit.py::test_off_state_terms_never_stop_the_fit;
       ``impel verify CELL --leakage`` in ``make check``; playback is not
       built yet (``todo:playback``)
   * - 36
     - The balance of all three currents also sets the initial nodes of
       every arc, and those nodes now stand within 0.5 mV of ngspice .op
       (row 28), where the channel-only balance left nodes behind pass
       devices and in off stacks tens of mV away. 125 of the 348 tables of
       the eight cells moved by more than 0.2 ps or 0.2 %, the largest by
       +4.28 ps (a221oi_1 A1 rise_transition when A2&!B1&B2&!C1 at 1500 ps
       and 0.50 fF). The three bottom arcs that stand out by 'tool:' rows
       moved away from ngspice: nand4_1 D fall to -4.59 ps (-6.5 %) and
       a2111oi_2 A1 and A2 rise to -12.29 ps (-8.3 %) and -12.72 ps (-6.9 %),
       because the channel-only start had offset part of the junction error of
       row 27.
     - medium
     - The moves are kept: the reference transients start from the DC
       operating point, which the new nodes match. Every arc of the merged
       library still meets 5 % or 2 ps in dense verification, the three
       arcs stay within the 10 % class bound, and their rows record the new
       figures. The junction charge of row 27 is left to the bottom-arcs
       issue.
     - reports/table-moves-tt.md (``python -m impel.liberty.difference``);
       the ``arc:`` rows on signoff/pending; dense verification in ``make
       check``; the reference evaluation of
       tests/test_integrated.py::test_evaluation_holds_the_reference_at_every_position,
       made again for nand4_1 D fall

Extracted netlists
------------------

The extracted nand4_1 and a221oi_1 come from ``impel extract`` (Magic 8.3.629,
C parasitics only). Their first characterisation, on 2026-12-20, put nand4_1 A fall
at +8.86 ps (+7.8 %) at 1500 ps and 0.50 fF in dense verification, where the plain
netlist gives +0.3 ps, and signoff's arcs check failed ten a221oi_1 rise tables by
5.1 to 7.7 %. The rows below are the causes found with our own ngspice runs of the
extracted netlist: the arc with its wiring capacitors removed, then also its junction
areas, and the small-signal capacitance of the output against an ngspice AC run.
These runs were made with scripts that are not part of the project; the committed
checks are the tests and runs named in the table.
Both netlist variants share the code, so each fix holds for the plain cells too,
whose instances have no junction area and so never showed the faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 37
     - The capacitance entries of a cell sorted each transistor's drain and
       source by name so that mirrored fingers merge, and so put a drain
       junction of an asymmetric extracted device on its source node. The
       output capacitance of nand4_1 with A low, B, C and D high and the
       output held at 0.2 V was 1.951 fF in the model against 1.822 fF in
       an ngspice AC run of the extracted netlist without wiring
       capacitors; with every junction area removed both gave 1.169 fF.
     - high
     - Each entry keeps its device's own drain and source. A finger drawn
       the other way round merges with its twin under the signature with
       drain and source areas exchanged. The same case gives 1.823 fF, and
       nand4_1 A fall at 1500 ps and 0.50 fF is +1.85 ps (+1.6 %) in the
       fresh-clone run of commit 1526b9d.
     - tests/test_wires.py::test_capacitance_entry_keeps_the_device_orientation_and_merges_mirrored_fingers;
       ``impel verify --netlist extracted`` in ``make check``
   * - 38
     - The terminal capacitance tables are measured with Vds of one sign
       from the terminal named drain, and a device that conducts from that
       terminal took the same table with its rows exchanged, so its drain
       junction area stood on the other side (nand4_1 X1 has ad = 0.3 and
       as = 0.165 um^2).
     - medium
     - The fit measures every signature and its exchanged twin, one ngspice
       run each on the shared cores, and a device conducting backwards
       reads its twin's table. A signature without junction area is its own
       twin, so the plain tables do not move.
     - tests/test_capmatrix.py::test_backward_device_reads_its_twins_table
   * - 39
     - Wiring capacitors of the extracted netlist (0.84 fF on nand4_1 Y,
       1.37 fF on a221oi_1 Y, and couplings to the inputs) were read but
       not charged in the balance or the pin capacitance.
     - high
     - Each capacitor with two distinct nodes and a non-zero value joins the
       mass matrix and the input coupling of every arc, through the
       junction slopes where a node lies inside a merged stack, and adds its
       charge over the swing to the pin capacitance. The closed forms add
       it to the node capacitance.
     - tests/test_wires.py (mass matrix and coupling by hand, a Miller
       capacitor on inv_8 adding twice its value to the pin capacitance)
   * - 40
     - signoff judged the leakage of the extracted nand4_1 at its own gmin
       and at 1e-15: when !A&!B&!C&!D it read 3.334 pW and 0.01145 pW
       against our 0.007673 pW, while our ngspice .op at 1e-18 gives
       0.007722 pW. The junctions of the extracted devices leak less than
       the fixed 10 fA that the model takes without ad and as, so gmin
       dominates the state.
     - medium
     - Both sign-off configurations set ngspice's gmin to 1e-18, as our own
       .op and transient references do, so signoff simulates the same
       circuit. The state then passes within its factor.
     - signoff's leakage items of both configurations; ``impel verify CELL
       --leakage --netlist extracted`` in ``make check``
