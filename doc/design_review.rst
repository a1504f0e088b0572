Design review
=============

First review
------------

The design review of the architecture read the best-tail architecture against
the requirements and looked for faults in normal operation, at limits and mode
changes, and in the budgets. It found twelve faults, DR-1 to DR-12, and the
best-tail architecture now carries a fix for each of them.

The numbers in the failing cases are the review's hand calculations from the
kit's files (rule JSON, technology LEF, model and corner libraries). No
simulation was run for them. The last column gives the test or run that covers
each fix. Where that part of the library is not built yet, it gives the key of
the row in ``signoff/pending`` that holds the finding until the part is built.

The tree now holds the rule table, the stick compiler, the 5.04 um template,
mcml_bias, mcml_buf_x1 and the three fill cells with their schematics, LEF and
sign-off configuration, and the constraint benches with their session runner
and checker, and the sizing loop that chose the unit branch. DR-6 is closed
by the sign-off of two-row arrays, DR-12 by the rule-table tests, DR-4 by the
resistor-corner swing rows, DR-2, DR-8 and DR-10 by the sizing loop and its
tests, and DR-5 and DR-7 by the routed block with its fill step and rail
check. DR-1 and DR-3 are covered where the parts exist, and their rows in
``signoff/pending`` hold the rest.

