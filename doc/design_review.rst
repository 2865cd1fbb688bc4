=====================================
Design Review of the Baseband Filter
=====================================

1 Scope
=======

The findings R1 to R9 come from the design review of the filter's plan,
which was made before design work from the requirements and the plan alone,
by working concrete cases through it. A second reading of the plan and the
specification added the cases C1 to C4, which were found by reading only and
then run here where their block exists. The findings R10 to R14 come from a
review of the sizing steps, and the cases S1 to S4 were found while
building the sizer. A review of the sizing changes gave V1 to V5. The cases N1 to N5 were found while building the node
cells, and P1 to P5 come from a review of the cell split by one reviewer
who had no part in it. D1 to D5 come from the review of the block steps, and
the cases B1 to B5 were found while the block's benches were brought to
converge. The cases K1 to K7 were found while the built cells were read
back into the sizer, and T1 to T7 while the proof was built. Each finding is kept below with its
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. A finding whose part is not built yet names the step of
the plan that will carry its test.

2 Findings of the first review
==============================

The table below holds the findings R1 to R9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A floating trim unit of two halves gives the same differential
       capacitance with its middle node grounded or not, so every code
       gives the untrimmed corner (817 kHz at ss, 1247 kHz at ff). Switches
       at the outputs measured 17 kΩ at ss against a bound of 358 Ω.
     - high
     - Each unit is two MIM halves from the outputs to inner nodes that
       sg13_hv_nmos switches pull to VSS, with the source at VSS.
     - Built in cap_array_a1, a2, b1 and b2, whose switches sit under the
       trim units (switches beside the array left the extracted step at
       code 24 of cap_array_a1 39 % short). ``tests/test_cap_array.py`` runs
       the 32-code bench (``benches/cap_array_ac.sp``) at tt, ss and ff on
       the schematic and the extracted netlists: every step within 0.4 % of
       the corner's mean step, and the bit-4 switch at ss at 0.37 to 0.60 %
       of its unit's reactance at 1 MHz (``doc/cap_array.md``).
   * - R2
     - Referring every cell's noise with a flat weight gives 104 µVrms where
       the node weights give 127.7 µVrms at 27 °C and 147 µVrms at ss, so
       the noise rows fail at ss and the sizer would miss its own proof.
     - high
     - The sizer refers each cell with its node's transfer, at the ss rppd
       value, with flicker noise, and aims at 125 µVrms at ss.
     - Cell level: the gm_cell noise density at 100 kHz agrees with
       4kT(Re + VT/It) within 20 % in CI (``test_gm_cell_benches``). Sizer:
       ``test_noise_of_82_kohm_cells_with_node_weights`` gives 127.7 µVrms
       for 82 kΩ per cell and ``test_flat_weights_miss_the_referred_noise``
       shows that the flat 104 µVrms fails it. The ideal-channel deck
       (``test_ideal_deck``) compares each cell's referred noise with
       ngspice. The noise bench at ss comes with the filter (step 5).
   * - R3
     - Node 1 of a biquad carries three cells, so its load supplies three
       times the current of a single cell and its current sources alone give
       1.1 to 2.3 mV, which with N = 50 puts the channel at 1.9 to 2.7 mV.
     - high
     - The sizer sums every source at its real current and aims at 1.6 mV,
       with degenerated sources at 0.05 % and a lower tail current.
     - Cell level: the gm_cell 50-sample offset sigma agrees with the
       kit-model prediction within 25 % at tt and ss in CI. Sizer:
       ``test_node_with_three_cells_carries_three_loads`` and
       ``test_load_offset_against_hand_calculation`` hold the per-node sum,
       and the ideal-channel deck compares each node's current weight with
       ngspice. A load mismatch ΔI puts ΔI/2 on each side, so the load term
       referred to the input is k·σd·VT·(1 + r), half the plan's
       k·σd·2VT·(1 + r). The one-biquad mismatch runs come with step 5.
   * - R4
     - With the untrimmed corner at 1000, 817 and 1247 kHz, a tool that
       swaps the worst corner for the best predicts 1000 kHz, 19.8 % from
       the true worst, and passes a 20 % bar.
     - medium
     - The proof also requires the named worst corner to be the simulated
       worst. The fault's build step re-runs the sizing in the copy.
     - The pick's unit tests in both orders for a max bound, a min bound
       and the corner window, where tt is never returned
       (``test_worst_of_*`` in ``tests/test_sizer.py``). The design file
       names the worst corner of every bounded figure
       (``test_design_file_names_a_worst_corner_of_every_bound``,
       ``test_worst_corners_follow_the_predictions``), and the proof picks
       ngspice's worst on its own (``test_worst_found``,
       ``test_corner_pick_*``, ``test_picks_of_a_swapped_name_fail`` in
       ``tests/test_proof.py``). The ``worst_corner_swap`` fault of
       ``signoff/lpf.toml`` sizes its patched copy and fails the short form
       on four names (corner at codes 0 and 31, gain, noise); the corner at
       the chosen code is a tie within 3 % and passes.
   * - R5
     - Wall time is about S + P/c, so 30 minutes on 8 cores can be
       102 minutes on 2, past the 60-minute limit.
     - medium
     - CI time is measured pinned to two cores whenever a bench, a sample
       count or a fault is added.
     - The timed run of ``.ci/run`` with ``taskset -c 0,1`` and
       ``signoff -j 2``, recorded in the README.
   * - R6
     - Shorting Re in an input cell only moves the gain, and the trimmed
       corner stays at 997 to 1004 kHz, so the degeneration-short fault is
       missed unless it sits in biquad A's damping cell.
     - medium
     - The fault names its cell and amount from the sizer's model and is
       added once corner_i passes.
     - The trim-search unit test on the faulted model is built with R14
       below. Step 6 brings the fault entry.
   * - R7
     - The trim range and fourfold trim units make the drawn MIM 56.6 pF per
       channel, so the area is 185 000 to 245 000 µm², not 180 000.
     - low
     - The sizer computes the area from its own sizes.
     - The sizer's area (``problem.area``) counts the MIM with the trim
       units at four times their differential value, the HBT arrays with
       their dummies, the resistors, the loads and 30 % routing, and
       ``doc/sizing.md`` prints it. Step 6 compares signoff's
       ``lpf_iq.area_um2`` with it.
   * - R8
     - The kit's npn13G2 scales its saturation current with Nx only, so an
       input pair mis-sized in le or we simulates like a good one.
     - medium
     - The fault resizes one side in Nx or instance count, far enough to
       move the offset past 0.5 mV at every corner.
     - Not built yet. Step 6 brings the ``input_pair_missize`` fault entry
       and a bench run of the faulted copy at each corner.
   * - R9
     - With one tail at each emitter, the tails' noise and mismatch flow
       through Re into the other side: about 30 of 82 kΩ of noise resistance
       and 0.5 mV of offset per channel.
     - high
     - One tail of 2·It feeds the midpoint of two equal Re halves, so its
       noise and mismatch reach the output only as common mode.
     - The gm_cell noise run at every corner in CI, whose tail share of the
       differential output noise must stay below 1 % (below 1e-24 on the
       schematic and 4e-20 on the extracted netlist), and a test case with
       split tails, where the tails give 81 % of the output noise power, so
       the measurement can see a tail. The mismatch runs hold the offset to
       the HBT and Re-half terms.

