Design review
=============

Each section is one review. Two reviews of the plan preceded the first cell. The first found thirteen faults, each of which the plan now mends, and the second added three cases, found by reading the plan and the specification. A third review read the changes to the plan after the first cell, a fourth the DAC plan and the margin study, and a fifth the array and the RTN margin as built. This table names, for each finding, the fix and the test or run that covers it, or the row of ``signoff/pending`` that stands until the part is built. "signoff run" is ``signoff run signoff/bitcell.toml``, which ``make test`` calls.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pd_equals_pg fault cannot fail read_snm
     - pd = pg = 0.15/0.13 um gives 141 mV at fs, 125 C on the schematic
     - high
     - The entry stays and is expected to miss. The design is not weakened.
     - The ``[[fault]]`` pd_equals_pg of the signoff run, planted in ``kelbit.cell.load_design_point``. At the sized design point the pull-down already equals the access device, so the fault changes no size and the read SNM stays 162.542 mV after extraction at fs, 125 C (the fault's run in ``signoff run signoff/bitcell.toml``, 2026-12-24), a miss listed as ``bitcell:faults:pd_equals_pg``. At the previous design point (pull-down 0.45/0.13 um) four other design points were tried with ``python -m kelbit.corners --sizes``. Only one caught the fault, and it broke the area row (the bitcell design point report, section "The pd_equals_pg fault").
   * - 2
     - Full-width Metal1 rails short the shared edge contacts
     - a Metal1 rail along a shared contact row joins BL, VDD and VSS
     - high
     - VDD and VSS on Metal2 along the column, the word-line strap on Metal3, Metal1 only for pads and the cross-couple.
     - drc and lvs of bitcell and bitcell_tap in the signoff run (both pass); the planted fault storage_short_bl, caught by lvs.
   * - 3
     - Taps at the ends of word-line rows cannot tie the n-wells
     - each column's n-well is an island, so a tap at a row end ties one column
     - high
     - Bit lines run along x, so the signoff row is a memory column, and bitcell_tap holds the n-well and substrate ties for the column's ends.
     - lvs of bitcell with bitcell_tap declared as its tap, drc of the bitcell between two taps (signoff run). lvs of array8x8 in the signoff run, a block with a tap at both ends of every column, bodies compared, 400 devices and 26 ports matched. The own LU.b script (``make rules``, ``python -m kelbit.checks.run build/gds``) gives a largest distance of 5.527 um from N+ Activ to a substrate tie in array8x8 and 3.085 um in a strip of tap, bitcell and tap, against 20 um (the 8x8 array report).
   * - 4
     - The area budget did not add up and left out the word-line strap contact
     - the width items summed to 2.86 um against 3.09 um
     - high
     - The budget was corrected. The drawn cell at the sized design point is 1.02 by 3.72 um, 3.7944 um2. The height above the budget goes to the cross-couple contacts between the pull-ups (the bitcell design point report, section "Layout").
     - ``tests/test_layout.py`` holds the outline against a hand sum of the rules and against the 5.0 um2 row. The signoff row cell_area is open as ``bitcell:spec:cell_area`` with a 'tool:' reason, since signoff sizes the row cell by its drawn bounding box. The 3.5 um2 stretch row is missed.
   * - 5
     - S1 and the sigma check used the wrong statistic
     - the smaller-lobe square and the q = 0 lobe have different sigma
     - medium
     - The snm bench prints each lobe's signed margin beside the nested square.
     - ``read_margin_q0_mv`` and ``read_margin_q1_mv`` of the snm bench, and ``tests/test_butterfly.py`` (unequal lobes in both orders, a vanished lobe). ``kelbit mc`` gives the mean and sigma of each lobe's signed margin in its ``summary.json`` (``margin_q0`` for S1), tested with unequal values in ``tests/test_mc.py``. Their use in S1 and the bias search stands as ``kelbit:rtn:*``.
   * - 6
     - The sense of the equation 5 sources was ambiguous
     - a reversed source passes both the linear and the sigma check
     - medium
     - The source raises the threshold magnitude by definition; the signs of a_pd1 and a_pg1 are tested; one coefficient is compared by another route.
     - ``tests/test_coefficients.py`` holds a_pd1 < 0 and a_pg1 > 0 on design/bitcell.json at tt, 1.2 V, the sense of the gate source and of the kit's delvto on a lone device of each kind, and a_pg1, a_pd1, a_pd2 and a_pu2 against a regression on the delvto of 200 mismatch samples. ``kelbit rtn`` fits them at the corner and bias of its run (the RTN read-margin engine manual, section "Coefficients").
   * - 7
     - The design point never reached the schematic netlist
     - pd 0.28 in the design point against 0.30 in the schematic fails LVS
     - medium
     - ``make netlists`` writes the sizes of ``design/bitcell.json`` into copies of the schematics (``xschem/set_sizes.py``) before netlisting; make never reads ``build/cell.json``.
     - ``tests/test_schematic.py`` holds the committed schematics equal to the design point; lvs of bitcell in the signoff run; the planted fault pd_equals_pg reaches its spec row, not LVS. ``kelbit size cell`` writes only ``build/cell.json``; its result is committed as ``design/bitcell.json`` after the signoff run.
   * - 8
     - The pattern schedule forced every read onto the row just written
     - 16 cycles of one write and one read never read a row after another used the bit lines
     - medium
     - Each cycle writes a word and reads it, and from cycle 4 also reads the word written four cycles earlier, 224 bits.
     - The pattern bench (``benches/pattern.sp``, written by ``kelbit.pattern``) on the extracted array8x8 with wiring resistance, at the five corners of the signoff run: pattern_errors 0 and pattern_bits 224 at every corner, least split 561 mV at ss (256 bits and 560.7 mV since finding 26) against a 100 mV decision threshold. ``tests/test_pattern.py`` holds the schedule (32 reads and 256 bits since the read-only cycles 16 to 19 were added, the complement in cycles 8 to 15, the reads four cycles back) and the decision at and around the threshold. The planted fault wl_open_gate, a word line left off one access gate, is caught by pattern_errors (2 errors at every corner). The 8x8 array report gives the timing and the split.
   * - 9
     - Equation 11 had no answer at the nominal bias
     - 1e6 sampled cells give FBR = 0 at M of 10 to 13
     - medium
     - The integrated form of S1, in log space, is the default.
     - ``kelbit rtn`` averages the normal tail over importance-weighted trap draws in log space and gives M(N) by equation 11 (``kelbit.rtn.margin``). ``tests/test_rtn_integrated.py`` holds the integrated form against the sampled form at the accelerated setting of the Markov check, on independent draws and on the sampled form's own cells, within binomial scatter at N = 16 and 1e4. ``tests/test_rtn_margin.py`` holds the inversion to 1e-9 in M both ways on ``tests/cases/margin_round_trip.csv`` (M from 0 to 38, three ratios below 1e-300, written with mpmath by its generator beside it), and refuses a ratio of 0 or 1, negative, non-numeric and garbled input. On the design point at tt, 1.2 V, ``make rtn`` gives M = 17.2689 at the first read and 16.8364 after 1e13 reads (the RTN read-margin engine manual, section "Results").
   * - 10
     - The Markov-chain check shared S1 to S4 with the method it checks
     - a swapped occupancy leaves both methods in agreement
     - medium
     - The Markov run draws its own traps with separate code and seed.
     - ``kelbit.rtn.markov`` draws with its own code and a seed stream mixed with a fixed word. ``tests/test_rtn_fast.py`` and ``tests/test_rtn_markov.py`` hold each method's drawn population to closed form, including the fraction of traps above the Fermi level that start bad, which a swapped occupancy changes, and the window ratio against its formula written out in the test. ``tests/test_rtn_check.py`` holds the fast method within a factor of 2 of the chain on the fail-bit count and its increase at N = 16, 1e3 and 1e4 (ratios 0.93 to 1.05 at seed 1), and keeps the chain on the fast method's own cells as a diagnostic. ``tests/test_rtn_check.py::test_swapped_occupancy_is_caught`` plants a swapped S4 occupancy in a copy of the fast method (``tests/faults/rtn_swapped_occupancy.patch``): the increase ratios become 4.1 to 7.6, and the fraction above the Fermi level that starts bad leaves its closed form. A swap in the fast method's draw and chance together, tried outside the tests, agrees with the chain, since the energies are symmetric, and only the population test and the diagnostic see it.
   * - 11
     - The fast method misses its time budget in plain Python
     - 16 to 98 us a cell against 40 us available
     - medium
     - Cells are settled in bulk with numpy bounds; a benchmark reports cells per second.
     - ``make rtn-bench`` reports both forms on 1e6 cells at N = 16, 1e4 and 1e13 on one core (the RTN read-margin engine manual, section "Benchmark", runs of 2026-12-24): the sampled form in 15.7 s at a nominal margin and 36.5 s at an accelerated one, within the plan's two minutes, since the first descent of the branch and bound runs on all open cells at once; the integrated form at the nominal margin in 372.9 s, three times the budget, as it searches about one cell in seven in full, and in 45.5 s on its default of 1e5 cells; and the Markov chain to N = 1e4, which steps the 5.6 % of cells that can fail, at 8729 cells a second against 316969 for the sampled form on the same setting, 36 times slower.
   * - 12
     - A 1 ppm guard band cannot be read from 1e6 cells
     - one expected failure at the target
     - medium
     - The probability comes from the integrated form with gamma-fitted tails.
     - The integrated form is built and gives ratios far below 1 ppm at the nominal bias. The guard band, its screened tail and the check of the gamma fits against sampled counts near 1e-3 to 1e-4 are part of the margin study: ``kelbit:rtn:guard_band``.
   * - 13
     - The Monte Carlo seed did not fix the kit's mismatch
     - ``set rndseed`` in ``.control`` gave three different lobes from one seed
     - low
     - kelbit writes ``.options seed=N`` in the deck header (``kelbit/spice.py``).
     - ``tests/test_benches.py::test_seed_fixes_the_mismatch_draw``: two runs with one seed are equal and another seed differs. ``tests/test_mc.py::test_same_seed_gives_the_same_figures`` does the same for ``kelbit mc``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Run
     - Outcome
   * - 1
     - The unbuffered DAC cannot hold the lowered cell supply while a row of cells draws current from the bit lines into VOUT, and a 1 pF bench cannot show it.
     - none with the array as the load; dac6 is built unbuffered, with an output resistance of up to 45.73 kohm (ss, -40 C, code 6, the dac6 design point report).
     - The case holds. The rule, VOUT held within half an LSB while it supplies array8x8 during an accelerated read, stands under ``kelbit:next:dac_buffer`` until the buffer is built and signed off with the array as its load. It is no row of ``signoff/dac.toml``, so signoff can't keep it as a pending row of the DAC.
   * - 2
     - At the nominal bias, 1e5 trap draws miss the rare large losses that dominate the fail-bit ratio, so the integrated form reports about half the RTN loss.
     - ``python doc/second_review_case2.py``: M without traps 12.14, by integration 10.70 (1.45 sigma lost), from 1e5 draws 11.41 (0.73 sigma lost, 11.17 to 11.52 over 20 sets).
     - The case holds, and the integrated form now draws the amplitudes of the traps that can join a worst set from a mixture with a heavy exponential and weights each cell by the density ratio. ``tests/test_rtn_integrated.py::test_nominal_tail_against_quadrature_with_the_plain_draw_beside_it`` runs the case through the integrated form on 1e5 cells (numpy seed 11): M by quadrature 10.6960, by the weighted draw 10.6953, by the plain draw 11.5227. The test holds the weighted draw within 0.05 of the quadrature.
   * - 3
     - The supply ends, 1.08 V and 1.32 V, are never run at the corners that bind writing and reading.
     - the rows read_snm_supply, hold_snm_supply, write_trip_supply and read_current_supply of the signoff run, at all five corners and both supply ends, after extraction.
     - Fixed. The mechanism holds: the write trip at sf, -40 C falls from 296.6 mV at 1.2 V to 242.59 mV at 1.08 V, and the read SNM at fs, 125 C from 189.05 to 176.91 mV, both still inside their rows. The DAC at ss, -40 C and 1.08 V is part of ``kelbit:crossings``.

Review of the plan's changes
----------------------------

Findings 14 and 18 concern the sized design point and its layout, findings 16 and 17 the planted fault and the tap, and finding 15 the equation 5 coefficients, all of which are built.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The end-of-life criterion for choosing the design point mixed statistics
     - with one lobe's sigma near 18 mV, the smaller-lobe mean minus 4 sigma of the row (97.5 mV at fs, 1.08 V) is a 1.4e-3 quantile, while the 3.2e-5 point of the stored lobe is about 80 mV, so the statistic moves the answer three times more than the RTN loss of 5 to 7 mV at 1e13
     - medium
     - The RTN study no longer chooses the design point. ``kelbit size`` takes the least-area point that meets every row less a 5 % margin and the mean minus 4 sigma goal, and that point is committed once signed off. The margin study is to report its end-of-life margin as a figure with its statistic named.
     - The signoff run of the sized point (2026-12-24): every row at the five corners and both supply ends after extraction, and mean minus 4 sigma from 108.26 mV (fs) to 203.15 mV (sf) against the 40 mV goal. The margin study stands as ``kelbit:rtn:study``.
   * - 15
     - The regression route cannot tell the sign of small coefficients
     - over 40 samples with the kit's mobility, width and length draws, each slope has a standard error near 0.064, so a reversed pu1 or pg2 source is 1.6 to 2.5 errors away and a sign check would fail a correct build for about 30 % of seeds
     - medium
     - The sense of each source is tested on a lone device, and the regression compares only coefficients at least four standard errors from zero, over about 200 samples.
     - ``tests/test_coefficients.py``: the drain current of a lone nmos and a lone pmos falls at +20 mV of the gate source and of delvto; the regression over seeds 1 to 200 qualifies pg1, pd1, pu2 and pd2 (7.5 to 33.9 standard errors) and they agree with the series fit within three combined standard errors (0.71 at most); pu1 and pg2 (1.2 and 0.8 errors) are not compared.
   * - 16
     - The pd_equals_pg patch breaks at cell ratio 1.0
     - a patch on the design point's ``"w": 0.45`` line is skipped as already applied on a design point whose pull-down is 0.30 um, and with ``--batch`` it is applied in reverse, so the run measures the cell-ratio 1.5 cell and records it as the expected miss
     - medium
     - The patch gives the pull-down the access device's W and L inside ``kelbit.cell.load_design_point``, which the schematic writer and the layout generator both call, so it applies at every design point.
     - The faults check of the signoff run: a measured miss, 162.542 mV read SNM after extraction at fs, 125 C at the sized point, whose pull-down already equals the access device (2026-12-24), listed as ``bitcell:faults:pd_equals_pg``. ``tests/test_cell.py`` applies the patch to a copy of the package and loads both the design point and one whose pull-down already equals the access device, with the same result.
   * - 17
     - The tap's decoupling size had no path into its schematic
     - when the cell's height shrinks, the drawn decoupling device changes while ``make netlists`` writes only design-point sizes into the schematics, so LVS with sizes fails on the tap
     - medium
     - ``kelbit.layout.tap.decap`` gives W and L from the design point. The tap's layout and ``xschem/set_sizes.py`` both take them from it, and the decoupling device fills the room above the n-well, so it fits at every pull-down width.
     - ``tests/test_layout.py`` draws bitcell and tap for pull-down widths from 0.30 to 0.60 um and for every point of the attempts table, and checks the drawn W and L against ``tap.decap``. ``tests/test_schematic.py`` holds the tap schematic's sizes equal to it. lvs of bitcell_tap in the signoff run at the design point. DRC, LVS, extraction and LEF of fourteen other sizings passed in copies of the project, outside CI (the bitcell design point report, section "The pd_equals_pg fault").
   * - 18
     - The layout budget's text kept stale figures
     - the paragraph still worked from 3.09 um and 1.13 um along the bit line, while the cell is 1.02 um along it, so 3.5 um2 needs at most 3.43 um across, which only the 0.44 um gap with pd 0.30 reaches (3.42 um)
     - low
     - The layout section of the bitcell design point report gives one set of figures, those of the drawn cell at the sized point, 1.02 by 3.72 um.
     - The cell_area_stretch row of the signoff run, missed at 7.7988 um2 by signoff's bounding box, and 3.7944 um2 by the outline, against 3.5 um2 (2026-12-24). It stays missed until a 0.44 um gap between the pull-ups passes DRC.

Review of the DAC plan and the margin study
-------------------------------------------

Findings 19, 21 and 23 concern the DAC, which is built, and finding 24 the trap count of the RTN engine, which is built. Findings 20 and 22 concern the margin study, which stands as ``kelbit:rtn:study`` and ``kelbit:rtn:guard_band`` until it is run. "signoff run" here is ``signoff run signoff/dac.toml``, which ``make test`` calls after the bitcell's.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Switch drivers and n-wells on VDD fail the monotonic row at low supply
     - ff, 125 C, VDD 1.08 V, VREFH 1.2 V, bcs, 1.6/1.6 um gates: the off pmos switches of the upper taps leak (source to gate +0.12 V) and the smallest step is 0.378 LSB
     - high
     - Both inverters of each bit and every switch n-well run from VREFH, and dac6 has no VDD port. The first inverter takes D at the digital supply, the second restores it to VREFH levels, so no switch gate sits at VDD.
     - The rows monotonic_supply, zero_error_supply and full_scale_error_supply of the signoff run at 1.08 and 1.32 V at the five corners, and monotonic_hot_low_supply at ff and sf, 125 C, 1.08 V, all after extraction. At commit 1d75d17 the smallest step was 0.8622 LSB at ff, 125 C, 1.08 V and at least 0.9872 LSB at the five corners at 1.08 and 1.32 V (the dac6 design point report, section "After extraction"). ``tests/test_dac_schematic.py`` walks the tree at every code with the drivers on VREFH.
   * - 20
     - One DAC code is too coarse a step for the study's tail
     - at WL 1.32 V the stored lobe moves 5.3 mV a code, 0.29 to 0.45 sigma, so M from 1 to 2 holds two or three codes
     - high
     - The supply is held at a DAC code and the fine steps are made with the word line, at most 1.32 V.
     - Not built yet: ``kelbit:rtn:study``.
   * - 21
     - The gates are weakest at the bottom of the span, and the settle bench missed it
     - a 1/1 um gate is 7.0 kohm at 0.6 V against 3.4 kohm at 0.9 V (tt), and 63 to 0 takes 142 to 429 ns into 1 pF
     - medium
     - ``kelbit dac`` sizes the switches at ss, fs and sf at -40 C over every tap level, so that six gates stay within the string's worst Thevenin resistance at the same corner. The settle bench steps 63 to 0 as well, and that step is compared with a hand estimate.
     - The dac6 design point report: 4.2/0.13 um switches, worst tree 35.67 kohm at code 4 at ss, -40 C against 36.14 kohm; 63 to 0 simulated 42.87 ns at tt against an estimate of 37.5 ns (six gates of 1291 ohm at 0.6 V into 1 pF, to half an LSB). ``tests/test_dac_settle.py::test_settling_at_tt_on_the_schematic_against_the_estimate`` holds the ratio within 1.5 either way.
   * - 22
     - The check that pdf1 falls on N(0, 1) could not fail
     - FBC1 built with a sigma twice the true one still gives pdf1 over the normal density of 0.998 to 1.000
     - medium
     - M from FBC1 is to be checked against mean over sigma from ``kelbit mc`` at the same bias, less the RTN loss at N1.
     - Not built yet: ``kelbit:rtn:study``.
   * - 23
     - The unit resistor's figures left out the model's end resistance
     - the kit model gives 1156 ohm for a 0.5 by 2 um unit against 1.04 kohm from the sheet resistance alone
     - low
     - ``kelbit dac`` takes the unit's resistance from two operating points of the kit's model at each corner and the string current and Thevenin resistance from an operating point of the whole string.
     - ``tests/test_dac_command.py``: the kit model against 2 x 35 ohm um over the width plus 260 ohm a square over a body 0.012 um wider than drawn, for one unit and for the string of 2 um units (1155.6 ohm, within 0.5 %). The design point report gives the head resistance (70.1 ohm at tt) beside the sheet-only figure.
   * - 24
     - The trap count did not scale with the device's area
     - with pull-downs of 0.45 and 0.60 um the increase of fail bits at N = 1e4 was 375 and 348 against 421 and 422 with the count scaled
     - medium
     - S2 scales each device's trap mean by its gate area over ``--trap-area``.
     - ``tests/test_rtn_population.py::test_mean_count_a_device_follows_its_area`` and ``test_trap_area_of_the_measured_devices_divides_the_count``.

Review of the array and the RTN margin as built
-----------------------------------------------

A review of the built array, its pattern bench, the rule scripts and the RTN margin found four faults. All four are mended, each with the test or run that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - M(N) rests on a 40-sample estimate of the stored lobe's sigma, and said neither which estimate nor how uncertain it is
     - a ``kelbit mc`` with seeds 500 to 539 in place of 11 to 50 moves sigma from 12.51 to 14.92 mV and M(1) from 17.27 to 14.83, five times the whole RTN loss at 1e13, while the printed error (0.0014 to 0.0044 sigma) covers only the RTN draw
     - medium
     - ``kelbit rtn`` names the summary it read (its path from the project root, the seeds and the sample count) on the terminal and in ``report.md``, and gives beside each M(N) the 95 % interval that the summary's sampling leaves, M being evaluated at the ends of the mean's interval (1.96 standard errors) and of the sigma's chi-square interval with n - 1 degrees of freedom. A margin typed with ``--margin`` gets no interval and the report says so.
     - ``tests/test_rtn_sampling.py::test_interval_of_m_against_a_bootstrap_of_the_committed_samples`` holds the reported width of M(1) on the 40 samples of ``tests/cases/margin_q0_tt.csv`` within 0.75 to 1.33 of a percentile bootstrap's (8.25 against 7.06), and ``test_interval_at_the_first_read_against_the_noncentral_t`` within 1.00 to 1.15 of the exact interval (7.66). ``tests/test_rtn_command.py::test_report_names_the_summary_and_the_interval_of_m`` and ``test_report_and_terminal_name_no_machine_path`` hold the report. The second seed set gives M(1) = 14.83 (11.31 to 18.49) against 17.27 (13.21 to 21.46), each inside the other's interval (the RTN engine manual, section on the Monte Carlo interval).
   * - 26
     - Half of the rows were read only once after their complement was written
     - cycles 12 to 15 re-read rows 0 to 3 only, so a read that upsets a cell of rows 4 to 7 late in its pulse was not seen in that polarity
     - medium
     - Cycles 16 to 19 write nothing and read rows 4 to 7 once more, so every row is read twice after each of its writes. The first 16 cycles are unchanged. The pattern now compares 32 reads and 256 bits in 26.24 ns, with no error and a least split of 560.7 mV at ss on the extracted array (the 8x8 array report, section on the pattern bench's results).
     - ``tests/test_pattern.py::test_every_row_is_read_twice_after_each_of_its_writes``, with ``test_schedule_without_the_closing_reads_reads_rows_4_to_7_once`` showing that the same test fails on the old schedule, ``test_first_16_cycles_are_those_of_the_schedule_before_the_closing_reads`` against the old accesses in ``tests/cases/pattern_first16.txt``, and ``test_schedule_has_32_reads_of_256_bits``; the pattern_errors and pattern_bits rows of the signoff run
   * - 27
     - The wide-metal script measured a parallel run edge by edge
     - a 0.31 um Metal1 line with a 5 nm jog facing a neighbour 0.215 um away over 2 um passed, while the same line without the jog failed
     - medium
     - The run is measured over the wide part's projection: it takes in every facing stretch on the same side whose wide edge lies within 10 nm of the measured edge's line and whose space lies within 10 nm of the measured space. A step of more than 10 nm in the space still ends the run, and that case is kept as an expected miss. The kit's deck flags none of the jogged lines at 0.215 um (design/array8x8.md, section on the own rule scripts).
     - ``tests/test_wide_space.py::test_jogged_metal1`` with the step on the line's facing side, its far side, the neighbour's side and both, at 0.215 um (fails) and 0.22 um (passes), in both orders; ``test_jogged_metal2`` under Mn.e at 0.235 and 0.24 um; ``test_space_step_past_jog`` as the listed miss; ``test_kit_deck_on_jogged_lines`` for the kit's deck
   * - 28
     - A unit test timed an ngspice run
     - the schematic pattern deck at tt took 67 s on a loaded machine against the test's 60 s, and a clean-clone CI failed on it
     - high
     - No test reads the clock or gives a subprocess a time-out. A test that waits for a run polls a bounded number of times for a file. Run times are quoted from benchmarks and reports.
     - ``tests/test_pattern.py::test_deck_at_tt_reads_back_every_bit`` checks the bits only. The stop tests of ``tests/test_stop.py`` wait by count. The before-stop hook points at any test that calls ``monotonic()``, ``perf_counter()`` or ``time.time()``.