.. list-table:: Findings DR-1 to DR-12
   :header-rows: 1
   :widths: 6 18 8 28 26 14

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - One bias point cannot serve cells that are sized one at a time.
     - serious
     - A latch with a 0.65 um tail on a 0.26 um diode carries about 0.4 of
       its current and swings about 0.12 V. Loads one W step apart swing
       0.233 V and 0.384 V at the same VRFP.
     - The library is built on a unit branch chosen once on the buffer.
       Cells use whole multiples of the unit, and mcml_bias holds one unit
       diode and one unit replica.
     - ``tests/test_unit_multiple.py`` (every committed sizing against
       ``cells/unit.toml``, with a planted tail one W step off, a load of
       another length and a drive of 1.5). The unit comes from the sizing
       loop (``best_tail/loop.py``). The shared-rail bench
       (``benches/mcml_shared_rails.sp``) holds mcml_bias with mcml_buf_x1,
       mcml_and2_x1 and mcml_xor2_x1 on one pair of rails at the nine
       corners; mcml_xor2_x1 swings 0.2651 V at sf, so
       ``plan:review:DR-1`` stands.
   * - DR-2
     - The load search keeps VRFP values that the OTA cannot reach.
     - serious
     - Kept loads need VRFP of 0 to 0.11 V at tt, but the OTA stops near
       0.40 to 0.45 V (0.38 to 0.43 V at ss). The load then passes a third
       of the tail current or less and the replica loop opens.
     - The bias bench measures the locked VRFP range at every corner, and a
       load must sit 50 mV inside it. A two-stage OTA may widen the range.
     - The rows ``bias_vrfp_margin``, ``bias_vrfp_locked_low`` and
       ``bias_vrfp_locked_high`` of the bias bench
       (``benches/mcml_bias_bench.py``) at all nine corners, and
       ``tests/test_bias_bench.py`` (margin to the nearer end). The load
       stage of the sizing loop keeps only loads whose VRFP lies 50 mV inside
       the measured range (``tests/test_search.py``, a load just inside and
       just past each end), and the layout stage simulates each drawn point
       again with the real mcml_bias, in the CI smoke run too.
   * - DR-3
     - Current left in the OFF branch and driven inputs pull the swing below
       0.27 V.
     - serious
     - At 0.975 per level a two-level XOR2 swings 0.271 V on ideal inputs,
       0.258 V behind another two-level cell and 0.243 V at the end of a
       chain.
     - VOH and VOL are measured, and every figure is judged on a driven cell
       with the real bias. Liberty thresholds come from the measured levels,
       and an edge that does not cross fails characterisation.
     - The rows ``swing_y`` and ``swing_y_n`` of
       ``benches/mcml_buf_x1_dc.sp`` (the buffer driven by two buffers
       and loaded by four, on the extracted mcml_bias), and the rows
       ``and2_chain_swing`` and ``xor2_chain_swing`` of the four-stage chain
       benches of mcml_and2_x1 and mcml_xor2_x1 at tt and ss. The XOR2 chain
       ends at 0.2510 V at ss, so ``plan:review:DR-3`` stands.
       ``tests/test_characterise.py`` fails an edge 5 mV short of a slew
       level, and ``tests/test_trees.py`` holds stage 3 of the XOR2 chain at ss
       to (2f - 1)^2 x I x R, computed by the test from the stage's probed
       currents and the load's own drop.
   * - DR-4
     - The swing follows the sheet resistance of a single rppd resistor.
     - serious
     - The swing is 0.267 V at res_bcs and -40 C and 0.337 V at res_wcs and
       125 C, both outside the window before any other error.
     - IREF is a reference voltage across an rppd of the same width as Rsw.
       The ss corner carries res wcs and ss_cold carries res bcs.
     - The swing rows at ss (res wcs, 125 C) and ss_cold (res bcs, -40 C),
       0.286 V and 0.291 V, and the ``bias_replica_swing`` row at every
       corner, with IREF modelled as ``vref`` across twenty rppd segments
       of the swing resistor's size.
   * - DR-5
     - Empty sites in a row cut the Metal3 bias rails.
     - serious
     - The kit's 3.78 um fillers do not fit the 5.04 um row. A cell between
       two gaps with no Metal4 strap has floating VRFN and VRFP, and block
       LVS splits both nets.
     - mcml_fill_1, _2 and _4 carry all four rails, the well and the taps.
       The block script fills every empty site before routing.
     - ``signoff run`` on ``signoff/mcml.toml``: drc and abutment of the
       fill cells, the routed check of the block in ``flow/block/`` (DRC,
       and LVS with one VRFN and one VRFP net), and the fault
       ``block_no_fill``, whose patch drops the fill step and makes block
       LVS fail.
   * - DR-6
     - NWell kept half its spacing from the cell edge leaves a notch between
       rows.
     - serious
     - NW_b is 0.62 um, more than the 0.48 um site. A row-0 boundary at
       x = 4.80 um and a flipped row-1 boundary at 4.32 um leave a 0.14 um
       gap in the shared well.
     - NWell runs to both side edges and across the VDD rail. Half spacing
       is kept only for layers whose rule is below one site. The template
       is drawn this way.
     - ``signoff run`` drc and lvs of ``mcml_array_two_row_0``, ``_1`` and
       ``_2`` (two rows of mcml_buf_x1 with fill, the upper row flipped and
       its boundaries offset by 0, 1 and 2 sites, built by
       ``best_tail/arrays.py``)
   * - DR-7
     - A full row overloads its Metal1 rail.
     - serious
     - At 19 to 38 uA per gate a 32-gate row draws 0.61 to 1.22 mA from a
       0.44 um rail rated 0.44 mA. Fed from one end over 154 um it drops 14
       to 29 mV, and the far tail loses up to 29 % of its current.
     - Metal4 straps stand at most 50 um apart and mcml_bias sits mid-row.
       Rail current and drop are recorded from the committed sizings. R2-6
       below shows that the fixed spacing is not enough.
     - The row bench ``benches/mcml_row.sp`` (spec row ``row_far_swing``),
       the rail figures in ``reports/budget.md``, and
       ``best_tail/rails.py`` on the routed DEF in ``make block``, with its
       tests in ``tests/test_rails.py``.
   * - DR-8
     - The search counts and the CI smoke run have no bound.
     - serious
     - The DC stage alone is 9,044 to 57,456 points per corner for one cell
       and up to 409,374 for two-level cells. Three corners on two cores take
       about 33 minutes against a 5-minute row.
     - Points are counted from the stage plan before any simulation and each
       stage has a hard cap. The smoke run uses a sub-grid fixed in code.
     - ``tests/test_search.py`` (each stage counted from the grid, a plan
       at each cap and one point past it, the layout caps) and the smoke run
       of ``make test``, which prints its counts and times.
   * - DR-9
     - The inverter in mcml_m2c_x1 never sees a low input.
     - serious
     - One MCML level keeps the inverter input between 0.9075 and 1.1925 V.
       Its NMOS is then always on and Y stays low. A mirror-loaded stage alone
       reaches only about 0.64 V.
     - NMOS source followers shift A and A_N down ahead of a mirror-loaded
       pair, whose output drives the inverter.
     - ``plan:review:DR-9``
   * - DR-10
     - A figure without a value stops the whole session.
     - serious
     - At 256 uA on a 0.30/0.26 um pair Av is 0.3 to 0.6. There is no
       unity-gain point, NM has no value and the session of that corner ends
       at the first such point.
     - Benches print a flag beside each conditional figure and the loop
       records the point as failing with its reason. A missing figure
       without its flag, a garbled line or a truncated output still fails.
     - ``tests/test_bench.py`` (a session that goes on past a figure with
       its flag at 0, a garbled line, a missing figure and a truncated
       output), ``tests/test_constraints.py`` (an undefined figure fails its
       row with a reason) and ``tests/test_hand_checks.py`` (``nm_defined``
       and ``delay_ps_defined`` at a tail current too low for gain), and
       ``tests/test_search.py`` (a session at 256 uA on a 0.30/0.26 um pair
       whose NM fails for want of a unity-gain point while the next point
       is measured).
   * - DR-11
     - The characterisation and CI budgets do not close.
     - moderate
     - About 1,200 transients per corner must each finish in 0.5 s to fit
       10 minutes on 2 cores, and no time per run was measured. The rows
       summed to 58 of 60 minutes.
     - Each CI row is a count times a measured time. Setup and hold tables
       are 3 by 3, the mux2 fault rebuilds its own cell, and 15 minutes are
       kept in reserve.
     - ``plan:review:DR-11``
   * - DR-12
     - The rule names in the architecture are not the keys of the kit's
       rule file.
     - moderate
     - The architecture wrote Act.a and M2.b, but the kit's keys are Act_a,
       and Metal2 to Metal5 share Mn_* (Via2 to Via4 share Vn_*). A lookup
       by the old names finds nothing.
     - The rule table keeps the kit's keys.
     - ``tests/test_rules.py`` (a missing key and a garbled file fail, and
       Mn_a is found for Metal3)