3 Cases of the second reading
=============================

The cases C1 to C4 were found by reading the plan. The shortest simulation
that could show each was run where its block exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The trim code moves the common-mode capacitance of an integrator node
       by more than ten times (17.4 pF per output at code 31, about 1.5 pF
       at code 0, because the fixed part floats). A loop sized for 5 MHz at
       code 31 reaches about 60 MHz at code 0, past the load gates' pole, and
       rings or oscillates in common mode while .op and differential .ac
       still pass.
     - high
     - Part of each fixed capacitance is connected from each output to VSS,
       and the common-mode loop is sized for both ends of the trim. The
       pending rows of node_load and cap_array now carry the rule: at least
       45° of phase margin and more than 5 MHz at codes 0 and 31 at every
       corner.
     - ``benches/node_load_loop.sp`` and ``tests/test_node_load.py`` run
       the loop at codes 0, 16 and 31 with the node's real arrays at tt, ss
       and ff. The arrays swing about 2.1 times in common mode. The phase
       margin is 46.4° or more everywhere, but the unity-gain frequency at
       code 31 is 2.7 to 3.9 MHz (node_load1) and 1.1 to 1.7 MHz
       (node_load2) on the schematic, a miss held in pending
       ``cell:node_load`` (``doc/node_load.md``).
   * - C2
     - The crossing runs use the op bench, which sees only offset and supply
       current. A tail that lost headroom at 1.35 V input common mode, slow
       MOS and −40 °C would halve its current and cut the gain by 2.5 dB
       unseen.
     - medium
     - Every crossing runs the ac bench at input common modes of 1.35 and
       1.55 V and holds gain and corner to the specification's limits. The
       pending row of the crossing study carries the rule.
     - Cell level run: gm_cell at the sized N = 56, slow MOS, wcs passives,
       −40 °C and 2.375 V keeps 12.69 µA of 12.77 µA and G falls 0.1 % from
       1.45 to 1.35 V input common mode (``coast-sizer bench gm_cell
       --corners-file benches/crossings.toml --vcmi 1.35``, then named
       ``coast-sizer characterise``). The filter's crossing runs are not built
       yet (pending ``study:crossings``).
   * - C3
     - Both offset terms are proportional to absolute temperature, so the
       sigma at ss is about 1.19 times the tt sigma. A sign-off run that
       drew the mismatch samples at tt alone would pass 1.8 mV at tt while
       2.15 mV at 85 °C misses the 2.0 mV limit.
     - high
     - The locked mismatch rows name tt, ss and ff, and sign-off draws the
       samples of such a row at each corner it names (a 3-sample probe of
       gm_cell at the three corners showed it). No row of the pending list
       is needed for it.
     - The rows offset_i and offset_q cover it at every corner once the
       filter exists (step 5). Until then the gm_cell 50-sample runs at tt
       and ss in CI stand as the cell's own check: 0.449 and 0.536 mV on the
       schematic at N = 56, a ratio of 1.19, with the ratio tested against
       358/300.
   * - C4
     - A master oscillator started by a regenerative cell grows until
       limiting cuts its G by the start-up margin (about 1.2), so its
       frequency reads 17 % low and the loop trims the filter to about
       1.2 MHz.
     - high
     - The oscillator gets amplitude control that keeps it in the cell's
       linear range, and its frequency is compared with the filter's corner
       at every corner at schematic level before the block's layout. The
       pending row of the oscillator carries the rule.
     - Not built yet (pending ``trim:oscillator``). Step 8 brings the
       comparison, which must run before the layout step.

4 Findings of the review of the sizing steps
============================================

