strecov reference manual
========================

strecov measures the recovery, removal and minimum pulse width of sky130_fd_sc_hd cells with an asynchronous set or reset, their delay and slew tables, and at tt_025C_1v80 also their setup, hold and non-sequential checks, and writes them as Liberty. Each value is bisected in ngspice on a transistor netlist of the kit's cell with the kit's device models (libs.tech/combined/sky130.lib.spice). The written library is characterised on the Magic extraction that ``signoff extract`` writes, the netlist that signoff itself simulates. The kit's plain SPICE is characterised at tt as an acceptance run.

Cells
-----

The cell table (strecov/cells.py) describes every cell once. Benches, Liberty groups and tests read it.

.. list-table::
   :header-rows: 1

   * - cell
     - clock
     - launching edge
     - closing edge
     - asynchronous pins
     - storage
   * - dfrtp_1, dfrtp_4
     - CLK
     - rise
     - rise
     - RESET_B (clear)
     - ff
   * - dfstp_2
     - CLK
     - rise
     - rise
     - SET_B (preset)
     - ff
   * - dfbbn_2
     - CLK_N
     - fall
     - fall
     - RESET_B, SET_B
     - ff, clear_preset_var1 H, var2 L
   * - sdfrtn_1
     - CLK_N
     - fall
     - fall
     - RESET_B
     - ff with scan mux, SCE held at 0
   * - dlrtn_1
     - GATE_N
     - fall (opens)
     - rise (closes)
     - RESET_B
     - latch

A release is measured with the data opposite to the asynchronous state, so that a capture shows at Q. On dfbbn_2 the other asynchronous pin is held inactive, and on sdfrtn_1 SCD is held at the asynchronous state so that a wrongly selected scan input would show.

Corners and grids
-----------------

The shipped corners are read from the file names of the kit's Liberty folder, a ccsnoise variant counted once, and a library file whose corner name does not parse is an error. A corner the kit does not ship takes its header and its index values from the nearest shipped library of the same process (the same voltage first, then the nearest temperature). A corner of a process the kit lacks is an error. reports/corners.md (``python -m strecov.corners``) lists every corner with the library it reads, its constraint index and what is characterised there.

.. list-table::
   :header-rows: 1

   * - corner
     - role
     - netlists
   * - tt_025C_1v80
     - the method against the kit, and the plain acceptance run
     - extracted, plain, and for dfrtp_1 and dlrtn_1 extracted without wiring
   * - ss_n40C_1v60, ff_100C_1v95
     - shipped neighbours of the added corners, compared with the kit over whole tables
     - extracted

The index values of ss_n40C_1v60 are 0.01, 2.5 and 5.0 ns, so windows and reference pulses there are sized from a 5 ns ramp.

Every table keeps the index values of the same cell's table in that library and gains points between them (strecov/grids.py):

.. list-table::
   :header-rows: 1

   * - tables
     - related pin (index_1, ns)
     - constrained pin (index_2, ns)
     - template
   * - recovery
     - 0.01, 0.07125, 0.1325, 0.19375, 0.255, 0.3775, 0.5, 0.75, 1.0, 1.25, 1.5
     - the same
     - vio_11_11_1
   * - removal
     - 0.01, 0.1325, 0.255, 0.5, 1.0, 1.5
     - 0.01, 0.1325, 0.255, 0.5, 1.0, 1.25, 1.5
     - vio_6_7_1
   * - min_pulse_width
     - 0.01 to 0.255 in 16 equal steps, 0.5, 1.0, 1.5
     -
     - constraint_20_0_1

The table gives the grid of the tt and ff libraries. The ss_n40C_1v60 library indexes 0.01, 2.5 and 5.0 ns, and the same rules give recovery 15 by 15 and removal 12 by 13 points on its index, the first interval of each axis, 0.01 to 1.255 ns, cut into 8 steps of 0.155625 ns. Its first pulse interval, 0.01 to 1.255 ns, is cut into 16 steps of 78 ps, and once a pulse table is measured, each step whose lower end lies below the floor is cut again into steps no wider than 40 ps, because the bend where the width becomes floored lies among them. Above the floor the width is slew/0.6, a straight line that needs no point between. A pulse table therefore has its own index, and each of its side states is measured on it.

Recovery bends most at large constrained slews, where it comes near zero and the 2 ps bound holds, and a pulse width bends where it becomes floored at slew/0.6, below 0.255 ns. The midpoint scan (``python -m strecov.gridscan``, reports/grids_tt_025C_1v80.md) shows that the kit's three points miss 5% or 2 ps between points in both intervals of both axes of the recovery and removal tables, and in the first interval of the pulse tables. The further points were added where the unseen-pair gate still found misses. Recovery halves again every interval of both axes but the first. On the related axis the last interval was halved since dfrtp_4 missed at (1.25, 1.25) ns at tt, and the middle one (0.5 to 1.0 ns) since dfrtp_1 missed by 3.4 ps against 2 ps at (0.6162, 1.4447) ns at ff_125C_1v95. On the constrained axis the middle interval left dfrtp_4 2.4 ps off at (0.101875, 0.75) ns at tt against 2 ps, found once the gate judged the widest interval of each axis. Recovery at large constrained slews is nearly flat in the related slew up to about 0.08 ns and then falls, and at small related slews it bends in the constrained slew below about 0.1 ns, so the first interval of both recovery axes is cut into four equal steps. Sweeps along each axis for the six cells at tt put the worst error between these points at 0.65 (related) and 0.83 (constrained) of the bound. No step of the first interval of a recovery or removal axis is wider than 0.16 ns. At ss_n40C_1v60 that interval runs from 0.01 to 1.255 ns, and there the gate over every measured table found removal of dfstp_2, dfbbn_2 and dlrtn_1 up to 40 ps from direct runs (35 ps where 2 ps was allowed), and recovery of dfbbn_2 4.1 ps off against 2 ps. The crossing study scanned the worst miss of each of those removal tables and found a single crossing at the direct value, so the error is the table's curvature, not a second crossing. Sweeps of the interval in 17 points put the worst removal error at 1.54 of the bound with four or five equal steps and 0.63 with eight. At tt and ff the rule adds the point 0.1325 ns to removal and leaves recovery as it was.

The unseen-pair gate (``python -m strecov.unseen``) interpolates each written table bilinearly (strecov/interpolate.py) at slew pairs off its grid and compares it with a direct bisection under the written criterion. At every corner but tt_025C_1v80 the main job runs it with ``--measured`` over every table in reports/data, written or left out, because the admission at an added corner rests on the gate at the neighbour and at the added corner. A left-out table may miss while its class stands on signoff/pending with a reason that quotes the miss, and a miss in a written table fails the gate. The direct runs use a netlist written by ``signoff extract`` into build/unseen, apart from the characteriser's copy. The worst error must stay within 5% or 2 ps, whichever is larger. The main job (``make unseen``) takes the middle of the first, the second, the widest and the last interval of each axis of a 2-D table in every combination, and the middle of every interval of a 1-D table. It also judges the pairs listed by table and corner in FIXED_PAIRS of strecov/unseen.py, where an independent bench found a table off by more than the bound (dfrtp_1 recovery at (0.1516, 1.4992) at tt_025C_1v80, judged at every corner, and at (0.6162, 1.4447) at ff_125C_1v95). Around each fixed pair it also runs the direct bisection at the four grid points of the table's cell and reports them beside the table's values, with the direct values interpolated to the pair, so that a miss between points is told from a bench that differs from the characteriser. These grid points are reported, not judged. It writes reports/unseen_CORNER.md and every judged entry to reports/unseen_CORNER.csv.