Second review
-------------

Six further cases came from a second review of the best-tail architecture
(issue 8, "Cases from a second review of the plan"). Each case was judged
against the architecture as written. All six hold. R2-4 and R2-6 understate
the problem, and R2-2 needs a different limit for the converters than the one
suggested.

The numbers are the second review's own estimates. Their arithmetic was checked
again, and the load-gate capacitance in R2-4 was worked out from the oxide
thickness in the kit's PMOS model. No simulation was run for any of them. None
of the parts concerned is built yet. Every row is held by a pending row, and
the fix column gives the rule that the part must meet once it is built.

.. list-table:: Cases R2-1 to R2-6
   :header-rows: 1
   :widths: 6 18 8 30 26 12

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - The transparent latch that ends the arbiter PUF answers 1 whichever
       path wins.
     - serious
     - Both paths start low and a rising edge reaches D by one path and CLK
       by the other. If D wins, Q = 1. If CLK wins, the latch opens with
       D = 0, D then rises while it is transparent and Q = 1 again. Falling
       edges or a crossed CLK pair would decide the race, and both cost
       nothing in MCML. D still enters an upper pair and CLK the lower pair,
       however, and the difference in their setup delay biases every response.
     - The chain ends in an arbiter whose two inputs drive equivalent
       devices, so that exchanging the two paths inverts the response. The
       slice states which edge it launches. A slice bench applies small,
       equal skews in both arrival orders at every corner and must see
       opposite responses. We propose 5 ps; the specification has no such
       limit yet.
     - ``plan:review:R2-1``
   * - R2-2
     - Nothing limits the supply current, although a steady supply current
       is the reason for the library.
     - serious
     - In mcml_and2_x1 the current passes two stacked pair devices with B
       high and one with B low. The tail drain voltage, and with it the tail
       current, depends on the data and dips while the inputs cross. The
       supply-current bench gates nothing, and a 5 % shift in mean current or
       a 30 % dip passes every row. These two values are examples of what
       passes and were not calculated. mcml_m2c_x1 is more exposed because
       of its CMOS inverter.
     - Every cell with inputs gets [[spec]] rows on the supply-current bench
       (seed 1, 64 vectors) at every corner, limiting the difference in mean
       current between vectors and the peak-to-peak ripple. We propose 2 %
       and 10 % of the mean; the specification has no such limits yet. The
       converters cannot meet the
       same limits, because their CMOS stages draw a charging pulse on every
       edge by design. Their ripple and mean difference must stay below
       those of sg13g2_buf_1 on the same bench.
     - ``plan:review:R2-2``
   * - R2-3
     - No fast, skewed or high-supply corner is simulated.
     - serious
     - The corners are tt, ss, ss_cold and two near-threshold points,
       although mos_ff, mos_sf and mos_fs are named. In mcml_m2c_x1 a PMOS
       pair after NMOS followers reaches a high level of about
       VDD - 0.3 V - VgsN + VsgP. At ss and 1.08 V (both about 0.58 V) that
       is 0.78 V against an inverter trip near 0.54 V. At sf (0.60 V and
       0.42 V) it is 0.60 V while the trip rises to about 0.6 V, so Y can
       stick. The architecture does not say that the pair is PMOS, but an NMOS pair
       after the followers would need its source near
       1.08 - 2 x 0.58 = -0.08 V. Liberty has no fast corner for hold.
     - Corners ff, sf and fs are added at 1.08 V and 1.32 V, each at -40 C
       and 125 C, for every cell and mcml_bias. A fast Liberty corner (ff,
       1.32 V, -40 C) serves hold checks. mcml_m2c_x1 must reach 0.9 VDD and
       0.1 VDD at each of them. The budget rows are recounted with the new
       corners.
     - ``plan:review:R2-3``
   * - R2-4
     - The architecture promises a stable bias loop up to a full block but measures
       stability nowhere.
     - serious
     - The cell fixture holds about seven cells, and VRFP drives 14 load
       gates there. A block of 500 buffers has 1,000 load gates, 71 times as
       many, plus rails and straps, and an OTA compensated at its first
       stage can ring there. The case takes 2.1 fF per gate (30 fF for 14),
       which sits near the bottom of the load grid. With the 1.97 nm oxide
       of the kit's PMOS model a load gate holds 1.4 fF at 0.30 by 0.26 um
       and 23 fF at 1.99 by 0.65 um. The block may therefore present up to
       23 pF and not 2 pF.
     - The architecture states the largest rail load in gates and in farads.
       mcml_bias gets rows for phase margin, settling after a load step and
       start-up, each at one gate and at the largest load and at every
       corner. We propose a phase margin of at least 60 degrees; the
       specification has no such limit yet.
     - ``plan:review:R2-4``
   * - R2-5
     - The noise-margin row can be met by the better side alone.
     - moderate
     - Vug is taken from the smaller side. With unity-gain points at
       +0.15 V and -0.20 V, NM = 0.3 - 0.15 = 0.15 V passes the 0.12 V
       limit while the other side has 0.3 - 0.20 = 0.10 V. NM also uses the
       nominal 0.3 V. A driver that swings 0.27 V leaves 0.03 V less
       margin than reported. The case's numbers are right.
     - NM is the smaller of the two margins. It uses the larger magnitude of
       Vug and the driver swing measured at the same corner. The limit stays
       at 0.4 of the nominal dV (0.12 V). This definition is written into
       the description of the nm row of the sign-off limits.
     - The nm row of ``benches/mcml_buf_x1_dc.sp`` on the extracted buffer
       with the real bias, at the eight DC corners (0.122 V at sf, the
       least, in the sign-off run of the sizing loop's unit).
   * - R2-6
     - Straps fixed at 50 um can overload the shared Metal1 rails.
     - serious
     - 70 ps into about 20 fF at 0.3 V needs 0.69 x 0.3 V x 20 fF / 70 ps
       = 59 uA, and the next grid value is 64 uA. Rows flip about their
       rails, so each rail feeds two rows. 20 cells between straps draw
       1.28 mA, which is 0.64 mA beside each strap when fed from both ends,
       against 0.44 mA. The arithmetic is right. The case does not say
       whether the 20 cells count both rows. If they count one row, the
       segment draws 2.56 mA and 1.28 mA flows beside each strap. The
       estimate of about 20 gates at 20 uA in the best-tail architecture
       (section "Routed block") also counts one row.
     - Strap spacing is derived from the committed cell currents, counting
       both rows on each rail. At 64 uA a segment fed from both ends holds
       at most 13 cells over the two rows. The block fails when any rail
       segment carries more than the kit's density allows (1 mA/um, which
       is 0.44 mA for the 0.44 um rail).
     - ``python -m best_tail.rails spacing`` derives the pitch from the
       cells' measured currents at the nine 1.2 V corners, and the block
       flow writes the pitch it used to ``build/block/straps.txt``.
       ``best_tail/rails.py check`` fails the block past 0.44 mA.