Before the fits and the sizer were built, the revised plan for them was
read by one reviewer who had no part in it, with short ngspice runs on a
proxy of 2880 HBTs. The findings R10 to R14 are listed below. R12 is covered
by the fit step. The others name the step that will carry their test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Every ngspice .ac repeats the operating point, so a trim search of
       five steps costs five operating points. With a search in each of
       150 mismatch samples, and the psrr, ac, noise, vce and hd3 benches,
       the benches alone take about 63 minutes on two cores, past the CI
       limit before DRC, LVS and extraction.
     - high
     - The ac bench searches the code at each corner on the netlist without
       mismatch, and the mc and psrr samples take that corner's code, one
       .op and one .ac each. KLU is set in [spice] after one comparison
       with the default solver.
     - ``coast-sizer proxy`` (``make proxy``) builds two channels of the
       sized cells with resistor loads, 1920 HBTs, and times one .op and one
       .ac with the mismatch libraries at tt and ss. Pinned to two cores at
       commit 12868c3 a sample took 25.0 s with KLU and 75.2 s with Sparse
       1.3, which projects 31 and 94 minutes for 150 samples on two workers.
       KLU fits the mismatch bench alone into the limit, but the psrr
       samples would double it, so the block must cut its operating-point
       time before both benches join CI (case S3 below). The two solvers
       agree within 2 nV at the operating point. Every later step records
       its timed two-core CI run in the README.
   * - R11
     - The trim range leaves about 7 % beyond the predicted untrimmed
       corners. An ngspice corner of 740 kHz against a prediction of
       817 kHz is 9.4 % off, passes the 20 % proof bar and trims only to
       925 kHz. A noise of 155 µVrms against 125 predicted passes the bar
       and fails the row.
     - medium
     - The project's own proof also holds the untrimmed corner within 3 %
       and the noise within 10 % of ngspice, and simulates the code of
       least capacitance at ss and of most capacitance at ff. The sizer's
       trim-range constraint carries at least 3 % as margin.
     - The sizer designs the trim so that code 0 lifts the slowest corner
       to 1030 kHz and code 31 pulls the fastest to 970.9 kHz, and holds
       both as constraints at every corner
       (``test_trim_range_keeps_the_spare_at_every_corner``,
       ``test_narrower_trim_breaks_the_spare``). With the spare kept, the
       step is 1.70 % of the nominal array against the plan's 1.5 %, which
       ``doc/sizing.md`` prints as a miss (1.82 % against the 2 % bound
       since issue 14). The proof holds the corner at the chosen code and
       at codes 0 and 31 within 3 % and the noise within 10 %, and code 0
       at ss and code 31 at ff against 950 and 1050 kHz (``relative``,
       ``limit``; ``test_relative_bar``, ``test_limit_of_the_code_ends``).
       On the schematic block the noise holds within 1.4 % and the ends
       hold, but the corner misses the 3 % bar by up to 5 % at the chosen
       point, because the sizer counts the extracted cells' node
       capacitance; with the schematic cells read back its model lies
       within 1.9 % (``doc/proof.md`` section 2, row ``sizer:proof``). The
       untrimmed corner lies between two codes and is not simulated.
   * - R12
     - The kit's npn13G2 is a VBIC model with avalanche. At bcs and −40 °C
       the base current at VBE 0.75 V changes sign at VCE 1.47 V, so a
       Gummel fit up to 1.5 V can never meet its 5 % β limit. At the other
       end biquad A's input cells reach about 0.28 V of VCE at ss with
       1.55 V input common mode and 200 mVpp.
     - medium
     - The HBT is fitted from VCE 0.25 to 1.2 V. The fit report says that
       β and the output conductance above 1.2 V are not modelled, prints
       the measured β at 1.45 V at each corner, and leaves the 1.5 V limit
       to the vce bench.
     - The npn13G2 rows of the fit report ``doc/fits.md`` over the range
       0.1 to 50 µA and VCE 0.25 to 1.2 V at tt, ss and ff, with its table
       of the measured β at 1.45 V (1186 to 1647 at tt, 7349 to 29 533 at
       ff). The build remakes the report and sign-off compares it with the
       committed one in every CI run, and
       ``test_hbt_range_stops_below_avalanche`` holds the range and the
       table. The sizer judges VCE at 1.35 and 1.55 V input common mode at
       every corner (``test_vce_is_judged_at_both_input_common_modes``), the
       vce bench comes with step 5.
   * - R13
     - ngspice gives a VCCS and a capacitor no noise, so an ideal-element
       test deck reports zero input noise, and the noise comparison either
       divides by zero or tests nothing.
     - medium
     - Each cell's noise is a resistor equal to its noise resistance in
       series with the VCCS control input, every DC path uses resistors
       marked noisy=0, and the comparison is made one noisy cell at a time.
     - ``tests/test_ideal_deck.py`` builds one channel from VCCS pairs,
       resistors and capacitors with the sized values at tt and compares it
       with the sizer: the corner and the gain within 2 % (the gain also
       within 0.002 dB), each cell's 1 mV offset and each node's current
       within 2 % of their weights, and the referred noise of each cell and
       each damping resistor, one noisy element at a time, within 5 %, with
       a test that the deck's noise is not zero. The first run agreed within
       0.07 % on every noise figure and within a few ppm on every offset.
   * - R14
     - With rppd damping in both biquads no single degeneration short
       fails the trimmed corner at all three corners: an input cell gives
       1005, 1004 and 998 kHz, biquad A's feedback or second integrator
       1215, 1006 and 1515 kHz, biquad B's 996, 937 and 998 kHz.
     - low
     - The fault must fail corner_i at one corner at least. With rppd
       damping it shorts biquad A's second integrator, which fails at tt
       and ff.
     - ``test_shorted_degeneration_of_biquad_a_integrator_leaves_the_window``
       searches the code on the sized model with biquad A's second
       integrator shorted: 1209, 1003 and 1499 kHz at tt, ss and ff, so it
       fails at tt and ff. Step 6 brings the ``degeneration_short`` fault
       entry.

5 Cases found while sizing
==========================

Building the sizer and timing its proxy showed the cases below. Each was run
here, and none eased a requirement or a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The untrimmed corners span 1.53 times (812.7 kHz at ss, 1243 kHz at
       ff), and the capacitance that the trim cannot scale widens the code
       range further. Thirty-one steps of 1.5 % of the nominal array cannot
       reach 1030 kHz at ss and 970.9 kHz at ff, the 3 % spare of R11 at
       each end.
     - medium
     - The sizer keeps the spare and takes the least step that covers it.
       The plan now takes the step from the range with the spare, at most
       2 %, and the sizer's bound follows it: with the read-back parasitics
       the step is 1.83 % of the nominal array.
     - ``test_trim_range_keeps_the_spare_at_every_corner`` and the trim
       section of ``doc/sizing.md``, rebuilt and compared in every CI run.
       The cap_array bench of step 4 measures the drawn step.
   * - S2
     - gm_int carries a shorter tail degeneration than gm_cell (8.23 against
       19.35 µm at 1 µm width), so its tail cannot share gm_cell's gate
       line. In the proxy it drew about 39 µA instead of 23.5 µA and node 2
       fell to 0.85 V.
     - high
     - The bias cell delivers one reference for each cell role, from a
       mirror of that role's own tail device and degeneration.
     - The proxy builds one mirror for each role. The bias cell carries one
       replica for gm_cell, gm_int and the common-mode feedback tail, and
       ``tests/test_bias.py`` holds every tail current within 5 % of the
       sizer's at tt, ss and ff on both netlists (``doc/bias.md``).
   * - S3
     - Every operating point of the proxy with the mismatch libraries needs
       true gmin stepping after dynamic gmin stepping fails, with singular
       matrix warnings at the dummy HBTs' internal bases. ``spice.run``
       reads the first warning as a failure, and the operating point takes
       most of each sample's time.
     - medium
     - The proxy accepts exactly that warning when true gmin stepping
       completes, and counts it. The block's benches must either converge
       without the fallback (for example with node sets from the run
       without mismatch) or accept it the same way before the mc and psrr
       benches join CI.
     - ``tests/test_proxy.py`` holds a rescued and an unrescued log. The
       block's benches come with step 5.
   * - S4
     - With 8 cells a channel at N = 64, seed 2 found no operating point
       with KLU, while Sparse 1.3 found it in 98 s. One KLU run in 25 failed.
     - medium
     - KLU is not set in [spice] on the strength of one comparison. A
       sample whose KLU run fails must be run again with Sparse 1.3, or the
       bench must show that no seed of the 150 fails.
     - The proxy's solver check, which fails a run whose log does not name
       the solver asked for. The bench rule comes with step 5.

