Design review findings
======================

strecov characterises the recovery, removal and minimum pulse width of sky130_fd_sc_hd flops and a latch with ngspice, and its design was checked against worked cases before it was built. Each row of the table below gives a failing case found in that review, its severity, the fix or the reason there is none, and the test or run that covers it. Rows R1 to R15 come from the review of the architecture, S1 and S2 from a second review of the revised design with the written library on extracted netlists, T1 to T5 from a review of the revision made after the six cells were characterised at tt, U1 to U3 from a review of side-state constraints tried in OpenSTA 3.1.0, V1 to V4 from a review of the first five corners that ran independent benches against the written tables, W1 to W5 from a review of the plan revision that followed it, X1 to X5 from a review of the revision that made the boundary search independent of its seed and laid out the guard-band of dfrtp_1, and D1 and D2 from direct runs between the grid points of the delay tables.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``alter delvto`` overwrote the delvto that the kit sets on each instance instead of adding to it. The ss, -55 C shifts (+62.2 mV on a 0.42/0.15 nfet_01v8, -100.6 mV on pfet_01v8_hvt) and the tt geometry term of pfet_01v8_hvt (-10 to -14 mV) were lost, and a nominal job after a sample on the same worker kept the sample's shifts.
     - high
     - The nominal delvto of each instance and the special_nfet model values are read after the load. Each job, nominal ones included, writes nominal plus shift for all devices, with the whole vector in the cache key and the scale taken as the model at random term one less the model at zero.
     - ``tests/test_bench.py::test_nominal_after_shift_equals_fresh_load`` runs nominal, shifted and nominal jobs on one worker and compares them with a fresh load, and ``tests/test_mismatch.py`` does the same with the special_nfet_01v8 model shifts of a read-back sample. ``tests/test_mismatch.py::test_zero_shift_at_ss_n55_keeps_the_kit_thresholds`` checks that a zero shift at ss_n55C_1v60 leaves every delvto as loaded (+62.2 mV on a 0.42/0.15 nfet_01v8), and ``tests/test_mismatch_scale.py`` compares the scale with a hand calculation.
   * - R2
     - With RESET_B released 5 ns before the closing edge, dlrtn_1 is transparent and Q rises 4.9 ns ahead of the edge, so there is no clock-to-Q pushout reference and no bracket is found. A high GATE_N pulse cannot fail, and a rising_edge delay arc never moves Q.
     - high
     - Launching and closing edges come from the cell table. Latch pushout is taken on the release-to-Q and D-to-Q delays against a release well inside the open phase, only the low GATE_N pulse is measured, and the GATE_N arc is falling_edge.
     - dlrtn_1 is characterised at tt on both netlists with a bracket at every point (``tests/test_data.py``). ``tests/test_direct.py`` compares its recovery under both criteria and its GATE_N low pulse with direct ngspice runs on each side of the table value, and ``tests/test_arcs.py`` checks the opening (falling) and closing (rising) edge roles.
   * - R3
     - The kit's ss libraries index constraints at 0.01, 2.5 and 5.0 ns rather than 0.01, 0.5 and 1.5 ns, and the header templates hold only placeholders ("1, 2, 3"). A fixed grid would share one point in nine with the kit at ss_n40C_1v60 and end at 1.5 ns at ss_n55C_1v60.
     - high
     - The index values of a corner are read from the same cell's tables in the nearest shipped library of the same process. Windows and reference pulses are sized from the largest slew.
     - ``tests/test_kit.py`` checks that the ss_n55C_1v60 grid is read from ss_n40C_1v60 and holds 5.0 ns, and that a corner of process nokit fails.
   * - R4
     - The kit's 3x3 grids break the bound between points. Bilinear interpolation of dfrtp_1 recovery at tt with RESET_B at 1.5 ns is 41 ps off at CLK 1.0 ns where 7 ps is allowed, and dlrtn_1 setup misses by a factor of 14.
     - high
     - A midpoint scan at tt and ss_n55C_1v60 decides which tables gain points, the kit's points are kept and the refined templates are committed. Brackets are seeded from neighbouring points and bisection stops at 0.5 ps.
     - Every interval of the kit's grid is halved at tt, the midpoint scan in ``reports/grids_tt_025C_1v80.md`` showing the need. Where the unseen-pair gate still found misses, recovery halves again every interval of both axes but the first (the middle ones since V2) and removal its last constrained interval, and pulse tables cut 0.01 to 0.255 ns into 16 steps (``strecov/grids.py``). The gate first skipped the first interval of each axis, where dfrtp_1 recovery at (0.1516, 1.4992) missed by 7.1 ps against 5.4 ps, so recovery now cuts the first interval of both axes into four steps. All 403 pairs of ``reports/unseen_tt_025C_1v80.md`` pass, first intervals and that pair included; CI runs a fixed subset. ``tests/test_interpolate.py`` and ``tests/test_unseen.py`` test the interpolation and the bounds. The ss_n55C_1v60 scan waits for that corner.
   * - R5
     - The kit draws its AGAUSS values when the deck is parsed, which made 200 reference samples cost 200 model loads (about 24 core-minutes). Two independent 200-sample sigmas also differ by 0.071 sigma of noise, and at a sigma of 10 to 20 ps that leaves the 1 ps bound to chance.
     - high
     - Eight reference decks of 25 copies each are bisected in lockstep, and the explicit run reuses the values each copy drew. The scale of each device is compared with the drawn spread, and the unpaired run is reported with its standard error.
     - ``strecov mismatch`` (``make mismatch``) runs the 8 decks and the 200 paired samples and writes reports/mismatch.md. CI runs the deck of seed 1 with its 25 paired samples (``make mismatch-ci``) and checks the committed report's gates. ``tests/test_mismatch_scale.py`` compares the nfet_01v8 and pfet_01v8_hvt scales of 0.42/0.15 um with a hand calculation.
   * - R6
     - At the fastest slew pair sigma is about 2 ps, and a 5% check on 30 samples passes a surface with all its sensitivities halved. With 36 parameters on dfrtp_1 and 64 Sobol dimensions, Latin hypercube sampling was never reached.
     - high
     - A 50-sample pilot places the guard-band points where sigma is largest, and the surface is checked on the 200 mismatch samples with sigma and q99 within 10%. The surface has linear terms plus a full quadratic in the top five parameters, and the S Sobol dimensions stay below the parameter count (16 by default) with Latin hypercube for the rest.
     - Not built yet, since the guard-band is a later issue.
   * - R7
     - A Magic extraction run by the project would differ from the one signoff simulates for parasitics = "c", and signoff's manual states that other extractions miss the 5% arcs bound.
     - high
     - Cells are characterised on build/extracted/CELL.spice as written by ``signoff extract signoff/strecov_extracted.toml CELL``.
     - The extracted netlist comes from ``signoff extract`` through ``strecov/netlists.py``. The whole ``signoff run`` of ``signoff/strecov_extracted.toml`` in CI covers it.
   * - R8
     - CI took 64 to 78 minutes on 2 cores. It ran five benches instead of three and 200 model loads, and the fault builds characterised dfrtp_4, dfbbn_2 and dfstp_2 again from an empty cache.
     - high
     - Each bench has a budget with a third left free. Liberty is rebuilt from the committed reports/data without simulation, and a fault build redoes only what its patch touches, at most one cell's affected tables at tt.
     - ``.ci/run`` prints the minutes of each step and benches are loaded once per process. The writer rebuilds Liberty from ``reports/data`` without simulation.
   * - R9
     - Pulse widths floored at slew/0.6 are not measurements and fail signoff's test of a pulse 30% short. At a CLK slew of 0.5 ns a 0.583 ns pulse peaks at 0.85 VDD and still clocks the flop.
     - medium
     - Measuring every pulse-width point at 50% with the grid's slews, triangular pulses included, was replaced by the fix of R14.
     - Superseded by R14.
   * - R10
     - The kit's plain SPICE has neither diffusion areas nor wiring. On it dfrtp_1 CLK-to-Q at 10 ps and 0.5 fF is 163 ps against the kit's 281 ps and the recovery and removal medians are 39% (pass-fail) and 49% (pushout), while the extracted netlist gives 300 ps, 8% and 10%.
     - high
     - The written library is characterised on netlists from ``signoff extract`` for all six cells. The plain netlist is characterised at tt as the acceptance run in a separate configuration, and parts that miss are left out and listed.
     - The written library is characterised on extracted netlists and the plain netlist is the acceptance run. ``signoff/strecov.toml`` in CI and the side-by-side table in ``reports/tt_025C_1v80.md`` cover it.
   * - R11
     - On the extracted netlist, recovery at a RESET_B slew of 1.5 ns is still about 0.1 ns later than the kit under both criteria (+0.250 ns against +0.169 ns by pushout at CLK 0.01 ns). Removal and the smaller slews agree within 14%.
     - medium
     - Both criteria are reported against the kit at all points. Q is loaded with 0.0248204 pF in every constraint run of every cell and corner. Of the seven loads of dfrtp_1's delay tables at tt it gave the smallest recovery median (8.3% against 14.4% at 0.5 fF) in ``strecov load-study``, so it is a convention fitted on that table and stated once as a number. Removal does not depend on the load.
     - Both criteria at all points and the load study in ``reports/tt_025C_1v80.md``, the extracted configuration's 10% goal, and the per-class kit gate of S1.
   * - R12
     - On plain netlists dlrtn_1 D-to-Q is 27% to 32% fast and dfrtp_1 constraints miss by about 40%, which fails all cells. Dropping the corner leaves a locked goal without a figure, which signoff fails, and deleting the configuration drops the acceptance without notice.
     - high
     - The plain run writes constraints only. While it misses, its Liberty is not committed, the configuration is absent and the corner is listed as pending with the measured median and the run behind it, and a cell of the extracted pair that misses 10% is handled the same way with no release cut meanwhile.
     - ``make plain-acceptance`` and the row ``strecov_plain:liberty:tt_025C_1v80/present`` it feeds on ``signoff/pending``. The plain characterisation of the CI sample runs in CI.
   * - R13
     - On the extracted dfstp_2, a master-side SET_B nfet at L = 0.30 um moves recovery by 9 to 10 ps (about 7%), which signoff's coarse windows, the pooled kit median and direct runs on the damaged netlist all miss. Magic renumbers devices, and the kit's X2 or X32 points at the wrong device in the extraction (extracted X32 sits in the clock inverter).
     - high
     - The patch changes the characteriser's netlist handling and picks the master-side SET_B nfet by its connections. The unseen-pair gate and the direct runs read a netlist freshly written by ``signoff extract`` into a separate folder, and the shift then exceeds the 6.6 ps bound at (0.01, 0.01).
     - The patch in ``tests/faults/dfstp_2_long_nfet.patch`` picks the nfet gated by SET_B in series with the master's NAND by its connections (extracted X26). ``make netlist-check`` compares the netlist the characteriser reads with the kit's SPICE device by device and catches it, as the ``[[fault]]`` entry in ``signoff/strecov.toml`` shows. The unseen-pair gate is built but cannot see this fault: it writes a fresh netlist into its own folder, yet reads it through the same netlist reader that the patch changes, so its direct runs carry the same long nfet as the table. ``make netlist-check`` is the check that covers it.
   * - R14
     - The locked 10% extracted figure counts about ten floored pulse points (the kit's slew/0.6) that triangular widths miss by far more than 10%, plus three recovery points of R11. The goal would pass by chance.
     - medium
     - Pulse tables are written in the kit's full-swing convention and measured by a bisection whose shortest trial is slew/0.6, with triangular widths reported beside them. ``[models] differs`` declares the pulse definition and the reason for it.
     - Pulse tables use the full-swing convention with slew/0.6 as the shortest bisection trial, and triangular widths are reported beside them. ``[models] differs`` declares the pulse definition in all configurations.
   * - R15
     - CI came to about 92 core-minutes. Signoff ran over 30 cell-corners with ss three times slower than tt, and the dfstp_2 fault build on a cold cache, unseen pairs at all corners and the unpaired mismatch run were added on top.
     - medium
     - CI runs a fixed unseen-pair subset (dfrtp_1 and dlrtn_1 at tt and ss_n55C_1v60 in the last interval, and the points the faults move). The unpaired mismatch run moves to the main job and the budget counts signoff per cell-corner.
     - CI runs only the fixed sample, and ``.ci/run`` prints the budget.
   * - S1
     - The written library is extracted, yet the locked goal holds its constraints only to 25%. A single median pooled over all cells also hides one cell that is far off.
     - high
     - ``strecov/kitgate.py`` computes the median error against the kit per cell, arc class and shipped corner from signoff's models/reference.CORNER.csv and fails at 10%. A cell or arc class that misses is left out of lib/ and the configuration and listed on ``signoff/pending`` with its measured median.
     - The case held at tt: with 0.5 fF on Q the pooled dfrtp_1 median was 6.9% while recovery alone was 14.4%. ``tests/test_kitgate.py`` and ``make kit-gate`` in CI.
   * - S2
     - Parallel fingers of one transistor share gate, drain and source nets, and names built from connections alone merge them. A per-device mismatch shift would then reach the wrong number of devices.
     - high
     - ``strecov/netlists.py`` numbers the fingers among devices with the same nets, ordered by geometry and position. The load fails unless there are as many names as transistors.
     - The case held: the output stage of the extracted dfrtp_4 has four nfet and four pfet fingers on the same nets, 34 transistors under 28 connection names. ``tests/test_netlists.py::test_fingers_get_distinct_names`` and ``test_output_fingers_of_dfrtp_4_keep_their_own_names``.
   * - T1
     - Judged where they are not floored, the clock pulses at 0.01 ns miss the kit on three more cells than the two asynchronous and gate pulses already known: dfstp_2 (12.4% and 57.8%, median 35.1%), sdfrtn_1 (35.7% and 44.3%) and dfbbn_2 (17.9% and 4.5%, median 11.2%). Carried to the added corners by the admission rule, these misses would spread there.
     - high
     - The per-class table at tt is recomputed under the floored-point rule of T2 before that rule is adopted. Every class that misses is left out of lib/ and listed on signoff/pending with its figure, and the convention study covers clock pulses (the data, the following edge and the observed output).
     - ``make kit-gate`` in CI and the per-class tables in ``reports/tt_025C_1v80.md``. Five pulse arcs miss at tt and stand on signoff/pending: the RESET_B pulse of dfrtp_1, the GATE_N pulse of dlrtn_1 and the clock pulses of dfstp_2, sdfrtn_1 and dfbbn_2. The convention study is a later issue.
   * - T2
     - A numeric test of "above the floor" counts floored pairs as judged zeros. Three ss libraries index 0.01, 5.0 and 9.9999999 ns and print 16.6666666, which is greater than 9.9999999/0.6, and reports/data stores 2.5/0.6 as 4.166667, which is greater than 4.1666667. A class of {57.8, 12.4, 0, 0} would report 6.2% and pass.
     - medium
     - Our width is floored when its bisection flags it, never by its value. The kit's is floored when it lies within 0.01% of index/0.6. A pulse point is judged unless both are floored, and a class with no judged point is undecided, which fails the gate.
     - ``tests/test_kitgate.py``: 16.6666666 at 9.9999999 ns, 4.166667 at 2.5 ns with and without the flag, a class whose floored points agree and whose one judged point is 11% or 9% off, and a class with no judged point.
   * - T3
     - The CI budget left out signoff at the other 13 shipped corners, about 27 core-minutes more (114 in all, 57 minutes on 2 cores), and more at 1.28 V and 10 ns slews.
     - high
     - The line stands in the budget table. Each issue that adds corners measures its CI cost and keeps the measured total under 80 core-minutes, cutting the freshly characterised sample first.
     - ``.ci/run`` prints each step's minutes, and the manual keeps them with the measured total after the validation corners were added.
   * - T4
     - The unseen-pair gate's largest errors at tt lie in interval 17 of 19 of the refined pulse grids (dfbbn_2 SET_B, 29.0 ps against 32.5 ps) and at the knee (intervals 5 to 8), not in the first, second or last interval. The last interval of a pulse table is floored and linear, so a CI check there cannot fail.
     - medium
     - The main job judges every interval of a 1-D table. CI takes, for each pulse table, the interval with the largest error in the main job's table (reports/unseen_CORNER.csv) and the interval just above the last point below the floor.
     - ``tests/test_unseen.py`` (the worst interval in both orders, the interval above the floor, a missing or garbled main table) and ``make unseen-ci`` in CI.
   * - T5
     - The load 0.0248204 pF was fitted on dfrtp_1 recovery at tt, the table of the specification's own 10% acceptance (14.4% at 0.5 fF, and only the chosen load passes). "The fifth load" names a different value on every other cell and corner (0.0534 pF on dfrtp_4, 0.0351 pF on dfrtp_1 at ss_n40C_1v60).
     - medium
     - The number alone is the convention, and the manual and reports name it so. Reports give the figure at 0.5 fF beside the fitted one. The validation corners test it without refitting, and per-cell load indices are a candidate of the convention study.
     - ``reports/tt_025C_1v80.md`` gives 14.4% at 0.5 fF beside 8.3% at the fitted load. ``make load-study`` runs the same scan, with 0.5 fF and 0.0248204 pF added to each axis, at ss_n40C_1v60 and ff_100C_1v95 without refitting, and their reports give both figures beside the tt ones. The convention study tried each cell's own fifth load and did not adopt it.
   * - U1
     - OpenSTA ignores when on min_pulse_width and takes the group it reads last. With a CLK-high group (0.30 ns) first and a CLK-low group (0.18 ns) last, a 0.25 ns RESET_B pulse with CLK held high by set_case_analysis meets its check, and write_sdf writes one unconditional WIDTH of 0.180.
     - high
     - Each pin has one group without when, at the worse side state of each point. The value of every state is kept in reports/data and given in the report.
     - ``tests/test_sta.py`` runs OpenSTA on the written dfrtp_1, which must flag a RESET_B pulse shorter than the worse state's width, and write_sdf, which must give at least that width. ``tests/test_writer.py`` writes the worse of two states given in either order.
   * - U2
     - If the CLK-high group missed a gate and only the CLK-low group stayed, the library would check 0.18 ns in every state, about 40% short, where before the whole arc was left out and listed.
     - medium
     - An arc passes or fails as a whole. The kit gate judges the class in the kit's own state, and a miss leaves every state of the arc out of lib/ and on the list.
     - ``tests/test_kitgate.py`` (the kit state and the written worse state from rows in either order, a left-out pulse row judged at its measured point) and ``tests/test_writer.py`` (a left-out pulse drops both tables of the pin).
   * - U3
     - signoff's reference check pairs both groups with the kit's one table, so the 65% row would enter the goal figure, and ``strecov kit-gate`` would fail on an arc name with a state suffix.
     - medium
     - With one group the readers see one table again. The kit gate reads reports/data and compares the value in the kit's state as its own figure, apart from signoff's reference table.
     - ``tests/test_kitgate.py::test_kit_state_and_written_worse_state_in_both_orders`` and ``make kit-gate`` in CI.
   * - V1
     - signoff/pending held two rows starting with 'tool:' for the reference check at ss_n55C_1v60 and ff_125C_1v95. signoff reports that check as not applicable, with its reason, at a corner the kit does not ship, which is no fault of the command, and a row that can never close would hold every release.
     - medium
     - The rows are gone. A 'tool:' row is kept for what signoff does wrong or cannot do for this design, as seen in its output. A row that names the reference check of a corner counts as an accuracy gate on the list and fails it.
     - ``tests/test_pending.py::test_accuracy_row_fails`` with the key ``project:tool:reference/ss_n55C_1v60``, and ``python -m strecov.pending`` in CI.
   * - V2
     - A random off-grid pair at ff_125C_1v95, dfrtp_1 recovery at CLK 0.6162 ns and RESET_B 1.4447 ns. The table gave 0.0001 ns and an independent bench -0.0059 ns, where 2 ps is allowed, and about 3.5 ps of the miss lay between grid points. The project's own direct run gave -0.0034 ns, 3.4 ps off, with its runs at the four grid points within 0.3 ps of the table, so the miss lay between points. The unseen-pair gate had never judged that related interval (0.5 to 1.0 ns).
     - medium
     - FIXED_PAIRS of strecov/unseen.py is keyed by table and corner and holds the pair at ff_125C_1v95, and the main job runs the direct bisection at the four grid points around each fixed pair and reports it beside the table. Recovery halves again its middle related interval (0.75 ns on the tt and ff grids) at every corner, and the main job's gate also takes the middle of the widest interval of each axis of a 2-D table. That check then found dfrtp_4 recovery at tt 2.4 ps off at (0.101875, 0.75) ns in the middle constrained interval, so recovery halves again every interval of both axes but the first. On that grid the main job's gate (run of commit ac7dbb1) gives the pair -0.0034 ns direct against -0.0018 ns in the table, 1.6 ps against 2 ps, with the four grid points around it within 0.3 ps of the table, and every pair at every corner passes. With the guarded search on its lattice (run of commit 2cca3e9) the pair gives -0.0035 ns direct against -0.0016 ns, 1.9 ps against 2 ps, and the direct runs at the four grid points equal the table.
     - ``reports/unseen_ff_125C_1v95.md`` from ``make unseen``. ``tests/test_unseen.py::test_fixed_pair_is_judged_at_its_own_corner_only``, ``test_main_job_judges_the_widest_middle_interval`` and ``test_the_pair_split_into_bench_and_interpolation_by_hand``.
   * - V3
     - The plain row blamed missing diffusion and wiring alike. With junctions estimated from the kit's layout rules, dfrtp_1 recovery moved only from 64.9% to 51.8%, and the extracted netlist with its wiring capacitors removed gave 56.8%, so the wiring (96 capacitors, 14.8 fF) is what separates plain from the kit.
     - low
     - The plain row and reports/tt_025C_1v80.md give the medians of dfrtp_1 and dlrtn_1 measured on the extracted netlist without its wiring capacitors, beside the plain and extracted ones. The plain run stays the kit's SPICE, and its row stays on the list.
     - ``make plain-acceptance``, which runs the wiring-free study at the kit's points, and the tests of the wiring-free netlist in ``tests/test_netlists.py``.
   * - V4
     - At ss_n40C_1v60 and ff_100C_1v95 the kit's delay tables miss ngspice on the installed models by 13% to 45% at the smallest slew and load, and the kit's clock delay rises 0.30 ns more over the ss slew axis. Compared raw, the neighbour's kit gate refuses nearly every class at both added corners for a model difference, not a method error.
     - high
     - A class is admitted at an added corner on the kit gate at tt, where the kit follows the installed models, and on the unseen-pair gate at the neighbour and at the added corner. The neighbour's raw kit figure is reported beside the cell's delay comparison there, and the kit gate of every shipped corner stays raw. A shift of the kit's values by the clock offset was tried and dropped, because a held-back prediction moved dfstp_2 at ss from 12.8% to 23.5%.
     - Built. ``strecov admission`` judges each class on the kit gate at tt_025C_1v80 and on reports/unseen_CORNER.csv at the neighbour and at the added corner, and its tests refuse a class on each condition failing alone and admit one that misses the kit only at the neighbour. The unseen-pair gate runs with ``--measured`` at both neighbours, and each added-corner report gives the neighbour's raw kit median and the cell's delay comparison there.
   * - W1
     - With the setup, hold, recovery and removal groups that miss the kit left out, OpenSTA reports no path to those pins, and the first flop of reset_sync has D tied high, so a gate that fails on an unreported endpoint or a pin that never switches could never pass.
     - high
     - Arrivals are read with ``report_checks -unconstrained`` at every driven cell input and primary output, and a pin tied to a constant is no endpoint.
     - Not built yet. The timed-path comparison with ngspice at tt comes with a later issue, with its tests of a left-out group and a tied pin.
   * - W2
     - An added-corner library whose flops lack recovery and removal groups times in OpenSTA with no error and no warning, so a sign-off at -55 C would check no reset release without saying so.
     - high
     - The STA script reports every written flop's missing recovery, removal, setup and hold groups and fails while any is missing, and that failure stands on the pending list with the left-out groups.
     - Built. ``sta/reset_sync.py`` reports the recovery, removal, setup and hold groups of every flop and latch as OpenSTA reads the library and fails while any is lacking, and ``make sta`` runs it at every corner. A failure is a listed miss only under ``project:sta:reset_sync/CORNER``, whose reason must name the lacking groups. The tt row stands, and the rows of the other corners come with their delay tables.
   * - W3
     - The CI budget counted signoff at the four other corners for three cells each and dropped the 13 remaining shipped corners. Six cells give 9 core-minutes and the 13 corners about 30 more, 111 in all against 80.
     - high
     - Both lines are back in the budget. The part that adds the delay tables at four corners measures signoff's real cost and cuts the sample, and the 13 corners wait for a measured revision of the plan.
     - ``.ci/run`` prints each step's minutes, and the manual keeps the measured total. With the delay tables at all five corners the run of commit 1d718c9 took 17.6 minutes on two cores, 35 core-minutes, of which signoff took 3.1 minutes (logic and arcs about 11 core-seconds a cell and corner), so the sample was not cut. The 13 corners stand on signoff/pending as ``project:corner`` rows.
   * - W4
     - Yosys's write_spice writes ``X0 clk d q rst_n sky130_fd_sc_hd__dfrtp_1``, four nodes in the Liberty's order and no pg pins, while the extracted subcircuit is ``CLK D RESET_B VGND VNB VPB VPWR Q``.
     - medium
     - The project writes the path netlist from Yosys's JSON netlist and connects each instance by port name to its extracted .subckt line.
     - Not built yet. The timed-path comparison comes with a later issue, with a test that one mapped cell's instance matches its subcircuit's ports by name.
   * - W5
     - A wrong device scale cancels in the paired mismatch check. A shift read back, divided by a scale and multiplied by it again agrees whatever the scale, so a missed geometry factor (55.4 mV against 13.4 mV on a 0.42/0.15 um nfet_01v8) would pass.
     - medium
     - The scale is gated on its own. The read-back shifts of each device type divided by the project's scale must have a standard deviation within 15% of one, and one device's scale is compared with a hand calculation from the kit's constants.
     - The scale gate of reports/mismatch.md and of ``make mismatch-ci``, ``tests/test_mismatch.py`` (the gate just inside and past 15% on either side) and ``tests/test_mismatch_scale.py`` (the 0.42/0.15 um nfet_01v8 scale against the kit's constants, tight enough to catch the geometry factor left out or applied twice).
   * - X1
     - The guard-band point was the point of largest pilot sigma, but the bound follows the nominal value, which crosses zero in the grid (dfrtp_1 pushout recovery at tt, RESET_B 1.5 ns: 0.183, 0.001 and -0.128 ns, bounds 9.2, 2.0 and 6.4 ps). A surface with every sensitivity halved (worst error about 1.25 sigma over 100 samples) then passes wherever sigma is small against the bound. Judged unpaired, two correct 100-sample estimates differ by more than 10% in sigma one time in six, and on 10 samples most of the time.
     - high
     - The guard-band point is the one of largest pilot sigma relative to its bound. Sigma and the 99th quantile are judged paired, with the surface evaluated at each check sample's own shifts, within 10% of the ngspice values over the same samples.
     - Not built yet. The guard-band comes with a later issue, with the surface gate in CI and ``make guardband`` and a test of the point's pick with unequal ratios in both orders.
   * - X2
     - The margin table takes nine values from nine surfaces, but only the guard-band point's surface was checked. At (0.01, 0.01) ns at tt, where sigma is about 2 ps, a surface with halved sensitivities gives a 2.3 ps margin instead of 4.7 ps, and no gate looks at it.
     - high
     - Every surface is checked, paired, on its own point's 50 pilot samples, which its fit never saw. A margin whose surface misses is left out and its arc listed with the measured error.
     - Not built yet. The guard-band issue covers it with ``make guardband``, and each row of the margin table names its check.
   * - X3
     - The 8-run goal leaned on sharing brackets between the criteria and on secant steps, but pass-fail answers only pass or fail and lies 37 to 882 ps from the pushout boundary at the kit's tt points, so the shared bracket barely narrows the second search. A guard of 6 trials a criterion at 0.5 ps steps would add about 3800 runs to about 6000 on dfrtp_1 at tt. The guard-band's cost at ss was put at 3.2 core-hours with 12 runs a bisection, while at ss a criterion takes 13 to 17 runs plus a reference run.
     - medium
     - The guard is sized from the crossing study, and every cost counts it. The seed bracket is to be predicted from the two previous points of the row, a few resolution steps wide. The ss guard-band cost is about 8 core-hours until the search is faster.
     - Partly built. The crossing study (``python -m strecov.crossing``, reports/search.md) sized the guard at six lattice points, and the runs column of reports/data and the main job's minutes in the manual count it. The predicted seed and the runs a point before and after in ``make bench`` come with the search issue that follows.
   * - X4
     - The paired mismatch check allows each sample 1.0 ps from its reference copy at (0.5, 0.5) ns under pushout, where the delay excess builds up over about 300 ps, so a 0.3 ps change in a measured delay moves the crossing by 3 ps or more, and a copy in a 25-copy deck steps at every copy's edges.
     - medium
     - One sample is run alone and as a deck copy with the same maximum time step before the tolerance is relied on. Where the difference exceeds it, the per-sample check is listed with its figure and not widened, and the sigmas within 1 ps remain the gate.
     - Every pair of reports/mismatch.md is a sample run alone against the same draw as a deck copy at the same maximum time step. The worst difference of the 200 pairs is one lattice step, 0.5 ps, within the 1.0 ps tolerance, so the per-sample check stands as a gate. The crossing study shows the same effect on the nominal cell: failing trials between lattice points up to 1.5 ps above the boundary (reports/search.md).
   * - X5
     - CI reran surface samples at tt only, and the ss check ran only in ``make guardband``, so a miss at -55 C (15 ps at (5, 5) ns against 12.8 ps, say) would reach neither CI nor the list, and the -55 C margin would ship with CI green.
     - medium
     - CI runs 10 fresh samples at ss_n55C_1v60 as well (about 3 core-minutes) and fails on any miss recorded in the committed reports/guardband.md.
     - Not built yet. The guard-band issue adds the surface gate in CI at both corners.
   * - D1
     - Delay tables written at each point's slowest state switched state between points; dfbbn_2's SET_B-to-Q_N fall transition missed by 9 times the bound.
     - high
     - A timing group per side state; intervals cut where a state bends.
     - ``make delays``, ``make delays-ci``
   * - D2
     - With CLK high, dfrtp_4's RESET_B-to-Q fall transition depends on how long the state is held, which the manual did not say.
     - medium
     - The manual gives the run's steps and limits its claim.
     - Manual, "Delay, slew, setup and hold"