Review of the revised plan
--------------------------

The cases R2-1 to R2-6 were taken into the best-tail architecture, which now
has nine 1.2 V corners, NM from both sides with the driver's measured swing,
supply rows judged against a kit cell, a 4 pF bound on each bias rail with
stability and settling rows, a symmetric arbiter for the PUF and a rail-current
check. The proposed limits of R2-1, R2-2 and R2-4 were replaced there by the
specification's own: skews of 5 ps and 20 ps in both orders, a supply ripple of
-20 dB against sg13g2_buf_1 with a 2 % mean step, and a phase margin of at
least 60 degrees.

The revised plan was read once more against the requirements and found the
nine faults below. DR-13 and DR-14 rest on short pre-layout ngspice runs with
an ideal tail source and no wiring. The others are worked from the plan's
numbers. Each fix is now part of the best-tail architecture. Where the part
that carries the fix is not built, the row of ``signoff/pending`` that holds
it is named.

.. list-table:: Findings DR-13 to DR-21
   :header-rows: 1
   :widths: 6 18 8 28 26 14

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-13
     - With a one-stage OTA no buffer on the grid reaches the delay target.
     - serious
     - With VRFP held at 0.45 V or more, the widest load (1.99/0.26 um)
       swings 0.30 V at about 10 uA at ss_cold, and bcs resistors put IREF
       11 % above tt there. At 10 uA the smallest pair has an FO4 delay of
       187 to 199 ps against 72 ps at tt and 113 ps at ss, so the loop's
       transient stage dropped every point.
     - A two-stage OTA with a common-source output takes VRFP down to
       0.15 V. VRFP is the dominant pole, set by a MOS capacitor in
       mcml_bias. The locked range and the chosen unit's 50 mV margin are
       bias rows. Points past t_required are kept and marked, and the delay
       row stands pending with the fastest point when none meets it.
     - Rows ``bias_vrfp_margin``, ``bias_vrfp_locked_low`` and
       ``bias_vrfp_locked_high``, and the loop's table
       ``reports/mcml_buf_x1_search.csv``, whose points all stay past
       t_required. ``plan:review:DR-13`` holds the locked low end, which
       reaches 0.15 V only at the cold corners.
   * - DR-14
     - A limit of 10 % peak-to-peak ripple over the mean fails on a plain
       buffer.
     - serious
     - A buffer at 10 uA on the FO4 bench draws 9.71 to 12.16 uA (24.5 %)
       with a wide load and 9.62 to 11.69 uA (20.7 %) with a narrow one.
       Input edges couple through the gate-drain capacitance of the pair, so
       neither current nor size brings the ripple under 10 %.
     - The gated row compares the peak-to-peak supply current with that of
       the nearest kit cell on the same bench and corner (-20 dB or less).
       The ratio to the mean is a stretch row. The mean step keeps 2 %.
     - Rows ``supply_ripple``, ``supply_mean_step`` and
       ``supply_ripple_raw`` at tt, ss, ff and ff_hot, pending under
       ``mcml:spec:*`` until the supply bench exists.
   * - DR-15
     - Nine corners on every row break the CI budget.
     - serious
     - Characterisation at 4 minutes a corner takes 12 minutes for three
       corners, and nine one-thread sessions of the smoke run take five
       rounds on two cores instead of two.
     - Each row names its corners. tt and ss carry every row, the cold and
       skewed corners the DC rows and levels, ff the DC and supply rows and
       ff_hot the supply rows, the rail current and (since DR-36) NM, CMRR
       and VSR. The smoke run uses tt and ss.
     - The ``corners`` lists of ``signoff/mcml.limits.toml``, and the
       sign-off time with every corner in ``reports/budget.md``.
   * - DR-16
     - The arbiter is loaded on one side, so a 5 ps skew gives one answer.
     - serious
     - The response is read from one gate. With P1 leading by 5 ps, gate 1
       still loses once its extra load exceeds 0.97 fF at 40 uA (0.24 fF at
       10 uA), and both orders give the same answer.
     - Both outputs drive an mcml_m2c_x1 with the same load. The skews are
       applied at the arbiter's inputs on the extracted slice.
     - ``plan:review:DR-16``, until the slice skew bench runs at 5 ps and
       20 ps in both orders at tt and ss.
   * - DR-17
     - mcml_m2c_x1 cannot meet a 2 % mean step.
     - serious
     - A rising output edge draws C_L x VDD, 12 fC for 10 fF at 1.2 V, which
       is 6 uA over a 2 ns vector. On a mean of about three units that is
       20 % at 10 uA and 5 % at 40 uA.
     - The converter's ripple is held to that of sg13g2_buf_1 on the same
       bench (0 dB), and its mean step is reported without a limit.
     - ``plan:review:DR-17``, until the m2c supply bench runs.
   * - DR-18
     - Rail current is taken at the wrong corner and as a uniform load.
     - minor
     - rppd rises with temperature, so the cold bcs corners carry about 3 %
       more tail current than ff_hot. A 0.8 mA load next to one strap puts
       0.70 mA there, where the half-segment rule gives 0.40 mA.
     - ``best_tail/rails.py`` places each cell's current at its position,
       solves the divider between straps and takes the largest current over
       the corners.
     - ``tests/test_rails.py``: a uniform and a clustered segment just
       inside and just past 0.44 mA, the worst corner and rail picked in
       both orders, and the divider against ngspice on a resistor ladder.
   * - DR-19
     - The fallback netlists are compared with a generator that is missing.
     - minor
     - Where Hdl21 does not install there is no Hdl21 netlist to compare
       with, so the equality test cannot run.
     - The jinja2 output is compared with the committed schematics, which
       Hdl21 wrote.
     - ``tests/test_netlist.py``
       (``test_jinja2_schematic_equals_the_committed_one``), run with and
       without Hdl21.
   * - DR-20
     - Supply benches are undefined for the converters, the bias and the
       fills.
     - minor
     - Two drivers of its own kind cannot be built for c2m or m2c, and the
       bias and fill cells have no logic.
     - c2m is driven by sg13g2_buf_1 and loads four buffers. m2c is driven
       by two buffers and loads four sg13g2_buf_1 inputs. Bias and fills
       carry no supply rows. Ripple is compared as peak-to-peak currents.
     - ``plan:review:DR-20``, until the converters and their decks exist.
   * - DR-21
     - A toggle rate taken at an absolute 0.27 V reads zero at a marginal
       corner.
     - minor
     - For a single-pole output the half-period needed is
       2 tau atanh(0.27/swing), which is 2.9 tau at 0.30 V, 4.0 tau at
       0.28 V and unbounded at 0.27 V.
     - The rate is taken at 90 % of that corner's own DC swing.
     - ``plan:review:DR-21``, until the toggle-rate bench of
       ``make corners`` exists.