CI runs a fixed subset (``make unseen-ci``) on the six cells: the middle of the first and of the last interval of both axes of each 2-D table, with the fixed pairs of the corner but not their grid points, and for each pulse table the interval where the main job's table holds the largest error over its bound and the interval just above the last point below the floor. The last interval of a pulse table is floored and linear, so a check there could not fail.

Measurement
-----------

All times are taken between 50% crossings. Every input edge is a straight ramp whose 20% to 80% time is the table's slew, so its full swing lasts slew/0.6 (the kit's slew thresholds and derate, read from its header). Settling windows and reference pulses are sized from the full swing of the largest slew of the corner's grid.

Each output is loaded with 0.0248204 pF in every constraint run of every cell and corner. The kit does not state the load of its constraint runs. A scan of pushout recovery over the seven loads of dfrtp_1's delay tables at tt (``strecov load-study``) put this load closest to the kit's recovery table, with a median error of 8.3% against 14.4% at 0.5 fF, so it is a convention fitted on that one table. The number is the convention, not its place on an axis, because the load axes differ between cells and corners. Removal does not depend on it.

The search is a bisection on the offset between the constrained and the related edge, bounded by count. Every trial but a pulse's floor lies on a lattice of 0.5 ps steps from zero offset, the resolution, so that two searches of one point ask the cell the same questions whatever their seed. The bracket is seeded from the previous point of the table, both ends are simulated and must disagree, at most 6 expansions may find a bracket and at most 24 halvings bring it to one lattice step.

Near its boundary a criterion can pass, fail and pass again. Plain dfrtp_4 recovery under pushout at (0.19375, 1.0) ns at tt passes from 0.2165 ns, fails at 0.2185 ns and passes from 0.2190 ns (``python -m strecov.crossing``, reports/search.md), and the search without the guard stopped at 0.2192 ns on the grid of commit 104b6ab and at 0.2162 ns on that of commit ac7dbb1, seeded from different points before it. The written value is therefore the conservative crossing, beyond which every trial on the passing side passes. Once the bracket is one step wide, a guard tries the next 6 lattice points above its passing end, 3.0 ps, where the study found the last failing trial at most 2.0 ps above the lowest crossing. A guard trial that fails becomes the failing end of a new search, at most 4 times. The guard's runs are counted in the runs column of reports/data and in every cost figure below. In the run of commit 2cca3e9 a point that is not floored took on average 14.5 (pulse, pushout) to 16.6 (removal, pass-fail) runs a criterion at tt_025C_1v80 and 15.5 to 17.9 at ss_n40C_1v60, guard included, against 10.5 to 12.6 and 11.8 to 14.7 in the run of commit ac7dbb1 without it, and each point takes one reference run besides. The lattice matters as much as the guard. Between lattice points the study found trials that fail up to 1.5 ps above the boundary (plain sdfrtn_1 recovery under pushout at (0.19375, 1.25) ns), so a search off the lattice could stop in such a pocket, and its seed would decide the value again.

A bracket that is never found, an inverted bracket, a guard that still fails after 4 restarts or a failed run is an error for that point, and a table with an error is not written.

.. list-table:: Criteria
   :header-rows: 1

   * - arc
     - pass-fail
     - pushout
   * - recovery (release before the closing edge)
     - Q ends within 10% of the rail of the data
     - the clock-to-Q delay is at most 1.10 times its value with the release one largest full swing earlier
   * - removal (release after the closing edge)
     - Q never crosses 50% and ends within 10% of the asynchronous rail
     - Q never leaves the asynchronous rail by 10% of the swing
   * - clock pulse, high and low
     - the pulse stores the new data
     - the clock-to-Q delay of the active edge is at most 1.10 times that of a wide pulse
   * - asynchronous pulse, low, at either clock level
     - Q reaches the asynchronous value and keeps it after the release
     - the asynchronous-to-Q delay is at most 1.10 times that of a wide pulse

The factor 1.10 is the kit's violation_delay_degrade_pct. The Liberty tables carry the pushout values, and reports/CORNER.md gives both criteria at every point. Pulse tables use the kit's full-swing convention: the bisection's shortest trial is slew/0.6, and a point where that trial works is written as slew/0.6 and marked floored. The shortest triangular pulse with the same slopes that still works is measured beside it. An open latch follows D again after the release, so its asynchronous pulse is measured with the latch closed. The latch's recovery pushout is taken on the release-to-Q delay, since Q follows the release while the latch is open, and only its transparent gate pulse is measured.

Pin capacitance is the charge a source delivers over a full swing of the pin, divided by the swing, on each edge, with the other pins held still.

Side states
-----------

Some constraints depend on a pin that the arc does not name. Such a table is measured in every state, and reports/data keeps a row for each state of each point.

.. list-table::
   :header-rows: 1

   * - table
     - side states measured
     - side column in reports/data
   * - asynchronous pulse of a flip-flop
     - the clock held low and held high
     - ``CLK=0``, ``CLK=1`` (``CLK_N`` on the falling-edge cells)
   * - clock pulse
     - the pulse storing 0 (Q falls) and storing 1 (Q rises)
     - ``Q=0``, ``Q=1``

The written table holds one group per pin, without when, at the worse state of each point. OpenSTA ignores when on min_pulse_width and takes whichever group it reads last, and write_sdf drops sdf_cond, so a group per state would let the shorter width stand for both. The kit gate compares the kit's table with the value in the kit's own state where the convention study found one (KIT_STATE in strecov/kitgate.py), and with the worse state otherwise. reports/CORNER.md gives both values beside the kit's.

Delay, slew, setup and hold
---------------------------

Every cell also carries the delay and slew tables that the kit's Liberty gives it at every corner, and at tt_025C_1v80 its setup and hold and the non-sequential checks, with the kit's timing_type and timing_sense. The arcs and their tables follow from the cell table's functions: strecov/cells.py evaluates the ff or latch group for every level of the other inputs and every stored state, and an output edge has a table where some such side state lets the related edge make it. This gives exactly the kit's tables, including the falling Q of dfbbn_2 when SET_B is released while RESET_B is still asserted and the rising Q of dlrtn_1 when RESET_B is released with the gate open. They are measured on the extracted netlists only, on the del_1_7_7 grid of the nearest shipped library of the same process. The plain acceptance run keeps its constraint tables alone. Setup, hold and the non-sequential checks at the other four corners stand on signoff/pending as not built.

