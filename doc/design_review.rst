Design review
=============

The architecture was reviewed before any design work by three reviewers who had
no part in it and read only the specification and the architecture. Each worked
concrete cases through it and reported faults that it could show. Row 12 came
from a probe made while the plan was fixed. The table keeps each finding, its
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
     - ``make reports`` (First cells against ngspice: 20 slews at both end
       loads, the zero crossing and Tinref, both evaluations, every arc of
       inv_8 and nand4_1); tests/test_solver.py::test_rc_discharge_matches_hand_calculation;
       the dense verification is not built yet (``todo:verify-spice``), and the
       no_short_circuit fault is not added yet (``todo:fault/no_short_circuit``)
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
     - tests/test_char.py::test_char_refuses_other_netlists; the extracted
       median is not built yet (``todo:extraction``)
   * - 4
     - Verification ran only off-grid loads and missed both end loads, Tinref
       and the zero crossing, and its time was four times low.
     - high
     - Each arc is checked at the table corners, 20 jittered slews with drawn
       loads, and the zero crossing and Tinref at both end loads. The step is
       held only while the input moves.
     - not built yet (``todo:verify-spice``); the reference transients of
       reports/first-cells.md already hold the step only during the ramp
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
     - tests/test_fit.py::test_subthreshold_body_at_1v5; node voltages against
       .op are not built yet (``todo:node-voltages``)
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
     - No ``wider``. Such a cell is left out with a 'tool:' reason, and the
       faults are caught by our own commands on the per-cell Liberty.
     - signoff/impel.toml sets no ``wider``; arcs that miss are left out by
       ``arc:`` rows; the stack_width_sum fault is caught by
       ``impel verify ... --point`` on the per-cell Liberty
   * - 9
     - Refinement within 1 % cannot converge where the delay crosses zero, and
       a cap of 15 points leaves the error unbounded.
     - medium
     - The rule is 1 % or 0.4 ps at interval midpoints and cell centres, and a
       table that misses it at 15 points is an error.
     - tests/test_grid.py (zero crossing, 0.4 ps and 1 % edges, the cap).
       At 15 points an axis the rule is still missed on inv_8 and nand4_1, so
       the tables keep their 15 best points and the residual stands on
       signoff/pending as ``miss:grid/`` rows
   * - 10
     - Every leakage state is under 8.3 pW, so a swapped pair that differs by
       only a little over 1 pW can pass.
     - medium
     - The negated_when pair differs by more than twice the bound.
     - not built yet (``todo:leakage``, ``todo:fault/negated_when``)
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