Review of the built parts
-------------------------

The design review of the architecture, third round, came after mcml_bias, the
sizing loop, the Liberty views and the routed block had landed. It found six
faults, DR-22 to DR-27. Its numbers were measured at that review on a clean
clone of main, and not by a separate reader. Where the review ran a case a
second time, the failing case says so.

DR-22 and DR-23 were fixed first. The unit search over the two-level trees
came next: DR-27 is covered by it, and DR-24 and DR-26 are judged by it, but
no unit that the tail stage allows meets every tree, so their rows in
``signoff/pending`` stay with the measured values. DR-25 leaves the delay
limit as it stands.

.. list-table:: Findings DR-22 to DR-27
   :header-rows: 1
   :widths: 6 18 8 28 26 14

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-22
     - The Liberty thresholds are written as a share of VDD and not of each
       pin's levels.
     - serious
     - The mid-swing was written as 87.46 % of VDD. Signoff applies an
       input threshold to the input's stated levels, so its input reference
       sat at 1.1624 V of 0.9 to 1.2 V, and its output reference at 1.05 V.
       The tables agreed with signoff only because each delay started near
       the top of the input edge. At an 800 ps input slew the delay is
       -199 ps, and a chain of these cells would not meet at one level.
     - Thresholds are 50 %, 20 % and 80 % of each pin's own levels: the
       stated levels for MCML inputs, the measured VOL and VOH for MCML
       outputs, and 0 and VDD for CMOS pins. This is how signoff reads a
       pin with stated levels.
     - ``signoff run`` arcs on the tables characterised again at tt, ss and
       ff, and ``tests/test_characterise.py``, which fails on a negative
       delay in any table.
   * - DR-23
     - The leakage of the bias is counted as the cell's.
     - serious
     - The fixture fed mcml_bias from the cell's VDD, so signoff's leakage
       items read 75.2 uW at tt where the buffer's tail draws 13.5 uW. With
       the bias and its IREF copy on a source of their own,
       ``signoff run --only arcs`` on the same build passes every leakage
       item.
     - The ``[library]`` fixture in ``signoff/mcml.toml`` gives mcml_bias
       and its IREF copy a supply source of their own. The leakage items
       then hold the cell alone, and the rail check counts the bias current.
     - The leakage and energy items of ``signoff run`` arcs at tt, ss and
       ff.
   * - DR-24
     - At the unit chosen on the buffer alone the two-level trees fail
       their DC rows.
     - serious
     - At ss, with VRFN 0.711 V and VRFP 0.311 V from the extracted
       mcml_bias, an AND2 tree before layout swings 0.264 V on the output
       that is pulled down through two devices, and its upper input has an
       Av of 1.36. The buffer at the same bias swings 0.294 V with an Av of
       1.45. The stacked branch loses about 4 % of its current, and the load
       turns that into 12 % of swing.
     - The unit search judges its DC rows on the two-level trees as well as
       on the buffer (see DR-26). Moving the bias point alone cannot serve
       both cells. At ss the driven buffer swings 1.21 times as much as the
       driven AND2 for every VRFP from 0.305 to 0.320 V, and the swing
       window (0.27 to 0.33 V) allows a ratio of only 1.22.
     - The unit search's table, ``reports/mcml_buf_x1_search.csv``, with
       every tree's rows at the eight DC corners. No unit that the tail
       stage allows meets them, and ``plan:review:DR-24`` and the
       ``plan:unit`` rows in ``signoff/pending`` hold the values. The DC rows
       of mcml_and2_x1 as a drawn cell wait for it.
   * - DR-25
     - No point of the grid can meet the delay target.
     - serious
     - An Av of 1.4 at a 0.3 V swing needs a gm/Id of at least 9.3 per volt
       in the pair. On the specification's grid, no point that meets every
       DC row at the eight DC corners is faster than 353 ps at tt before
       layout, against a t_required of 72 ps.
     - No change to the limit. The delay rows stay pending with the fastest
       measured point, and the loop keeps the points past t_required.
     - The rows ``mcml:spec:delay_tt`` and ``mcml:spec:delay_ss`` in
       ``signoff/pending``, with the fastest point: 381.4 ps at tt and
       440.6 ps at ss after layout (``reports/mcml_buf_x1_search.csv`` and
       the sign-off run). Each new cell reports its own fastest feasible
       point.
   * - DR-26
     - The lower level of a two-level cell leaks at 125 C.
     - serious
     - An AND2 tree at the buffer's unit at ss (1.08 V, 125 C, VRFN
       0.711 V, VRFP 0.311 V), driven by two AND2 at 1.0756 V and 0.8143 V
       and loaded by four, has its ON lower device in triode with 60 mV
       across it. The OFF device sees 0.30 V of gate drive, and the lower
       level carries 0.950 of the tail current (0.951 with a 1.99/0.26 um
       lower pair, 0.902 at L = 0.39 um). sf and fs give 0.952. The latch's
       hold pair carries 0.966, and its held swing with D opposing is
       0.241 V. A second run with the same levels gave 0.950 for the lower
       level and 0.990 for the upper.
     - The unit search judges the buffer and the trees of every two-level
       cell, each driven by its own kind, at the eight DC corners, and
       keeps only the units that all of them meet. The unit current is
       expected to fall to about 5 uA, where the lower level carries 0.976
       before layout. A source follower ahead of the lower inputs does not
       fit at 1.08 V: its Vgs of 0.5 to 0.6 V at ss_cold leaves the tail no
       headroom.
     - ``tests/test_trees.py`` drops today's unit for the lower-level VSR
       of the AND2 tree at ss, and the search's table holds every tree's
       VSR. The unit cannot fall to 5 uA, because the tail stage finds no
       tail below 11.31 uA that copies the diode within 1 %, so
       ``plan:review:DR-26`` stays in ``signoff/pending``. The VSR rows of
       the two-level cells wait for the cells.
   * - DR-27
     - The plain AND2 is lopsided.
     - serious
     - In the plain AND2 the B device drains into the source node of the
       upper pair (0.57 V) and B_N straight into Y (0.93 V). At tt with A
       held on, the output balances at B - B_N = +29 mV, and the gain falls
       to 1 at -0.133 V and +0.182 V. NM of input B is then 0.118 V with an
       ideal 0.3 V driver and 0.095 V behind its own kind, and no lower pair
       on the grid meets both Av and NM. A second run gave the same offset
       and unity-gain points.
     - A balanced AND2: an always-on NMOS of the upper pair's size, gate at
       VDD, in series with B_N. The offset falls to 0 mV and the unity-gain
       points to -0.152 V and +0.152 V at tt (NM 0.148 V). NM is judged on
       every input of every cell, on both sides.
     - The balanced tree is the AND2 of the cell table, and the unit search
       judges NM on every input of every tree on both sides.
       ``tests/test_trees.py`` holds the plain tree failing NM of input B at
       tt (0.0997 V with its own kind) and the balanced one meeting it.