.. list-table::
   :header-rows: 1

   * - cell
     - delay and slew arcs
     - constraints added
   * - dfrtp_1, dfrtp_4
     - Q from CLK (rising_edge, non_unate), Q from RESET_B (clear, positive_unate)
     - setup_rising and hold_rising of D
   * - dfstp_2
     - Q from CLK (rising_edge), Q from SET_B (preset, negative_unate)
     - setup_rising and hold_rising of D
   * - dfbbn_2
     - Q and Q_N from CLK_N (falling_edge), Q from RESET_B (clear) and SET_B (preset), Q_N from RESET_B (preset) and SET_B (clear)
     - setup_falling and hold_falling of D, non_seq_setup_rising and non_seq_hold_rising of each asynchronous pin against the other
   * - sdfrtn_1
     - Q from CLK_N (falling_edge), Q from RESET_B (clear)
     - setup_falling and hold_falling of D, SCD and SCE
   * - dlrtn_1
     - Q from D (combinational, positive_unate), Q from GATE_N (falling_edge), Q from RESET_B (clear)
     - setup_rising and hold_rising of D against GATE_N

A delay run first stores the state with one wide clock pulse (the latch opens and closes) with the data at it, then moves the clock and the other inputs to the side state, and then makes the related edge. Each of these steps lasts the settling time plus one full swing of the largest slew of the corner's grid, 4 ns at tt_025C_1v80 and the ff corners and 13.3 ns at the ss corners (``Delay.wait`` in strecov/arcs.py): the storing pulse is one step high and one step low, then the clock and after it the other inputs move where the side state needs it, each one step after the move before, and the related ramp starts one step after the last move. The tables hold for side states reached with this timing. Delays are taken between the 50% crossings, slews between 20% and 80% divided by the kit's derate. The arc's output carries the table's load and any other output is unloaded. A rising Q of dfrtp_1 with 0.5 fF is 32.4 ps, while ngspice's time steps elsewhere reach 20 ps, and the edge came out 38.1 ps. An output edge shorter than ten steps is therefore simulated again with corners that do not change the related input's wave, a tenth of the edge apart around it, which forces ngspice's time points there.