6 Review of the sizing changes
==============================

The changes of step 3 (two cell roles, rppd damping, the trim step, the load
term, one tail reference for each role) were given to one reviewer who had
no part in them, with the requirements, the specification and the plan
alone. The reviewer worked cases by hand and with short ngspice runs of
their own decks and stopped at five faults, listed below with what was done
here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With G of 50.7 and 28.05 µS and the node capacitances and damping
       resistors given to the reviewer, the untrimmed corner is 765 kHz at tt
       and code 0 reaches only 802 kHz at ss.
     - high
     - None in the design. The capacitances and resistors in the note given
       to the reviewer came from an earlier sizing run, while the G came
       from the committed one. The committed design file gives f0 of
       1000.0 and 1000.2 kHz and Q of 0.5412 and 1.3069 from its own G, C
       and R. The reviewer's proposed tests were added, because they would
       catch a design file that disagrees with itself.
     - ``test_reported_g_c_and_r_give_the_butterworth_biquads`` holds f0
       and Q from the design file's G, C and R within 0.5 %, and
       ``test_sizer_g_against_the_bench_at_every_corner`` holds the sizer's
       G within 2 % of the transistor-level gm_cell bench at tt, ss and ff
       (it agreed within 0.15 %).
   * - V2
     - The mc and psrr benches need 150 samples each at 25 s, about
       62 minutes on two cores before any other CI item.
     - high
     - As case S3: each sample's operating point is to be seeded from the
       corner's run without mismatch, so that it converges without gmin
       stepping, and the whole run is budgeted on two cores before the
       benches join CI.
     - ``make proxy`` and the README's CI table now, the timed two-core CI
       run with the block's benches in step 5.
   * - V3
     - Switched trim units put their capacitance from each side to VSS, so
       the common-mode capacitance of node A1 runs from about 0.45 pF per
       side at code 0 to 6 pF at code 31. A common-mode loop that meets
       5 MHz at ff reaches about 25 MHz at ss, where the load gates' pole
       leaves little phase margin.
     - medium
     - As case C1: part of each fixed capacitance goes from each output to
       VSS, and the common-mode loop is sized for both ends of the trim.
     - ``benches/node_load_loop.sp`` runs codes 0, 16 and 31 of both
       arrays of each node load at tt, ss and ff (``tests/test_node_load.py``,
       pending ``cell:node_load`` for the unity-gain miss). A code change
       during operation was not run; the review of the cell split found its
       worst form at the first switch-on after power-up (case P5), which the
       trim loop's transient is to cover.
   * - V4
     - The sizer's load headroom of 0.004 V at ss is 0.163 V (node 1) and
       0.234 V (node 2) against the kit's own saturation voltage.
     - medium
     - None now. The sizer keeps every MOS at least 0.1 V beyond its
       nth-power overdrive because the fits cover only that part of the
       output curves, and the kit's saturation voltage is lower than that
       overdrive. The constraint is therefore conservative by about 0.16 V.
       A fit over a wider VDS range would give the room back.
     - ``test_output_common_mode_and_saturation`` holds each load's VSD
       above the kit's VDSsat at every corner on both netlists, on the
       loads resized with their feedback (``doc/node_load.md``).
   * - V5
     - At code 0 a step is 2.2 % of the array, so the trimmed corner lies
       within 1.1 % of 1 MHz, not the 0.85 % stated. With the reviewer's
       parasitic estimate (5.7 % of the node capacitance) code 0 lifts ss
       to about 1028 kHz, below the 3 % spare.
     - low
     - The figure is corrected in case S1 and in ``doc/sizing.md``, which
       now prints the step at code 0. The sizer's own parasitics give
       1033 kHz at code 0 at ss. The off-state capacitance of the trim
       units is not in the model until the cap_array exists.
     - The cap_array bench (``benches/cap_array_ac.sp``) at codes 0 to 3 at
       ss on both netlists, against the sizer's array scale: the extracted
       arrays lie −0.42 to +1.05 % from it at code 0, which by hand moves the
       code-0 corner at ss to about 1029 kHz (``doc/cap_array.md``). With the
       collector capacitance of case P4 it falls further; the channel's ac
       bench of step 5 is to settle it.

The reviewer also worked, without finding a fault, the load term
k·σd·VT·(1 + r), the Re-half drops, the tail headroom, the highest and lowest
VCE, the gain at 10 kHz (−0.13 dB at ss against −0.11 dB predicted), the noise
at ss (75 to 90 µVrms), the supply current, the I/Q gain sigma and the two
layout faults, whose figures at the sized point differ from the plan's. The
offset by Monte Carlo, I/Q phase, PSRR, HD3, area, flicker noise, the
common-mode feedback circuit, bias start-up, the cap_array and the layout
were not checked.


7 Cases found while building the node cells
===========================================