Review of the revised plan
--------------------------

The fourth round came after the two-level cells had landed. It found six
faults, DR-28 to DR-33, from measurements at that review on a clean clone of
main and from one reviewer of the revised plan. The cases of DR-29 and DR-31
were run a second time from the reviewer's decks, and the new bias bench
repeats both: on the schematic of the old mcml_bias at 5.66 uA it reads
31.2 degrees at ff, 50.8 at tt and 43.9 at ss_cold by double injection, and
the replica swing spans 0.290 to 0.337 V.

DR-29, DR-30 and DR-31 are fixed in mcml_bias and its bench. DR-28, DR-32 and
DR-33 change the sizing loop: its stages and the move of Iu are built, and
the rows of DR-28 and DR-32 stand in ``signoff/pending`` until the full study
moves the unit and every cell is rebuilt there.

.. list-table:: Findings DR-28 to DR-33
   :header-rows: 1
   :widths: 6 18 8 28 26 14

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-28
     - A tail bound that no figure needs holds the unit where no tree fits.
     - serious
     - The tail stage kept only tails whose copy of the diode carried Iu
       within 1 % at tt. Below 11.31 uA the copy carries more (1.0112 at
       9.51 uA with 0.30/0.65 um), so no smaller unit reached the pair
       stage, and at 11.31 uA every tree swings 0.248 to 0.265 V at ss, sf
       and fs. Without the bound, the units at 4.76, 5.66 and 6.73 uA met
       every DC row of the AND2, XOR2 and MUX2 trees at the eight DC
       corners before layout.
     - The tail stage keeps saturation at ss_cold and CMRR and records the
       copy ratio without bounding it. The swing reference's copy is
       cascoded (DR-30). The resistor row of mcml_bias holds the Rsw of the
       lowest unit that the trees stage keeps, and the latch is judged at
       the best of a few hold-to-D width ratios.
     - The resistor row: a reference string of forty-eight segments and a
       swing resistor of twenty-four fed by two copies of Iu, so that
       4.76 uA needs 2.33 um each in a row that holds 2.8 um, and
       ``tests/test_sticks.py`` draws mcml_bias at that unit. The tail
       stage's cases in ``tests/test_search.py`` (the 9.51 uA tail kept, a
       tail out of saturation at ss_cold and one at CMRR under 20 dropped),
       the latch's hold ratios in ``tests/test_trees.py``; the unit itself
       moves with the full study, and ``plan:review:DR-28`` holds it.
   * - DR-29
     - The replica loop loses its phase margin at a low unit current.
     - serious
     - The replica node is the loop's second pole, at dV / Iu (53 kOhm at
       5.66 uA). On the schematic at 5.66 uA with one buffer on the rails
       the loop has 31.2 degrees at ff, 50.8 at tt and 43.9 at ss_cold,
       against 61.8 at ff at 11.31 uA.
     - An ``rppd`` resistor in series with the MOS capacitor on VRFP: three
       segments of the swing resistor's size, so the zero follows 1 / Iu
       with no sizing of its own (3.34 kOhm at 5.66 uA, 1.67 kOhm at
       11.31 uA).
     - The bias rows at the nine corners on the extracted cell in every
       sign-off run, and the rows at 5.66 and 4.76 uA in the note on
       mcml_bias, from ``benches/mcml_bias_study.py``.
   * - DR-30
     - The swing reference carries the copy error of a short tail.
     - serious
     - Rsw is fed by a copy of the unit tail under a pair copy, whose VDS
       differs from the diode's. With the 0.30/0.26 um tail at 5.66 uA that
       copy carries 1.060 of IREF at tt, 1.126 at ff and 0.939 at ss_cold,
       and the replica swing spans 0.290 to 0.337 V.
     - The copy is cascoded, with its cascode's gate at VRFN plus the
       cascode's own VGS from a diode stack of the unit tail and the cascode
       fed through a PMOS mirror by a copy of Iu. Two such copies feed a swing resistor
       of twenty-four segments. At 5.66 uA the replica swing spans 0.286 to
       0.301 V over the nine corners on the schematic.
     - The replica-swing row at the nine corners, and
       ``tests/test_bias_checks.py``, which measures the copy's current
       against IREF in a second deck (within 2 % at tt, ff, ff_hot and fs;
       at the 1.08 V corners at 11.31 uA it carries 0.954 to 0.980,
       ``plan:test:bias_copy_slow_cold``). The
       trees stage judges each unit on this swing branch
       (``best_tail.search.replica_bias``).
   * - DR-31
     - The bias bench reads the phase margin high.
     - serious
     - A single series voltage at the OTA's input on the replica node is
       exact only while the node behind the break has far the higher
       impedance. At 5.66 uA it read 67.2, 63.8 and 52.6 degrees at tt,
       ss_cold and ff where the loop has 50.8, 43.9 and 31.2, and 71.9 at ff
       at 11.31 uA where the loop has 61.8.
     - Double injection at the same break, a voltage and then a current,
       combined as Middlebrook's T, with the margin read where the gain
       first falls through 0 dB.
     - ``tests/test_bias_bench.py`` holds the reader against written
       two-pole responses in both orders of the poles, one that rises
       through 0 dB again, the combination against a known loop and
       impedance ratio, and garbled and missing AC output.
       ``tests/test_bias_checks.py`` compares the margin with the overshoot
       of a small step on the same bench.
   * - DR-32
     - Neither CI nor the layout stage sees the bias at a new unit.
     - moderate
     - The smoke grid holds 9.51, 11.31 and 13.45 uA with tail lengths of
       0.52 and 0.65 um, so with the kept units at 4.76 to 6.73 uA and
       L = 0.26 um it ends at a nearest miss and never draws the longer Rsw,
       and the layout stage runs no bias bench.
     - The smoke grid holds the chosen unit's current and tail length and
       their neighbours, and the layout stage runs the bias bench at tt and
       ss.
     - The layout stage's bias rows in ``tests/test_loop.py``
       (``test_bias_figures_are_read_and_judged``); the smoke grid moves
       with the unit, and ``plan:review:DR-32`` holds it.
   * - DR-33
     - A re-size by current leaves the kept units.
     - moderate
     - The layout stage's move of Iu takes one step down wherever a tail
       exists; from 4.76 uA it would move to 4.0 uA, which the trees stage
       dropped.
     - A move of Iu goes only to a unit that the trees stage kept.
     - ``tests/test_loop.py``
       (``test_a_move_of_the_current_goes_only_to_a_kept_unit``), on kept
       sets with a gap below, a gap above and none in either direction.

Findings after the landings
---------------------------

These came from sessions that measured the landed cells, each written up
with its runs in the commit that closed it.

.. list-table:: Findings DR-34 to DR-36
   :header-rows: 1
   :widths: 6 18 8 28 26 14

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-34
     - The two-level DC decks drove each input through one cell.
     - moderate
     - With two, the XOR2's NM is 0.1176 V at sf.
     - Two drivers. Three repairs failed, so the miss stands.
     - ``mcml:spec:xor2_nm``
   * - DR-35
     - The bias note claimed more than holds.
     - minor
     - Mismatch moves a cell's swing out of its window, and a step down of
       IREF settles past 200 ns at ss, sf and fs.
     - The note states its conditions.
     - the note "mcml_bias"
   * - DR-36
     - NM, CMRR and VSR were not judged at ff_hot.
     - minor
     - There the buffer's NM is 0.1159 V and the overall VSR 0.933 (AND2)
       and 0.934 (XOR2).
     - The rows hold at ff_hot. Three repairs failed.
     - ``mcml:spec:nm``, ``mcml:spec:and2_vsr``, ``mcml:spec:xor2_vsr``