Each table is measured in every side state. Where an output edge of an arc has more than one, each state is written as a timing group of its own, whose when and sdf_cond give the levels of the inputs that tell the states apart (``!CLK&D`` on the clear arc of dfrtp_1). An input that is fixed within each edge enters no condition, so a group of Q from SET_B on dfbbn_2 holds the rise with RESET_B high and the fall with RESET_B low. Every delay and transition table therefore follows one state over its whole grid. An arc with one state on each edge keeps a single group without when. signoff judges each delay against the slowest state that its when allows, the group's own, and OpenSTA takes the larger delay and the larger slew of the groups on a late path and the smaller delay on an early one (tests/test_writer.py). A table written at the slowest state of each point, with that state's transition, jumped between states whose delays lie within 1% to 2% of each other and whose transitions differ by up to 45%, so that interpolation between two points written in different states matched neither: dfbbn_2's SET_B-to-Q_N fall transition at (1.07537 ns, 0.97 fF) at tt_025C_1v80 was 0.0552 ns in the table against 0.0371 ns in a direct run, 18.1 ps where 2 ps is allowed, and dfrtp_4's RESET_B-to-Q fall transition at (1.07537 ns, 1.05 fF) 9.3 ps where 3.6 ps is allowed (the delay gate's CI subset with the code of commit 4ba1ed7 on the library before it).

The tables keep the kit's grid, seven input slews by seven loads of that cell and output, because a probe of dfrtp_1's CLK-to-Q rise at the midpoint of every interval of both axes put linear interpolation within 7.4 ps of a 24.7 ps bound. An interval where one state of a table missed the bound between points is cut into equal steps for that table at every corner of the process (DELAY_STEPS in strecov/grids.py), as few as kept a sweep of 17 points across the interval, at every point of the other axis and in every state, within half the bound. With CLK high, the Q fall transition of dfrtp_4 rises and falls again over the slowest RESET_B ramps (at tt and 0.5 fF 58.1 ps at 0.65 ns, 71.5 ps at 1.075 ns and 65.5 ps at 1.5 ns), so its last slew interval takes 4 steps at tt and 8 at ss. With CLK low its transition at ss bends in the load between 21 and 73 fF, which takes 2 steps, and the fall transitions of dfrtp_1 and sdfrtn_1 at ss bend upward between 0.63 and 1.77 ns, which takes 2 steps.

The delay gate (``python -m strecov.delaygate``, ``make delays``) judges the tables between points. It interpolates every written delay table whose output edge has more than one side state, with the transition table of its group, in the middle of every interval of both axes in every combination, and compares it with direct runs of every state that the group's when allows, on a netlist freshly written by ``signoff extract`` into build/delaygate. The table is held to the slowest allowed state and the transition to that same state, within 5% or 2 ps, whichever is larger, and any miss fails the gate. It writes reports/delays_CORNER.md, one row for each timing group with its worst point. CI runs the first and last interval of each axis at tt_025C_1v80 for the six cells and at ss_n55C_1v60 for dfbbn_2 and dfrtp_4, with the points of FIXED_POINTS in strecov/delaygate.py, where tables written at the slowest state of each point missed the bound.

Setup and hold are bisected like recovery and removal, under both criteria, on the grids of recovery (setup) and removal (hold and the non-sequential checks).

.. list-table:: Criteria of the data and non-sequential checks
   :header-rows: 1

   * - check
     - stimulus
     - pass-fail
     - pushout
   * - setup of a flop
     - Q holds the other value, the data moves the argument before the closing edge
     - Q ends at the new data
     - the clock-to-Q delay is at most 1.10 times that with the data one largest full swing earlier
   * - hold of a flop
     - Q holds the other value, the data moves the argument after the closing edge
     - Q ends at the captured data
     - as setup, with the data one largest full swing later
   * - setup of the latch
     - the gate is open, the data moves the argument before it closes
     - Q ends at the new data
     - the data-to-Q delay is at most 1.10 times that with the data one largest full swing earlier
   * - hold of the latch
     - the gate is open with Q at the data, the data moves the argument after it closes
     - Q never crosses 50% and ends at the captured data
     - Q never leaves its rail by 10% of the swing
   * - non-sequential setup and hold of dfbbn_2
     - both asynchronous pins asserted (Q high), then released the argument apart
     - the outputs end in the state of the pin released last
     - where Q moves, its delay from the first release is at most 1.10 times that with the releases one largest full swing apart; where it must not move, it never leaves its rail by 10% of the swing

On sdfrtn_1 the select moves to the other input, which holds the other value, and is measured storing each value and written at the worse. While D is measured SCD holds the value that a wrong selection would store, and the other way round.

An edge of one asynchronous pin of dfbbn_2 is timed with the other pin inactive wherever that moves the output. Entering or leaving the joint assertion is a fight between both paths and slower, and signoff takes the slowest state without it, so the joint assertion stands only for the two tables that exist through it alone (Q falling on the release of SET_B while RESET_B is low, and Q_N rising on the same release). Its internal nodes float while both pins are asserted, so the non-sequential limits depend on how long the assertion lasted: the bench releases the pins 1.5 ns after asserting them, and a run that starts from the operating point puts the limits 4 to 9 ps away (tests/test_direct_timing.py, a listed miss).

Results at tt_025C_1v80, from the characterisation of these arcs (``strecov characterise`` with ``--only delay setup hold non_seq_setup non_seq_hold``) and ``signoff run`` on the written library: every delay and slew table passes signoff's arcs check on the grid and between points, each in the state of its group, and the kit median of delays and slews is 4.1% against 10% with a timing group for each side state (5.2% when each point was written at its slowest state). Every setup, hold and non-sequential class misses the kit gate, under both criteria, with pushout medians of 10.1% (setup of SCD on sdfrtn_1) to 32.7% (setup of dfbbn_2). On dfrtp_1 the misses are largest at the largest clock slew, 1.5 ns, where our setup times are up to 42 ps longer and our hold times up to 36 ps shorter than the kit's, much as the kit's recovery windows of dfbbn_2 and dlrtn_1 are shifted against ours. These tables are left out of lib/ and stand on signoff/pending with their figures, and reports/tt_025C_1v80.md gives both criteria beside the kit's value at every point. With them left out, OpenSTA times the clock-to-Q and reset paths of tests/cases/reset_sync but no register-to-register setup or hold check, so ``make sta`` fails and stands on signoff/pending as a listed miss.

``make sta`` runs the flow on build/lib/CORNER at every corner and writes reports/sta_reset_sync_CORNER.md. A folder without a latch cell is timed on the design without its latch, which Yosys cannot map onto the flops. After the timing reports, sta/reset_sync.tcl lists every cell of the library as OpenSTA read it, with its state ports and the role of every timing arc set. A cell with state ports is a flop or latch, and it must hold recovery, removal, setup and hold groups, each on any of its pins. The report gives every group as present or lacking, and the flow fails while any is lacking. OpenSTA's Tcl cannot ask for a ff or latch group directly, so the script also checks that the cells with state ports are exactly those with a ff or latch group in the Liberty text. A failure is a listed miss only under the row ``project:sta:reset_sync/CORNER`` of its corner, and the reason of that row must name the lacking groups of every cell in the form "sky130_fd_sc_hd__dfrtp_1 lacks setup and hold", and no others. A row under which the flow passes is an error.

Conventions of the kit
----------------------

The kit does not state how its constraint tables were measured. ``strecov convention-study`` applies candidate conventions to every constraint table of the six cells at the kit's own points of tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95, and writes reports/conventions_tt_025C_1v80.md. A candidate is adopted as the kit's convention only if it brings a class within 10% at all three corners and pushes no class over 10% at a corner where it met the bound. The adopted conventions are then run, unchanged, at the kit's points of tt_100C_1v80, ss_100C_1v60 and ff_n40C_1v95, which the study never used. The study runs with the load study under ``make studies``, apart from the main job, because it takes hours of core time and builds no table, and the reports read its committed results. It runs in a cache of its own, emptied first, so that its report gives the cost of every run.

No candidate met that rule. Measuring a clock pulse storing each state was adopted as the written method instead, because the stored data is a side state and the written table must hold at the worse state. The kit's tables are therefore compared at the worse state of every pulse. The recovery and removal misses of dfbbn_2, dlrtn_1 and sdfrtn_1 at tt, and most classes at ss_n40C_1v60 and ff_100C_1v95, stay unexplained by any convention tried, and stand on signoff/pending with their figures.

Corners
-------

reports/corners.md lists the sixteen corners that the kit's Liberty folder ships, read from its file names, with what strecov characterises at each. The six cells are characterised at tt_025C_1v80 and at the two validation corners ss_n40C_1v60 and ff_100C_1v95, where the kit gate compares every class with the kit. The grid of each table keeps the kit's index values of that corner (0.01, 2.5 and 5.0 ns at ss_n40C_1v60).

The added corners ss_n55C_1v60 and ff_125C_1v95 lie outside the kit's range of -40 C to 100 C. Their device models are the kit's ss and ff sections at a temperature the kit's libraries do not reach, so they are extrapolated there, and no kit table exists to compare with. Each takes its header and index values from the shipped library of the same process nearest in voltage and then temperature (``kit.nearest_shipped``), which is the validation corner, and writes its own operating conditions, nominal values and voltage map. Each written file says so in its header comment.

At a shipped corner the kit gate judges the constraint classes and signoff's reference check the delay and slew tables, whose median over the written library must stay within 10%. A cell's delay and slew tables are written at a shipped corner where their own median against the kit's tables, over the entries that signoff's reference check lists for that cell (models/reference.CORNER.csv of a run with every cell's tables written), is within the same 10%. Otherwise every delay arc of the cell is left out and listed with that figure, and a cell with no table left is held out whole. The rule is the same at every shipped corner. Every timing group enters the median, so a cell weighs each side state by its tables, and sdfrtn_1, with 16 states on its clear arc, weighs that arc most. At tt_025C_1v80 every cell meets it (4.1% over the six cells). At ss_n40C_1v60 ngspice puts the asynchronous-to-output delays at the smallest slew and load 13 to 252 ps (5.0% to 31.1%) below the kit's, while its clock-to-output delays lie on both sides of the kit's (-22.1% to +2.2%), and dfrtp_1 (16.0%), dfrtp_4 (13.9%) and sdfrtn_1 (17.0%) miss while dfstp_2 (6.1%), dfbbn_2 (9.1%) and dlrtn_1 (6.0%) are written. At ff_100C_1v95 its clock-to-output delays are 22 to 64 ps (8.9% to 26.4%) above the kit's, while the asynchronous-to-output delays lie on both sides (-0.7% to +44.6%), and dfrtp_1 (6.0%), dfrtp_4 (9.5%) and sdfrtn_1 (7.5%) are written, sdfrtn_1 with its delay and slew tables alone, while dfstp_2 (27.5%), dfbbn_2 (11.7%) and dlrtn_1 (18.1%) miss. Written at the slowest state of each point, the same cells gave 12.3%, 13.2%, 12.9%, 7.5%, 8.3% and 5.0% at ss_n40C_1v60 and 9.1%, 11.4%, 11.1%, 23.1%, 13.9% and 21.2% at ff_100C_1v95, in the order above. These figures come from the measurements in reports/data and from signoff's reference entries of a run with the six cells' delay tables written whole at the three shipped corners, which the rows of signoff/pending quote per cell. At tt_025C_1v80 the furthest cell is dfstp_2 at 7.6%.

A constraint class is written at an added corner where it meets the kit at tt_025C_1v80 and passes the unseen-pair gate both at the validation corner of the same process and at the added corner, over every measured table of the class. The kit's tables follow the installed models at tt_025C_1v80 only. At ss_n40C_1v60 and ff_100C_1v95 they part from ngspice even in delay, where no constraint criterion enters, so the validation corner's raw kit median is computed and reported beside the cell's delay comparison there but is no condition. The delay comparison (``python -m strecov.delaycompare``) gives the kit's asynchronous-to-output and clock-to-output delays against ours at the smallest slew and load of the kit's table, at the slowest side state, and the change of the clock-to-output delay from the first to the last slew of the kit's axis at the smallest load, kit and ours. Delay and slew tables are written at an added corner where the cell's delay tables meet the kit at tt_025C_1v80 and pass signoff's arcs check at the added corner. A cell whose constraint classes are all refused is still written there with its delay and slew tables, and its header comment names every left-out arc. ``strecov admission`` applies the rule from signoff/pending and reports/unseen_CORNER.csv of both corners. It fails when signoff/pending does not list each refused class with the rule's reasons, lists an admitted class or the delay tables for anything but a miss of signoff's arcs check, or holds a row at the validation corner that does not quote the cell's delay comparison there. ``strecov admission --rows`` prints the rows the rule needs. The characteriser measures every class at every corner. reports/ss_n55C_1v60.md and reports/ff_125C_1v95.md give the admission table with the three conditions, the validation corner's kit median and delay comparison, and the values at the five corners side by side.

In the trend tables of those reports the removal of sdfrtn_1 at (0.01, 0.01) ns and of dfrtp_1 and dfrtp_4 at (1.5, 1.5) ns rises from ff_100C_1v95 to ff_125C_1v95, while the kit's values at the same points fall from ff_n40C_1v95 to ff_100C_1v95. ``python -m strecov.trend`` (``make trend``) bisects the three points directly at ff and 1.95 V, from -40 C to 100 C in steps of 20 C and from 100 C to 140 C in steps of 5 C, with each temperature named as a corner (ff_110C_1v95), and writes reports/trend_ff_1v95.md. It fails unless every deck sets .temp to the temperature of its corner and ngspice reports that temperature after a short transient. From 100 C to 140 C a least-squares quadratic in temperature leaves no residual above 0.10 ps at any of the three points, well within the bisection's 0.5 ps, so the step is no numerical scatter. Each point turns over smoothly. It falls to its lowest value at 40 C (sdfrtn_1) or 60 C (dfrtp_1, dfrtp_4) and rises above it, and from -40 C to 100 C it falls as the kit's values do. The direct runs at 100 C and 125 C come within 0.34 ps of the committed tables. The kit ships the ff libraries at 1.95 V at -40 C and 100 C alone, on either side of the turn, so its order between them says nothing of the step above 100 C. The step is therefore explained and stands on no list, and the trend tables of the reports cite these runs for the three points. The fall from -40 C to 100 C is about 22 ps on dfrtp_1 and dfrtp_4 against the kit's 1.2 ps, a difference between the kit's ff_n40C_1v95 library and the installed models, which is not characterised here (project:corner:ff_n40C_1v95). The study fails when a point scatters by more than 0.5 ps.

Simulation
----------

ngspice runs as libngspice through ctypes (strecov/ngspice.py), single-threaded. A process loads one bench, a deck rendered from a template in decks/ for one cell, corner, netlist and arc family, and then changes only the sources, the load and the device thresholds with ``alter`` before each ``tran``. The vectors are read and the plot is destroyed after each run. ngspice parses every further circuit in one process more slowly than the last, so a process serves one bench and exits. Processes run in a pool of one per core.

Before a characterisation is trusted, ``strecov netlist-check`` compares the netlist the characteriser reads with the kit's plain SPICE device by device (kind, gate net, channel nets and length, widths summed over fingers). The two agree for all six cells, since the kit's SPICE carries the layout's net names.

After the load the nominal ``delvto`` of every transistor is read, with the model parameters that the kit's mismatch varies in the per-instance model card of a special_nfet_01v8 (vth0, toxe and voff, set with ``altermod``). Every run writes nominal plus shift for each of them, nominal runs included, so that no shift can leak from one run into the next. A model parameter enters the cache key only where it leaves nominal, so the keys of runs made before these parameters were varied still hold. Transistors are named by kind, gate net and channel nets with a finger index, because Magic renumbers devices. ``print`` reads parameters at 15 digits (``set numdgt=15``).

Every run's measured numbers are cached in build/cache (or the folder that the environment variable STRECOV_CACHE names) under the sha256 of the deck text, the run's alter and tran commands, the ngspice version and the contents of the model files of the corner. An entry is written beside its place and renamed into it.

Mismatch
--------

Mismatch is applied as explicit per-transistor shifts on the loaded bench, so that every measurement of a sample shares one deck and one load of the models. The kit's own mismatch models draw their AGAUSS values when a deck is parsed, which gives neither a steerable sample nor a cheap one, so they serve as the reference. ``strecov mismatch`` (strecov/variation/compare.py) compares the two on dfrtp_1's pushout recovery of RESET_B at the middle of the kit's grid, CLK and RESET_B at 0.5 ns, tt_025C_1v80, on the extracted netlist, and writes reports/mismatch.md.

The sigmas are read at run time from the sky130_fd_pr mismatch definitions ($PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__TYPE__mismatch.corner.spice) of every device type in the cell, vth0_slope and lint_slope of each. A missing file, a missing parameter or a value that does not parse is an error. The six cells use nfet_01v8, pfet_01v8_hvt and special_nfet_01v8 only. The kit gives lint_slope = 0 for all three, so every sample's length shift is zero. A nonzero one is refused by the bench, because ngspice looks for a new model bin when ``alter`` changes ``l`` on a kit device and finds none (project:unbuilt:length-shift).

The shift of each varied quantity for a unit draw, its scale, is taken from the kit's model text itself (strecov/variation/mismatch.py). The device's subcircuit is copied with each ``AGAUSS(0,1.0,1)`` replaced by a parameter, every device of the cell is instanced twice under the copy with the parameter at zero and at one, and the difference of the two values is the scale. The value at zero must equal the unmodified model on the cell bench of the plain section, or the run fails. The quantities are those whose assignment carries a draw: delvto on nfet_01v8 and pfet_01v8_hvt, and vth0, toxe and voff of the special_nfet_01v8 model card. The combined nfet_01v8 model multiplies its draw by a geometry factor of l and w, 4.147 on a 0.42/0.15 um device (55.4 mV a unit draw against 13.4 mV for the Pelgrom term alone), while pfet_01v8_hvt and special_nfet_01v8 add theirs unscaled.

The reference is ngspice's own mismatch run with the kit's tt_mm section: 8 decks with seeds 1 to 8 (ngspice ``setseed``, since ``set rndseed`` does not repeat a draw), 25 copies of the cell in each from the template decks/copies.sp, every copy with its own sources and load. The copies of a deck are bisected in lockstep (strecov/variation/reference.py): each copy's search runs in a thread of its own, and one transient runs the next trial of every unfinished copy. Each copy's drawn delvto and model values are read back, less the nominal values of the explicit bench, and applied as the explicit shifts of its paired sample. Both runs use the same search, the pushout reference run and then the bisection on the 0.5 ps lattice, and the explicit samples are simulated afresh, never read from the cache.

Three gates are accuracy gates, never pending rows. Every paired sample must lie within the bisection's resolution plus 0.5 ps (1.0 ps) of its copy, which catches an alter that misses a device or a bench that differs from the reference. The sigmas of the paired explicit samples and of the reference must agree within 1 ps. Because a wrong scale cancels in the pairs, the read-back shifts of each device type and quantity divided by the project's scale must have a standard deviation within 15% of one. A copy in a deck of 25 takes time steps at every other copy's edges, so the pairs show the difference between a sample run alone and as a copy at the same maximum time step. In the run below it is 0.5 ps at most, one lattice step.

An unpaired explicit run of 200 samples with its own seed (numpy's default generator, seed 1001, each quantity a unit normal times its scale) is reported beside the reference with the standard error of the difference of the two sigmas. Two independent 200-sample sigmas differ by about 0.071 sigma of noise, more than 1 ps at these sigmas, so this run is a figure and not a gate. The same 200 draws with the scales of the ss_mm models give the first sigma at ss_n55C_1v60, at the middle point of its own grid (2.5 ns on both pins), with no acceptance bound yet.

.. list-table:: ``make mismatch``, run of commit 3f82db5 with 7 workers (reports/mismatch.md)
   :header-rows: 1

   * - figure
     - value
   * - nominal recovery at (0.5, 0.5) ns
     - -0.2510 ns (19 runs, the reference run included)
   * - sigma of the reference and of the paired explicit samples, 200 each
     - 46.07 ps and 46.03 ps, a difference of -0.039 ps against the bound of 1 ps (means -0.2526 ns)
   * - worst paired sample
     - 0.50 ps (167 pairs agree exactly, 32 lie one lattice step later and one a step earlier)
   * - scale gate, read-back shifts over the scale
     - nfet_01v8 delvto 1.007 (2000 draws), pfet_01v8_hvt delvto 1.018 (2800), special_nfet_01v8 vth0 1.005, voff 0.997 and toxe 0.942 (800 each), against 1 +- 0.15
   * - unpaired explicit run, 200 samples
     - sigma 40.91 ps, 5.15 ps below the reference with a standard error of the difference of 3.09 ps (-1.67 standard errors)
   * - ss_n55C_1v60, (2.5, 2.5) ns, 200 unpaired samples
     - nominal -0.4350 ns, sigma 226.40 ps (least -0.9835 ns, greatest 0.2770 ns), the edges five times slower than at tt_025C_1v80
   * - cost a sample
     - the reference 20.5 trials a copy in 22 transients of 25 copies a deck, 9.8 core-minutes for the 200 copies (2.95 core-seconds a sample); the paired explicit run 20.5 runs a sample, 3.0 core-minutes (0.91 core-seconds a sample); 5.8 minutes of wall time in all on 7 workers, the 200 samples at ss_n55C_1v60 (9.4 core-minutes) included

CI runs the paired comparison on the deck of seed 1 with its 25 explicit samples and the scale gate on that deck's draws (``make mismatch-ci``), and fails on any gate that the committed reports/mismatch.md records as missed. The unpaired runs belong to the main job.

Liberty
-------

reports/data/CORNER/CELL.csv is the writer's only input. A library is written per cell and corner to lib/CORNER/CELL.lib with the header of the kit's nearest shipped library, changed only in its name, operating conditions, voltage map and nominal values. Cells carry pg_pin groups, related power and ground pins, the ff or latch group, function strings, clock : true on the clock pin, pin capacitances and a timing group for each table.

Sign-off
--------

An arc class that misses the kit comparison is left out of lib/ while its rows stand on signoff/pending. A row ``project:arc:CELL/CORNER/TIMING_TYPE`` holds back that timing type of every pin, a row ending in ``min_pulse_width/PIN`` the pulse width of one pin, both tables of a clock pulse together, and a row ending in ``setup_rising/D`` or ``hold_falling/SCE`` the setup or hold of one constrained pin. The writer also takes ``TIMING_TYPE/PIN/RELATED_PIN`` for the timing groups of one arc, every side state of it, which a delay arc that misses signoff's arcs check would use. The writer reads those rows, and the kit gate fails when a left-out class would now meet the bound, so that the row is taken off and the table written.

``signoff run`` judges what was built. signoff/strecov.toml holds the written library and signoff/strecov_extracted.toml the extracted pair with its 10% goal. Only SIGNOFF PASS is signed off. The pulse definition differs from the one signoff assumes and is declared in ``[models] differs`` in both. The project's own kit gate (``strecov kit-gate``, strecov/kitgate.py) reads reports/data and holds the median error against the kit to 10% for every cell, arc class and shipped corner, at the kit's own points and in the kit's own side state. A class over 10% must be left out and listed, and a listed class that meets the bound fails the gate until it is written again. The report also gives, from signoff's reference table, the median of the written values at the kit's points. A pulse point is judged where the kit's width or ours is not floored, since two floored widths agree by construction. Ours is floored when its bisection flagged it, never by its value, because reports/data prints 2.5/0.6 as 4.166667. The kit's is floored when it lies within 0.01% of index/0.6, because the kit prints 16.6666666 at 9.9999999 ns. A class with no judged point is undecided and fails the gate. signoff also compares the points that the refined grid adds with the kit's table interpolated there, which counts the kit's interpolation error (its pulse tables run straight from 0.01 to 0.5 ns across the bend where the width becomes floored), so those entries are left out of the gate and of the histograms. signoff/pending lists every cell, corner, part and fault that is not built or not met, and never an accuracy gate. signoff's reference check compares only corners that the kit ships, and at the added corners it reports the check as not applicable, with that reason, which counts as a pass. No row stands for it on signoff/pending. There the unseen-pair gate is the accuracy gate, with the admission rule. A row whose reason starts with 'tool:' is kept for something signoff does wrong or cannot do for this design, as seen in its output.

The plain acceptance run (``make plain-acceptance``, strecov/plain.py) writes a signoff configuration for the plain Liberty into build/plain and records signoff's constraints figure against the 25% goal. While that goal is missed, the row ``strecov_plain:liberty:tt_025C_1v80/present`` stands on signoff/pending. The same target first runs the wiring study (``strecov wiring-study dfrtp_1 dlrtn_1``), which separates the two things the kit's SPICE lacks against the extraction: diffusion areas and wiring. It measures the recovery, removal and pulse tables of both cells at the kit's own points, without the refined grid and without the second pass near the pulse floor, on the netlist that ``signoff extract`` writes with every capacitor line removed. The transistors keep their ad, as, pd and ps. A capacitor line that cannot be read, or an extraction without any capacitor, is an error, because Magic writes the wiring as capacitors only. The measurements go to reports/data/unwired/tt_025C_1v80, and reports/tt_025C_1v80.md gives their kit gate medians beside the plain ones. strecov/plain.py then fails unless the plain row quotes signoff's figure and the study's medians exactly as measured.

.. list-table:: Pushout medians against the kit at its own points, tt_025C_1v80 (``make plain-acceptance``)
   :header-rows: 1

   * - cell
     - arc class
     - plain (%)
     - extracted without wiring (%)
     - extracted (%)
   * - dfrtp_1
     - recovery
     - 64.9
     - 56.8
     - 8.3
   * - dfrtp_1
     - removal
     - 28.4
     - 22.9
     - 4.0
   * - dfrtp_1
     - clock pulse
     - 44.0
     - 35.9
     - 8.0
   * - dfrtp_1
     - asynchronous pulse
     - 3.4
     - 22.3
     - 65.4
   * - dlrtn_1
     - recovery
     - 65.6
     - 60.0
     - 16.0
   * - dlrtn_1
     - removal
     - 64.7
     - 55.3
     - 14.9
   * - dlrtn_1
     - clock pulse
     - 20.7
     - 37.0
     - 91.5
   * - dlrtn_1
     - asynchronous pulse
     - 31.0
     - 22.9
     - 0.8

Removing the 96 wiring capacitors of dfrtp_1 (14.8 fF) and the 73 of dlrtn_1 (9.0 fF) moves every median 70% to 89% of the way from the extracted value towards the plain one. The wiring is therefore what chiefly separates the plain netlist from the extraction, and from the kit wherever the extraction meets it, while the diffusion areas account for the smaller rest. The plain run itself stays on the kit's SPICE, so its row stays on signoff/pending. The two pulse classes that the extraction misses, the asynchronous pulse of dfrtp_1 and the clock pulse of dlrtn_1, are judged at one point each.

Faults
------

Each fault of the specification is a patch that signoff applies to a copy of the project, listed as a ``[[fault]]`` entry in signoff/strecov.toml. A build that rebuilds Liberty writes it from reports/data without simulation.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - build
     - caught by
   * - recovery and removal swapped on dfrtp_4
     - the writer files each table under the other timing type
     - ``make fault-lib CELLS=dfrtp_4``
     - signoff arcs: the cell still fails at the removal table's value
   * - the clock of dfbbn_2 treated as rising
     - the writer drops the inversion from clocked_on, so the ff group of dfbbn_2 reads clocked_on "CLK_N"
     - ``make fault-lib CELLS=dfbbn_2``
     - signoff logic: Q departs from the function
   * - one nfet length doubled in the set path of dfstp_2
     - the netlist reader doubles the length of the SET_B nfet in series with the master's NAND
     - none
     - ``make netlist-check``
   * - the Gray code replaced by the plain index
     - not built, the sampler comes later
     -
     - listed in signoff/pending


The main job
------------

``make lib`` extracts the netlists, characterises the five corners, writes lib/ and build/lib, and runs signoff, the kit gate, the admission, the plain acceptance run with its wiring study, the unseen-pair gate and the delay gate at every corner, the midpoint scans, the histograms, the reports and the STA of reset_sync. The studies that chose the conventions and the crossing study run apart (``make studies``). Its time was taken from a clean clone of commit 2cca3e9 on the development machine (8 cores), run as ``make -k lib WORKERS=7``, with the per-corner minutes printed by ``.ci/step``:

.. list-table::
   :header-rows: 1

   * - step
     - workers
     - minutes
   * - characterise tt_025C_1v80 (extracted and plain)
     - 7
     - 49.3
   * - characterise ss_n40C_1v60
     - 7
     - 75.1
   * - characterise ff_100C_1v95
     - 7
     - 9.6
   * - characterise ss_n55C_1v60
     - 7
     - 30.0
   * - characterise ff_125C_1v95
     - 7
     - 4.4
   * - write, signoff, kit gate, admission, plain acceptance, unseen-pair gate at tt_025C_1v80 (4.9), ss_n40C_1v60 (18.6) and ff_100C_1v95 (3.5), scans, histograms, reports
     - 7
     - about 42
   * - unseen-pair gate at ss_n55C_1v60 and ff_125C_1v95
     - 7
     - 7.4 + 1.2

The plain acceptance step failed in that run, because the plain row of signoff/pending still quoted the former figures, and the unseen-pair gate stopped at ff_100C_1v95 on misses in tables left out of lib/ that the row of their class did not yet quote. Both rows were updated, and the plain acceptance step, the gate at ff_100C_1v95 (0.2 minutes from the run's cache) and the two gates that the stop had left out were run again in the same clone with the code of commit 40679dc. That commit changes only how the gate compares an error with its bound at a tie. The gates at tt_025C_1v80 and ss_n40C_1v60 had no miss, and so no tie, and the one tie at ff_100C_1v95 (dfbbn_2 SET_B recovery, exactly 2.0 ps against 2.0 ps) passes in the gate that was run again. A crossing study on one core and a gate over the ss_n40C_1v60 recovery and removal tables on one more shared the machine for about 15 minutes each, so the minutes of tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95 are an upper bound for 7 workers. The characterisation took 168 minutes in all. The run of commit ac7dbb1, without the guard and the ss first-interval points, took 182 minutes on 6 to 7 workers in an earlier session, on a machine not known to be this one, so the two figures do not measure the guard's cost.

The unseen-pair gate judged 403 pairs of the written tables at tt_025C_1v80 and every measured table at the other corners: 775 pairs at ss_n40C_1v60, 567 at ff_100C_1v95, 246 at ss_n55C_1v60 and 174 at ff_125C_1v95. Every pair passes at tt_025C_1v80 and at both ss corners. At ff_100C_1v95 eight pairs in the removal tables of dfbbn_2 and dlrtn_1 and the recovery tables of sdfrtn_1 and dlrtn_1 miss, all in the first interval and all in tables left out of lib/ for missing the kit, and the rows of those classes quote them.

The delay and slew tables of the four corners beyond tt_025C_1v80, and every constraint class at the two added corners, were measured afterwards in a clean clone of commit ca9b2cb with 7 workers and the cache of the run above, so that only the new tables were simulated: the delay tables of ff_100C_1v95 in 7.1 minutes, ff_125C_1v95 whole in 13.1 minutes, the delay tables of ss_n40C_1v60 in 21.9 minutes (nine points of dfbbn_2's CLK_N-to-Q tables at 5 ns slew failed there, because the waveform with the dense corners of the output edge passed ngspice's 1000-character command, and were run again with the fix of commit bd713bd, which writes such a waveform to 7 digits), and ss_n55C_1v60 whole in 73.0 minutes, of which dfbbn_2's recovery bench took about 60 minutes alone on one worker while the others had finished. The unseen-pair gate then took 12.9 minutes at ss_n55C_1v60 on 8 workers and 7.1 minutes at ff_125C_1v95 on 3 workers while ss_n40C_1v60 was characterised beside it. The whole main job was not run again from a clean clone after these changes. The gate judged 782 pairs at ss_n55C_1v60 and 568 at ff_125C_1v95, every measured table. At ss_n55C_1v60 one pair misses, in dfbbn_2's RESET_B recovery, and at ff_125C_1v95 six, in the removal tables of dfbbn_2 and dlrtn_1 and the recovery tables of sdfrtn_1 and dlrtn_1. All of them lie in classes that also miss the kit at tt_025C_1v80, which the admission refuses and whose rows quote them.

With these tables, written with a timing group for each side state, ``signoff run signoff/strecov.toml`` on the library of commit 9ec994b gives the reference medians of delays and slews as 4.1% at tt_025C_1v80 (six cells), 8.7% at ss_n40C_1v60 (dfstp_2, dfbbn_2 and dlrtn_1) and 7.7% at ff_100C_1v95 (dfrtp_1, dfrtp_4 and sdfrtn_1), and passes its arcs check on every delay, slew and constraint table of the five corners, 1254 items. The delay gate of the same commit judged every written delay and slew table with more than one side state in the middle of every interval of both axes, 4680 points at tt_025C_1v80, 2232 at ss_n40C_1v60, 2304 at ff_100C_1v95, 5216 at ss_n55C_1v60 and 4536 at ff_125C_1v95, each in side states reached with the delay run's timing, and every such point passes. The worst come to 0.94 of the bound at ss_n55C_1v60 and 0.91 at ss_n40C_1v60, both in dfbbn_2's Q_N fall transition from SET_B with CLK_N and D high, 0.74 at ff_125C_1v95, 0.73 at ff_100C_1v95 and 0.72 at tt_025C_1v80 (reports/delays_CORNER.md). Held for other times, a state gives other transitions: with CLK and D high, dfrtp_4's Q fall transition from RESET_B at tt_025C_1v80, at 1.394 ns and 1.05 fF, is 66.3 ps after the state was held 0.5 ns and 68.8 ps after 12 ns, where the delay run holds it 4 ns (the direct runs recorded in tests/test_direct_timing.py with commit 9ec994b), and with the slowest RESET_B ramps at ss_n55C_1v60 and CLK high, a check of a state held much shorter or far longer than the run's steps, as behind a clock stopped high, fails the bound against that table. Most of those runs came from the cache of earlier gate runs, so their minutes are no measure of the gate. Its first run at ss_n55C_1v60, on the kit's grid and with an empty cache, took 11.9 minutes on 7 workers, most of it the 16 states of sdfrtn_1's clear arc in one process, and a state with more than 16 points now runs in a process of its own. Before the grid gained the points of DELAY_STEPS the gate missed at 8 of 4536 points at tt_025C_1v80 and 52 of 4536 at ss_n55C_1v60, all in the fall transitions of the clear arcs of dfrtp_4, dfrtp_1 and sdfrtn_1. The single miss of an earlier arcs check at ss_n40C_1v60 with every cell's delays written, dfrtp_1's RESET_B-to-Q fall transition at 1.202 ns and 2.817 fF (68.62 ps in the table against 65.13 ps), lies in the interval that DELAY_STEPS now cuts in two. The recovery and removal classes now written at the added corners are the recovery of dfrtp_1, dfrtp_4 and dfstp_2 and the removal of dfrtp_1, dfrtp_4, dfstp_2 and sdfrtn_1, at both ss_n55C_1v60 and ff_125C_1v95, with every cell's delay and slew tables.

Continuous integration
----------------------

``.ci/run`` installs the package into .venv, runs ``make test`` and prints the minutes of every step and then the list of unmet figures. CI is held under 80 core-minutes, 40 minutes on two cores. With dfrtp_1 at ss_n55C_1v60 added the run of commit 18c7b86 took 40.5 minutes, so dfrtp_1's plain run at tt was cut. The delay, slew, setup and hold tables then added their own fresh characterisation, the direct timing tests, a larger signoff run and the STA of reset_sync, so the sample was cut again: dfrtp_1 at ss_n55C_1v60 (13.3 minutes) is written from reports/data, as are the setup and hold tables of the sample cells, and the sample measures the delay tables of dfrtp_1 and dlrtn_1 afresh. While every setup and hold table stays left out, CI runs the setup and hold stimulus through its unit tests only (tests/test_timing_arcs.py), and the direct timing tests compare the committed values of one setup point of dfrtp_1 and one non-sequential point of dfbbn_2 with decks of their own. signoff's arcs check and the unseen-pair subset will judge those tables once they are written. The minutes below are those of the run of commit 1d718c9, with the delay and slew tables at all five corners, on a clean clone limited to two cores (``taskset -c 0,1``) on the development machine with an empty HOME, 17.6 minutes or 35 core-minutes in all, so the fresh sample was not cut further.

.. list-table::
   :header-rows: 1

   * - step
     - minutes
   * - install
     - 0.5
   * - unit and ngspice tests (pytest), the direct timing tests and the search from two seeds included
     - 2.0
   * - sample: dfrtp_1 and dlrtn_1 characterised afresh at tt_025C_1v80 on the extracted netlist for their constraint, capacitance and delay tables, dlrtn_1 on the plain netlist, the rest of the five corners written from reports/data
     - 8.8
   * - netlist check of the six cells
     - 0.1
   * - ``signoff run`` of both configurations, 26 cells and corners with their delay tables in signoff/strecov.toml, the three faults included
     - 3.1
   * - kit gate at the three shipped corners and admission at the two added ones
     - 0.1
   * - plain acceptance with the wiring study
     - 1.2
   * - unseen pairs, fixed subset at tt_025C_1v80, and dfrtp_1 at ss_n40C_1v60 and ss_n55C_1v60
     - 1.8
   * - STA of tests/cases/reset_sync at the five corners, and its reports compared with the committed ones
     - 0.0
   * - total
     - 17.6

The mismatch step (``make mismatch-ci``: the netlists extracted again, the reference deck of seed 1 with 25 copies, the nominal run, the scales and the 25 paired samples, then the gates of the committed reports/mismatch.md) came after that run. Alone on two cores (``taskset -c 0,1``) with the code of commit 4095f85 it took 1.8 minutes, 2.1 core-minutes of user time, which brings the total to about 19.4 minutes or 39 core-minutes.

The delay gate's subset (``make delays-ci``) came with the timing groups for each side state, which also raise signoff's arcs items from 533 to 1254. The whole CI of commit a05f055, on a clean clone limited to two cores with an empty HOME, took 26.6 minutes: install 0.5, pytest 3.2 (the gate's unit tests and its second simulation included), sample 8.7, netlist check 0.1, signoff 3.4, kit gate 0.1, plain acceptance 1.2, unseen pairs 1.8, delay gate 6.0, mismatch 1.6, STA 0.0 and the list 0.0 minutes. In that commit each side state of the gate's subset loaded the models in a process of its own. From commit 69ae6c9 a state with 16 points or fewer shares its table's process, and the step alone then took 3.3 minutes on two cores with an empty cache (6.2 core-minutes of user time), so the whole run comes to about 24 minutes.

signoff's own cost in that run, on two cores: the logic check took 72 s and the arcs check 74 s over the 26 cells and corners of signoff/strecov.toml, about 5.6 s of wall time or 11 core-seconds a cell and corner, the faults 108 s and the reference check 9 s, and signoff/strecov_extracted.toml 10 s. The 13 shipped corners not yet characterised would add about 78 cells and corners, some 15 core-minutes at that rate.

The previous table, of the run of commit e037244 with delay tables at tt_025C_1v80 only, gave 18.3 minutes on two cores (install 0.5, pytest 2.1, sample 10.2, netlist check 0.1, signoff 2.2, kit gate 0.1, plain acceptance 1.4, unseen pairs 1.7 and STA 0.0 minutes). This change leaves the sample as it was, so the sample's shorter time in the later run is no saving of it. The same steps took 32.1 minutes in the run of commit 8fdc4bc, before the guard, on two cores of the machine of that time (install 1.0, pytest 5.0, sample 15.9, netlist check 0.1, signoff 4.0, kit gate 0.2, plain acceptance 2.1 and unseen pairs 3.8 minutes). That run was made in an earlier session, on a machine not known to be this one, so the difference is not the guard's cost. The runs a point under "Measurement" give that cost instead: 25% to 38% more runs a point and criterion at tt_025C_1v80.