Building node_load, cap_array and bias showed the cases below. Each was run
here, and none eased a requirement or a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The plan and the step's issue put the trim switches beside the
       capacitor array. A layout of cap_array_a1 with the switches in columns
       beside the array and the inner nodes on Metal3 tracks under the rows
       gave each inner node 10 to 21 fF of wiring, coupled to the others,
       and the extracted step at code 24 was 39 % short of the LSB.
     - high
     - Every trim unit half has its own switch under its bottom plate, so
       every inner node carries the same short wiring. The switches are not
       beside the array, as the plan and the issue asked, and the pending
       row ``layout:common_centroid`` says so.
     - ``tests/test_cap_array.py`` on the extracted arrays at tt, ss and ff:
       every step within 0.4 % of the corner's mean step
       (``doc/cap_array.md``, section 5).
   * - N2
     - One node load serves nodes A1 and B1, whose common-mode capacitance
       spans 3.6 times (2.80 pF at A1 code 0 to 10.09 pF at B1 code 31 at
       tt). The load gate line puts the second pole near 10.5 MHz, so the
       loop that keeps 45° at A1 code 0 crosses at 3.27 MHz (tt) and
       2.67 MHz (ss) at B1 code 31, against 5 MHz. node_load2 crosses at
       1.1 to 1.7 MHz at A2 code 31, where 5 MHz needs 760 µS from
       11.75 µA per side.
     - high
     - None in the cell. Four attempts (``doc/node_load.md``, section 9)
       show that the product of loop transconductance and second pole is
       set by the loads' degenerated transconductance over their gate
       capacitance, which the sizer owns: loads of 1 µm channel meet the
       loop at every corner with a source sigma of 0.206 % against 0.135 %.
       The sizer now carries the loop at codes 0 and 31 at every corner as
       a constraint (at least 45° and 1 MHz) on the loads' channel length,
       the feedback current and the steered share, with the loads'
       mismatch in the offset sum, and 5 MHz stays the printed target.
     - ``tests/test_node_load.py`` holds 45° and 1 MHz at every corner on
       both netlists, compares the sizer's loop model with the bench, and
       keeps the 5 MHz target as a strict expected failure; the pending
       row ``cell:node_load`` prints the best figures.
   * - N3
     - The sizer's supply budget counts 20 µA for each common-mode feedback
       and 30 µA of bias a channel. The built node load draws 104 µA besides
       the current it passes to the gm cells (two tails of 52 µA), 0.34 mA
       more for the four nodes of a channel, and the bias cell draws up to
       176 µA. Added to the sizer's 0.261 mA a channel at tt, the hand sum
       is at most about 0.75 mA a channel against the 1.5 mA of row idd.
     - low
     - The sizer reads each node load's feedback current and the bias
       cell's supply current from ``models/cells.json``. The feedback tail
       of each load is a sizing variable, and the supply current counts two
       tails a node and half the bias cell: 0.538, 0.577 and 0.468 mA a
       channel at tt, ss and ff.
     - ``make characterise`` in every CI run (the committed read-back
       against the built cells), and the block's op bench: 0.536, 0.579
       and 0.464 mA a channel in the run of ``signoff run signoff/lpf.toml
       --only spec -j 6`` on the sized cells, within 1 % of the sizer.
   * - N4
     - The extracted node_load1 with the schematic arrays found no
       operating point at ss (and, after the layout change of N5, at ff)
       without the gmin fallback that the runner refuses, as in case S3,
       although node sets put every port at 1.45 V and gmin is set to
       1e-13. The singular nodes named in the logs are the internal bases
       of the drivers' dummy HBTs.
     - medium
     - The node-load decks give every node 1 TΩ to ground (ngspice's
       rshunt), which moves the differential Rout of node_load1 at tt by
       0.007 %. The failing run then converges without any stepping.
     - ``tests/test_node_load.py`` runs the extracted node_load1 and
       node_load2 at tt, ss and ff, and every run must converge, because
       the runner fails any run that reports a failed step.
   * - N5
     - The extracted node loads had a differential output resistance a
       third (node_load1) to two fifths (node_load2) below the schematic's
       at tt (29.7 against 44.6 MΩ, 62.4 against 105.7 MΩ). A probe of the
       extracted netlists, shorting one class of wire at a time, traced it
       to the gate line: the differential drain currents of XM2 and XM4
       flowed through wire that the load gates tapped, and set their gates
       0.47 mV apart per volt of differential output. The VDD bus did the
       same for the DC currents, which put 17 nA (node_load1) of
       differential current into the cell with both ports at VCM.
     - medium
     - The layout joins the drains of XM2 and XM4 on the axis and gives
       them, and the load resistors' VDD ends, buses of their own that meet
       the gate and VDD buses at one point on the axis. The extracted Rout
       is then 44.7 and 106.0 MΩ at tt, and the differential current 2.4
       and 0.3 nA (``doc/node_load.md``, section 5).
     - ``test_extracted_cell_follows_the_schematic`` holds the extracted
       Rout within 5 % of the schematic's at every corner.

8 Review of the cell split
==========================

The split of the integrator node into cells (the common-mode feedback
inside each node load, two node loads, four capacitor arrays with a switch
under every trim unit, one bias cell with a reference for each role) was
given to one reviewer who had no part in it, with the requirements, the
specification, the plan and a note of the split with its sizes, but none of
the project's benches or results. The reviewer worked cases by hand and
with ngspice decks of their own, with ideal current sinks for the gm cells
and arrays without wiring, and stopped at five faults, listed below with
what was done here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The common-mode loop misses 5 MHz in 38 of the reviewer's 60 cases:
       1.14 MHz at A2 code 31 at ss, 2.73 MHz at B1 code 31 at ss. Raising
       the gain of node_load2 until A2 crosses 5 MHz at ss leaves 17° at A2
       code 0 at ff, because the pole of the 5 µm gate line is slow. Another
       0.3 pF of collector capacitance a side takes B1 to 2.66 MHz at ss,
       and a differential level of ±100 mV at the sense gates takes A1 from
       4.82 to 3.43 MHz and A2 from 1.14 to 0.80 MHz.
     - high
     - As case N2. The reviewer proposes a loop sized for each node, and a
       load split into a long-channel part on a fixed bias and a
       short-channel part that the feedback drives, which keeps the long
       part's matching. Both change the loads, which the sizer owns.
     - ``tests/test_node_load.py`` (strict expected failures at every
       corner) and pending ``cell:node_load``. The bench runs at zero
       differential level, so the ±100 mV case is not run here.
   * - P2
     - 200 load pairs with the kit's mismatch libraries give 0.118 % a
       source for node_load1 at tt, against the 0.05 % of the plan's
       budget, which would lift the channel's offset sigma to 1.67 mV at
       85 °C.
     - medium
     - None in the design. The budget of the plan's section 7 is the first
       hand point. The sizer takes each load's sigma from the kit's
       mismatch model (0.125 % for node_load1 at tt) and carries it in its
       offset sum, which meets 1.6 mV at ss (``doc/sizing.md``). The
       reviewer's figure agrees with the sizer within 6 %.
     - ``test_mismatch_sigma_against_the_sizer`` holds the 50-sample sigma
       of each load within 25 % of the sizer's (0.135 % against 0.125 % for
       node_load1).
   * - P3
     - The loads' noise, mostly that of their degeneration resistors, adds
       35 to 51 µVrms referred to the input, which lifts the plan's
       147 µVrms at ss past the 150 µVrms limit.
     - medium
     - None in the design. The sizer refers each load's noise through its
       node (``doc/sizing.md``, section 4: 15.8 to 21.6 µVrms a node at ss,
       against the reviewer's 14.8 to 22.0) and predicts 70.6 µVrms at ss
       in all. The 147 µVrms is the plan's first point.
     - The sizer's noise table, rebuilt in every CI run. No .noise bench of
       one load against 4kT/R was built; the channel's noise row at ss
       comes with step 5.
   * - P4
     - Capacitance outside the array does not follow the trim or the MIM
       corner. The reviewer measured 2.95 fF at the collector of one
       npn13G2 at tt; a run here gives 2.95 fF at VCB = 0 and 2.80 fF at
       VCB = 1 V, against the sizer's 0.9 fF an instance. With N = 56 and
       two cells at node 1 that is about 115 fF more at A1, which would
       take the code-0 corner at ss below the sizer's 1030 kHz spare.
     - medium
     - The sizer takes every port capacitance of the gm cells from the
       read-back, with each HBT's collector capacitance at its bias point
       (2.95 fF an instance at tt, junctions and overlap) carrying the port
       to other N, and the arrays are sized net of it: A1 now has 26
       grounded units a side. The step check of the capacitor-array tests
       judges each step against its own corner's mean step.
     - The hand comparison of ``tests/test_readback.py`` (the gm_cell
       output port against N instances and the netlist's wiring within
       10 %), the code-0 corner at ss in ``doc/sizing.md`` (1039 kHz
       against the 1030 kHz spare), and the block's ac bench at ss.
   * - P5
     - With a bit off, a trim unit's inner node holds the level it had at
       power-up (about 1.4 V) for 0.6 s or more. The first time the search
       sets bit 4, the output common mode falls from 1.445 to 0.935 V and
       takes 0.13 µs (A1) to 0.73 µs (A2) to return within 10 mV.
     - low
     - The trim loop holds every bit on from reset until the supply and the
       common-mode loop have settled, then starts the search.
     - Not built (pending ``trim:sar_counter``). The trim loop's transient
       from a supply ramp comes with it.

The reviewer also worked, without finding a fault, the operating points at
five corners (output common mode within 7 mV of VCM), the rejection of a
differential signal by the pair, the steering mirror, the switch loss (at
most 1.5·10⁻³ at ss), the uniformity of the steps within an array (0.1 %),
the common-mode capacitance swing of 2.1 times, the supply current and the
kit's rule on devices under MIM. The bias cell, its start-up, the layouts,
the extraction, coupling through the shared bias lines, PSRR, HD3, area,
large signals and the whole filter were not checked.

9 Review of the block steps
===========================

One reviewer who had no part in the plan read the requirements and the
revised plan for the block steps (the feedback as a sized part, the trim
step, the read-back of the built cells, the proof's comparisons, the sample
cost and the split of the block step) and found the five faults below by
hand arithmetic. The table below holds them with the issue that carries
each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A common-mode driver fast enough for 5 MHz at node A2 and code 31
       (about 760 µS a side into 24 pF) adds its own mismatch as a
       differential current, about ΔI/41 µS at the input: an npn13G2 pair
       of N = 56 adds about 9 mV at 27 °C and 10.7 mV at 85 °C against the
       2 mV row.
     - high
     - Every device that carries DC current into a node is a term of the
       offset sum. Bandwidth is bought through the loads or a path without
       DC current, and 5 MHz stays the target, printed with the best
       figure where the offset row rules it out.
     - The feedback drives only the gate line of the loads, so it carries
       no DC current into a node and only the loads are offset terms of
       it. The block's mc bench holds the offset rows on the sized
       feedback, and the study of each group's offset over the 50 samples
       at ss (``coast-sizer variance``) holds the sizer's terms against
       the bench.
   * - D2
     - An npn13G2 in the feedback with its emitters at VSS sees the node
       voltage as VCE, 1.50 V plus 50 mV of swing at the top of the
       common-mode window, over the 1.5 V row; lifting the emitters by
       0.35 V divides its gm by about 12.
     - medium
     - An npn13G2 in the feedback is allowed only with its VCE at or below
       1.2 V without degeneration, and is then a term of the vce bench and
       the sizer's VCE bound.
     - The sized feedback holds no npn13G2. The block's vce bench takes
       every npn13G2 of the netlist that it runs, bias cell included, so an
       HBT added to the feedback would be judged without a change to the
       bench; the sizer's VCE bound covers the gm cells.
   * - D3
     - signoff empties its build folder at the start of a run and writes
       the report after its faults, so a proof run as a fault's command
       finds no report of its own run.
     - high
     - The full proof is a step of ``.ci/run`` after ``signoff run``; the
       fault runs a short form that simulates the corner pick alone.
     - ``make proof`` runs after ``signoff run`` in ``make test`` and reads
       its report; the fault's command is ``make proof-short``, which sizes
       the copy first when the copy holds no sizing of its own, because
       signoff runs the command on a clean copy without the build step.
       Input tests: ``test_report_*``, ``test_broken_values_table_fails``,
       ``test_broken_ac_log_fails``, ``test_broken_predictions_fail`` and
       ``test_signoff_run_of_the_chosen_point``.
   * - D4
     - At ff's code 28 a step is 1.28 % of the capacitance, so a sizer 2 %
       off passes the 3 % corner bar while its code lands two steps from
       the search's.
     - medium
     - Both pick the code nearest 1 MHz, and the codes must lie within the
       steps that the 3 % bar spans plus one.
     - The proof's ``trim_code`` comparison: the ac bench picks 15, 4 and
       30 on the schematic against the design file's 13, 2 and 28, within
       the 3, 3 and 4 steps that the sizer's model gives
       (``test_code_steps_of_the_chosen_point``,
       ``test_code_gap_at_the_allowed_steps``, ``test_allowed_steps``).
   * - D5
     - The proof holds the supply current within 10 %, but until the built
       cells are read back the sizer predicts 0.26 mA a channel against the
       0.63 mA that the block's op bench measures at tt.
     - low
     - The read-back and the sized feedback come before the proof. The
       sizer now predicts 0.538 mA a channel at tt, and the op bench
       measures 0.536 mA.
     - The proof holds the op bench's supply current within 10 % at tt,
       ss and ff (0.26 to 1.0 % in ``doc/proof.md``).

10 Cases found while building the block
=======================================

The cases below were found while the block's benches were brought to
converge, each measured on the block or a piece of it with the kit's
models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - An npn13G2 with every terminal at one potential (the shorted
       dummies of gm_cell, gm_int and the bias core, 113 instances of
       subcircuit and 599 in the block) gives ngspice no operating point by
       Newton iteration: alone, beside a resistor, it fails with Sparse and
       KLU, with gmin at 1e-9 and with 20 000 iterations, and converges
       only through gmin stepping. With the dummies the block reaches its
       operating point from a complete nodeset only through stepping.
     - high
     - The schematics leave the shorted dummies out. They stay in every
       layout, and LVS drops shorted dummies on both sides (``signoff run
       --only lvs`` passed on all 14 drawn cells after the change).
     - Every block bench runs with stepping forbidden. The extracted
       netlists will carry the dummies again (issue 16).
   * - B2
     - With the HBTs' self-heating on, Newton iteration from the exact
       operating point circles without converging: the outputs move by
       0.26 mV and the thermal nets by 3 µK between iterations for 1000
       iterations. The rise at the bias point is about 1.6 mK.
     - high
     - Every npn13G2 of the schematics has selft=0. A rise of 1.6 mK moves
       VBE by about 3 µV.
     - The block benches; LVS passes with the parameter.
   * - B3
     - Newton iteration from scratch diverges to NaN on the block, and a
       nodeset on every net costs a search of the whole node list per net
       and iteration (800 ms an iteration with 4400 nodesets).
     - high
     - ``coast-sizer corners`` writes the nodesets of 106 nets at each
       corner from a supply ramp and a Newton run, and each bench forbids
       gmin, source and transient stepping with ``optran 1 0 0 0 0 0``;
       the op then takes 14 to 16 iterations.
     - The stepping count of every block bench (``stepping``), and the
       mismatch runs of the mc and psrr benches at every corner.
   * - B4
     - At ff the Sparse solver's pivot threshold refuses the small
       conductances of the cold block, and the reordering fills 268 042
       entries against 14 919 at tt: 13 s for one operating point.
     - medium
     - ``pivtol=1e-15`` in the ``[spice]`` options: 15 474 entries, the same
       operating point (supply current equal to ten digits) in 2.8 s.
     - The sample cost in the README's table.
   * - B5
     - KLU refuses a nodeset on a net joined only by rppd terminals, and
       from the nodesets of B3 it does not converge in 100 iterations at tt
       or in 400 at ff, where Sparse takes 16 and 14.
     - medium
     - Sparse stays the solver; KLU is not set in ``[spice]``.
     - The comparison in the README.

11 Cases found while reading back the built cells
=================================================

The cases below were found while the sizer was made to read its figures
from the extracted cells (``coast-sizer characterise``) and the rounds of
sizing, layout, extraction and read-back were run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - A fresh NSGA-II run on each new read-back lands in another optimum
       (gm_cell N from 57 to 74 and the node_load2 channel from 2 to 1 µm
       between two rounds), far from the sizes that were read back, so the
       rounds never settle and the read-back describes cells that are no
       longer sized.
     - high
     - Where the cells file records the sizes its cells were built at, the
       sizer keeps that point and moves it by single and paired grid steps
       only as far as the bounds need (``problem.resume``). NSGA-II's own
       choice is kept for a first round after the estimates or the models
       change (``--fresh``) and is printed beside the chosen point.
     - ``test_resume_keeps_a_built_point_that_meets_every_bound``,
       ``test_resume_moves_a_built_point_just_past_a_bound``,
       ``test_resume_fails_where_no_step_reaches_the_bounds``, and the
       rebuilt ``design/lpf.json`` in every CI run.
   * - K2
     - The array's excess capacitance was taken against the design value,
       so the rounding of the fixed part to whole units fed back into the
       next sizing: cap_array_b2 flipped between 41 and 42 fixed LSBs from
       round to round.
     - medium
     - The excess is taken against the drawn units (``drawn_code0_pf`` of
       the cells file), so the rounding stays out of the sizer.
     - The last round, in which no figure moved beyond its tolerance, and
       ``make characterise`` in every CI run.
   * - K3
     - The array's netlist writer drew the fixed part short by its wiring
       estimate, which the read-back then counted a second time. With the
       parasitic share near 20 % of the node, the trim range needs a fixed
       part of about 42 LSBs, which with the wiring estimate took 40 and
       more spares than the floorplan's two places held.
     - high
     - The fixed part is drawn at the design value, and the floorplan holds
       up to four spares (a second place beside the floating unit of the
       axis column). The sizer bounds the fixed part to what the floorplan
       holds, judged on the design file's written values.
     - ``test_array_floorplan_limit_just_past_and_inside``,
       ``test_array_floorplan_agrees_with_the_netlist_writer``,
       ``test_fixed_part_at_the_floorplan_edges`` and the drc and lvs of
       the four arrays.
   * - K4
     - A spare beyond the axis column routed its bottom plate on the track
       height of the floating unit beside it, which shorted OUTP to OUTN
       (seen by LVS in the extraction of all four arrays).
     - high
     - Spares beyond the axis column take track heights of their own.
     - drc and lvs of the four arrays in every CI run.
   * - K5
     - Part of the node's parasitic capacitance grows with the array, so
       the array sized in one pass left the nominal node 0.9 % short and
       biquad A's pole at 1.009 MHz.
     - medium
     - The array is solved against its own parasitics by fixed-point
       iteration.
     - ``test_reported_g_c_and_r_give_the_butterworth_biquads``.
   * - K6
     - The common-mode loop's 5 MHz target at code 31 is not met by the
       sized point, which holds the 1 MHz bound at least current: 3.05 to
       4.57 MHz at B1 and 1.29 to 2.03 MHz at A2 on both netlists. A probe
       sizing from scratch with a 5 MHz bound keeps the offset target at
       0.584 mA a channel (against 0.578 mA) and 11 % more area, with loads
       of 1 µm channel, but it lies beyond the local search from the built
       cells and was not built.
     - medium
     - None in this sizing. The target is printed in ``doc/sizing.md`` and
       ``doc/node_load.md`` (section 9), with the probes' figures, and in
       the pending row ``cell:node_load``. A fresh sizing with the 5 MHz
       bound, built and read back in rounds of its own, would take it.
     - The three probe sizings of the node_load datasheet; the node_load
       loop bench at every corner on both netlists, where the 5 MHz check
       is a strict expected failure.
   * - K7
     - The sizer's loop model is optimistic against the node_load bench
       (52.7° against 47.7° on the schematic arrays and 50.1° on the
       extracted arrays at A1 code 0 at tt), and the cells sized to 45° by
       the model missed 45° on the bench: 44.3° at ff on the extracted
       netlists.
     - high
     - The sizer holds the phase margin with the 5° to which its model is
       held against the bench, 50° in all. The repair from the built point
       raised node_load1's feedback tail from 30 to 40 µA.
     - ``test_phase_margin`` and ``test_loop_against_the_sizers_model`` on
       both netlists, and the bench tables of ``doc/node_load.md``.

12 Cases found while building the proof
=======================================

The cases below were found while the proof (``coast-sizer proof``) and the
``worst_corner_swap`` fault were built and run on the schematic block.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The proof's first draft took ngspice's worst corner from the
       sizer's own pick (``problem.worst``), so the planted swap turned
       both sides of the comparison and passed.
     - high
     - The proof picks ngspice's worst corner with its own margin and
       pick (``proof.worst_found``).
     - The ``worst_corner_swap`` fault, which fails four names in the
       patched copy (``signoff run --only faults`` in a copy of the
       project: PASS in 196 s on three cores), and ``test_worst_found``.
   * - T2
     - signoff runs a fault's command on a clean copy without the fault's
       build step, so a short form that reads the copy's own sizing found
       no design file there and failed on the clean copy.
     - high
     - ``make proof-short`` makes ``build/proof/sized`` when it is missing
       or older than the sources; the fault's build step makes it again
       from the patched code.
     - The same faults run, clean and patched.
   * - T3
     - A supply ramp with a 100 ns step, tried to shorten the other
       points' operating points, stopped with 'timestep too small' at ss
       for the front's least-area end.
     - low
     - The proof starts Newton iteration for every other point from the
       chosen point's nodesets, which converged at every corner with no
       stepping and gave the corners and noise of the ramp within 0.1 %
       (1045, 1052 and 1035 kHz for the least-area end), and keeps the block's
       20 ns ramp only where that fails. The proof took 9 min on two cores
       with ramps and about a quarter of that without.
     - The full proof run of ``doc/proof.md``,
       ``test_other_point_starts_from_the_chosen_nodesets`` and
       ``test_other_point_falls_back_to_a_supply_ramp``.
   * - T4
     - On the schematic block the corner at the chosen code and at code 0
       misses the project's 3 % bar (up to 5.0 % at the chosen point and
       7.7 % at the cell-damped end), the sizer predicting low. The sizer
       counts the node capacitance read back from the extracted cells
       (about 750 to 1200 fF a node at tt), which the schematic cells
       lack (300 to 760 fF).
     - medium
     - None in this issue: the bar is held again on the extracted block
       (issue 16). The proof prints the model run with the schematic
       cells read back, which lies 0.7 to 1.9 % above ngspice at every
       code and corner.
     - ``doc/proof.md`` section 2 and the row ``sizer:proof``.
   * - T5
     - The sizer takes its fitted overdrive for a load's saturation
       voltage (0.25 V at tt for node_load1), while the PSP model reports
       a vdss of about 0.175 V, so the predicted headroom lies 42 to
       104 mV under ngspice's. The source-drain voltages agree within
       21 mV.
     - low
     - None: the sizer's bound is conservative by that much. A fitted
       saturation voltage would mend the figure.
     - The proof's ``load_headroom_v`` and ``load_vsd_v`` comparisons,
       and the row ``sizer:proof``.
   * - T6
     - A limit without a bound, a trim code that is not finite, a report
       that holds a JSON list and a design file whose ``filter`` is no
       table raised Python errors other than the proof's own, so the
       command fell over with a traceback.
     - medium
     - Each is checked and fails with its message.
     - ``test_limit_without_a_bound_fails``,
       ``test_code_gap_of_a_non_finite_code_fails``,
       ``test_report_that_holds_a_list_fails``,
       ``test_predictions_of_a_garbled_filter_fail``.
   * - T7
     - The pending row named a miss wherever its key stood inside the
       row's text, so a key inside a longer key counted as listed.
     - low
     - A key is listed only as a word of its own or by a word with ``*``
       that matches it.
     - ``test_unlisted_misses``.
