Design review findings
======================

This page is the project's table of the findings of the design review of the
plan, numbered as in the review. For each finding it gives the severity, the
fix in the design (or the reason there is none), the test or run that must
show the fix, and the part of the project that carries that test. The failing
case of each finding follows the table, and the results of the tests that
have been run close the page.

Parts
-----

The project is built in parts, one issue each. Parts 1 to 13 are built.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Part
     - Content
     - Findings
   * - 1
     - Row template, stick-to-layout and the first central cells (tap_1,
       fill_1, conb_1, inv_1) through sign-off in CI
     - 2, 7, 10
   * - 2
     - Characteriser, Liberty and Verilog
     - 5, 6
   * - 3
     - Schmitt central cells schmitt_inv_1 and schmitt_buf_1, their benches
       and the specification rows at all five corners
     - 1 in part, 6 (bench gmin)
   * - 4
     - OpenROAD platform and the routed central block
     - 2 and 3 in the block
   * - 5
     - The stick generator split into parser, geometry and writers, and the
       gdstk fallback writer with its comparison against Magic
     - 2 (hints in the gdstk GDS), 8
   * - 6
     - The reference solver of the chapter's Schmitt trigger, its ngspice
       runs, and a level-1 fit of the kit's thick-oxide devices
     - 5 (reading the sweeps)
   * - 7
     - The SR latch srlatch_n_1, with its statetable Liberty, its benches
       and the latch in the routed central block
     - 3 for the latch, 4, 12, 13, 14
   * - 8
     - The remaining cells schmitt_nand2_1, schmitt_inv_2 and buf_2, with
       the NAND's faults, and buf_2 as the resizer's buffer in the block
     - 3 for the new cells, 15
   * - 9
     - The sizing loop's first part: one point from netlist to extracted
       figures at five corners, feasibility from the limits file, the Pareto
       table, six CI points and the three loop faults
     - 1, 5 in the loop, 6 (ranking)
   * - 10
     - The sizing loop's second part: ``make sweep`` over the grids of
       schmitt_buf_1 and schmitt_inv_1, the chosen point of each adopted
       into the library and rebuilt in CI
     - 1 and 6 on the chosen points, 9, 18, 20, 21
   * - 11
     - The one-page datasheet of every cell, written by ``make datasheets``
       from the committed views, a DC run of its own and the latch's
       transient bench, and held by ``[[rebuilt]]``
     - 16, 17
   * - 12
     - The four-channel debounce block, placed and routed, its logic bench
       on the RTL and the routed netlist, its transistor-level simulation
       after extraction and its sleep current, with inv_1 and buf_2 sized
       for sleep and the flow's netlists read through Yosys
     - 3 for the debounce block, 19
   * - 13
     - The 5.0 V option, first part: the lock of ten corners, the Schmitt
       cores of schmitt_buf_1 and schmitt_inv_2 redrawn with fewer diffusion
       breaks, the sizing loop at ten corners with screening corners, new
       grids and the chosen points of schmitt_buf_1 and schmitt_inv_1
       adopted, with schmitt_inv_2 following schmitt_inv_1
     - 23 for the loop, 25

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 26 26 20

   * - No.
     - Finding
     - Severity
     - Fix
     - Test
     - Part and status
   * - 1
     - The loop judges feasibility at corners other than the
       specification's.
     - High
     - The loop reads its corners from the ``[[corner]]`` list of
       ``signoff/hush.limits.toml`` and accepts a point only if it passes at
       all of them, five in the first release and ten since part 13. CI
       runs its six points at every corner.
     - A loop test marks the minimum-size point infeasible and names
       sf_n40C_3v30, and marks a long-L point infeasible at ss_125C_3v00.
       ``signoff run`` passes the specification rows on the chosen point.
     - Parts 3 and 9, run in CI (``make test``): the specification rows of
       schmitt_inv_1 and schmitt_buf_1 pass at all five corners on the sizes of
       ``cells/sizes.toml``. ``tests/test_loop.py`` marks the minimum point
       infeasible at sf_n40C_3v30 (Vth- 28.34% in the committed ``runs/pareto/ci.csv``) and the ``long_output``
       point infeasible on delay at ss_125C_3v00. Part 10 adopted the chosen
       points of both cells, and the specification rows pass on them in
       ``signoff run``. Part 13 runs the loop at the ten corners, and the
       chosen points of its sweep pass the rows at all ten.
   * - 2
     - hvi and hvntm are grown per cell, so a merged block fails DRC.
     - High
     - Every cell's .mag, fill_1 and tap_1 included, carries
       ``MASKHINTS_HVI`` across the whole width and past both rails, and
       ``MASKHINTS_HVNTM`` as a band over the n-device region, kept clear of
       p taps. As built, hvi and nwell end at the side edges of the cell,
       the hvntm band lies 0.7 um from the flipped row's band, and nsdm and
       psdm are carried as hints too (``doc/template.rst``). The gdstk
       fallback draws the same rectangles.
     - The abutment check of ``signoff run`` over every pair of row cells,
       fill_1 and tap_1 included, in every flip, and its drc check. The
       routed check of the central block.
     - Parts 1 and 4, run in CI (``make test``). The routed check of the
       central block passes, with Magic's and KLayout's DRC of the GDS that
       the flow merged from each cell's own GDS.
   * - 3
     - OpenROAD deletes or resizes instantiated Schmitt cells.
     - High
     - ``set_dont_touch`` on every instantiated Schmitt and latch instance
       and on every net on a Schmitt pin before floorplan repair. Ports that
       feed a Schmitt pin are not buffered (``port_buffers.tcl``).
     - The count of each Schmitt and latch cell after synthesis equals its
       count in ``6_final``, and every S_N and R_N net runs from its port to
       the pin with no buffer.
     - Parts 4, 7 and 8, run in CI (``tests/test_block.py`` on the central
       block, whose Schmitt A pins and latch S_N and R_N pins all sit on
       input ports).
   * - 4
     - The DC operating point of the SR latch lands on its metastable point.
     - High
     - Each stored state is set by a transient or ``.nodeset`` before the
       operating point, and an operating point whose outputs are not within
       10% of a rail is rejected. S_N thresholds are measured on Q with R_N
       held low, and R_N thresholds on Q_N with S_N held low.
     - The latch's DC bench at tt gives both hold currents under 1 nA with
       Q at a rail, and a copy of the bench without the state setting fails.
     - Part 7, runs in CI (``tests/test_latch_figures.py``). As built, the
       state is set on the inner nodes sq and sqn and the guard reads them,
       since the output inverters hide the metastable point (finding 14).
   * - 5
     - A failed ngspice measure leaves a stale value and exit code 0.
     - Medium
     - Every measure has a name of its own per step (figure, corner, slew,
       load), and the reader requires exactly one numeric value for each
       expected name. A ``failed`` measure, an error line, a missing name or
       a truncated log fails the run, and the loop writes such a point as
       infeasible with its reason.
     - Reader tests. The reader raises on the failing log and on a
       truncated log, and reads a clean one.
     - Parts 2 and 9, run in CI (``tests/test_spice.py``, and
       ``tests/test_loop.py``, where a point whose log is cut short is
       written infeasible with its reason).
   * - 6
     - gmin is lost at ``reset``, and gmin 1e-15 still biases long-L
       leakage.
     - Medium
     - gmin is set by ``.option`` in the netlist and never by ``option`` in
       ``.control``, and the benches carry ``.option gmin=1e-15``. Liberty
       leakage is taken at 1e-15. The loop ranks points by leakage at 1e-18,
       prints the 1e-15 figure and the share of gmin beside it, and treats
       differences smaller than that share as ties.
     - Every leakage figure recorded in one session agrees within 2% with a
       lone ``.op`` deck at the same gmin. The chosen point's IDD at 1e-18
       and at 1e-20 agree within 1%.
     - Parts 2, 3 and 9, run in CI for inv_1 (``tests/test_inv_figures.py``),
       for the DC bench of schmitt_buf_1 (``tests/test_schmitt_figures.py``)
       and for the loop (``tests/test_loop.py``): each chosen point's leakage
       at 1e-18 and 1e-15 against lone decks, and 1e-18 against 1e-20. The
       loop measures both gmins in one ngspice process, so its ranked
       figures at 1e-18 follow an ``option`` line in ``.control``, with no
       ``reset`` after it, and the lone decks check them. The ranking and
       the tie rule are part 10's.
   * - 7
     - Magic's timestamp makes every committed .mag differ from its rebuild.
     - Medium
     - The generator writes a fixed ``timestamp`` line into every .mag
       after Magic has saved it.
     - A pytest that two builds of every cell give byte-equal .mag files,
       and the rebuilt check of ``signoff run``.
     - Part 1, runs in CI (``make test``).
   * - 8
     - The XOR of the gdstk fallback against Magic's GDS fails on a correct
       layout.
     - Medium
     - The gdstk GDS is read into Magic and written back before the XOR, and
       both layouts are extracted and DRC-checked. The fallback runs only
       when asked for by name, so a failure of Magic is an error and never a
       silent switch of writer.
     - After the round trip the XOR of schmitt_inv_1 is empty, and a poly
       gate shifted by one grid step in the gdstk path is caught.
     - Part 5, runs in CI (``make test``): the XOR is empty on every cell,
       the planted poly shift is caught by the faults check, and the
       fallback's GDS passes the drawn checks of ``signoff``.
   * - 9
     - The grid of ``make sweep`` is unbounded, and ``.lib`` loading is
       slow.
     - Medium
     - Devices are tied in the groups of the plan's sizing loop, and
       ``doc/loop.rst`` states the grid of 1,000 to 2,000 points inside the
       width caps. The models are loaded by expanding the corner's section
       of ``sky130.lib.spice`` into ``.include`` lines.
     - ``make sweep`` reports its point count and seconds per point, and
       ``doc/ci_budget.rst`` records the time of each CI step measured on a
       2-core run.
     - The expansion of the models is part 2's and runs in CI with the
       characteriser and the loop. Part 10's ``make sweep`` reports its point
       count and progress, and ``doc/loop.rst`` states the grids, the 39.0 s
       of one point on one core and the sweeps' times on 8 cores.
   * - 10
     - A one-site tap fails abutment beside thick-oxide cells.
     - Medium
     - tap_1 is two sites wide, with its p tap at least 0.37 um from every n
       diffusion, the flipped row's included. As built, the p tap straddles
       the VGND line, 0.41 um from the n diffusion of both rows, and the n tap
       lies 0.33 um inside both side edges, where the tap's nwell ends. The
       tap's extents are kept in ``tech/template.toml``.
     - The abutment check of ``signoff run``, tap_1 against every row cell
       in every flip. DRC of the routed central block.
     - Parts 1 and 4, run in CI (``make test``). The routed central block
       passes DRC with sixteen taps beside every other row cell.
   * - 11
     - Sign-off re-simulates leakage at the default gmin only.
     - Refuted
     - None. The claim rests on ``signoff sim`` of a bench, not on the arcs
       check, which compares Liberty leakage with runs at the configured gmin
       and at 1e-15.
     - None
     - None
   * - 12
     - min_pulse_width taken at the slowest slew alone fails the arcs check.
     - High
     - min_pulse_width is a timing group on S_N and R_N indexed by input
       transition over the grid, each entry the least low pulse that sets
       the latch at that transition, found by bisection at the file's
       corner.
     - The arcs check passes the pulse-width items of S_N and R_N at both
       Liberty corners, and a separate transient deck applies 0.9 and 1.1
       times one entry.
     - Part 7, runs in CI (``signoff run`` and
       ``tests/test_latch_characterise.py``).
   * - 13
     - A width from tt or ss does not set the latch at sf_n40C_3v30.
     - High
     - Each Liberty file carries its own corner's widths. The own bench
       measures the least pulse at all five corners.
     - The own row ``srlatch_n_1_liberty_pulse`` at tt and ss, and the
       transient bench's least pulse at all five corners.
     - Part 7, the row runs in CI (``signoff run``). The datasheet that
       gives every corner's width is not written yet.
   * - 14
     - The state setting lands on the metastable point, and buffered outputs
       hide it.
     - High
     - The stick file labels sq and sqn, the state is set on them, and an
       operating point is refused unless sq and sqn lie within 10% of
       opposite rails and the supply current is under 1 uA.
     - A case that plants the metastable point is refused, and the DC bench
       gives both stored-state currents under 1 nA.
     - Part 7, runs in CI (``tests/test_latch_figures.py`` and
       ``tests/test_latch_characterise.py``).
   * - 15
     - The B nfet's place is open, and the NAND's leakage misses its worst
       state.
     - Medium, high if the nfet sits above z
     - The B nfet sits between the source of M5 and VGND, and the NAND's
       leakage figure is the largest over its four input states.
     - A planted patch that moves the nfet above z fails the leakage row of
       schmitt_nand2_1.
     - Part 8, runs in CI (the ``[[fault]]`` entry
       ``nand2_b_nfet_above_z`` of ``signoff run`` and
       ``tests/test_nand_inv2_figures.py``).

   * - 16
     - A page that names its commit, or an SVG with random ids, differs from
       its rebuilt copy on every landing.
     - Medium
     - A page names the file and command of each source and never a commit.
       The SVGs carry fixed metadata, no date and a fixed ``svg.hashsalt``.
     - One page built twice gives the same bytes, no page holds a commit,
       and ``[[rebuilt]]`` holds every page and figure.
     - Part 11, runs in CI (``tests/test_datasheet.py`` and the rebuilt
       check of ``signoff run``).
   * - 17
     - A latch page with the Liberty corners alone passes a set pulse that
       fails at -40 C.
     - High
     - The page gives the least set pulse at all five corners from the
       latch's transient bench, at the grid's smallest slew and at 10 us.
     - The latch page's pulse table holds five corners, and its
       sf_n40C_3v30 figures equal those of the bench.
     - Part 11, runs in CI (``tests/test_datasheet.py``).
   * - 18
     - A pairwise tie rule makes the chosen point depend on the order of the
       rows.
     - High
     - The tie set is every feasible point within gmin's share of the least
       leakage, measured from the least point, and the tie is broken by the
       delay at ss_125C_3v00, then the width, then the grid index. Rows are
       taken in grid order.
     - The three-point chain of the finding in both orders picks the same
       point, and a copy of the rule with least and greatest exchanged picks
       another.
     - Part 10, runs in CI (``tests/test_loop.py``, the tests of the chosen
       point).
   * - 19
     - A sum over the Schmitt and latch cells alone misses the plain cells
       that set most of the block's sleep current.
     - High
     - The sum runs over every instance, plain cells and ties included, each
       at its operating-point current in the state it holds at rest. inv_1
       and buf_2 take long L on the devices that are off at rest.
     - The block's operating point after extraction against that sum within
       10% at tt_025C_3v30 and ff_125C_3v60, with each cell's share in
       ``doc/block.rst``.
     - Part 12, runs in CI (``tests/test_debounce_extracted.py``).
   * - 20
     - The sweep overruns its budget with the 125 C corners on every point.
     - Medium
     - The three report-only corners at 125 C and 3.3 V run on the points of
       the feasible front and the chosen point only, and the grid is bounded.
     - ``doc/loop.rst`` gives the measured seconds per point and the time
       of the sweep on this machine's 8 cores.
     - Part 10, ``make sweep`` run once, outside CI (``doc/loop.rst``).
   * - 21
     - Thresholds from a DC sweep sit on the unsafe side of the benches'
       ramp.
     - Low
     - The loop measures the thresholds on the same 20 us ramps as the DC
       benches.
     - On the chosen point of each cell the loop's thresholds equal those
       that ``signoff sim`` prints for the DC bench.
     - Part 10, runs in CI (``test_thresholds_equal_the_dc_bench``).
   * - 23
     - The 1.8 V corners carry roles chosen for 3.3 V: the slow Liberty file
       is not written at the slowest corner, and the loop's ramp and delay
       corner do not fit the near-threshold cells.
     - High
     - ``cells/loop.toml`` gives each limits file its own objective corner,
       delay corner, threshold ramp, screening corners and report corners,
       and names the limits file of each cell. A setting that names a corner
       its limits file does not hold is refused. The slow 1.8 V Liberty file
       at ss_n40C_1v60 belongs to the near-threshold cells, which are not
       built yet.
     - A loop setting that names a corner missing from its limits file is
       refused with a clear message. A near-threshold point's thresholds
       equal its 200 ms bench within 0.01% of VDD.
     - Part 13 for the loop, runs in CI (``tests/test_loop.py``). The
       near-threshold cells, their bench and the slow 1.8 V Liberty file
       are not built (``brief:release:near_threshold_1v8``).
   * - 25
     - The sweep at ten corners overruns 2 hours on 8 cores, because most
       points are feasible.
     - Medium
     - Every point of a sweep runs its objective corner and the screening
       corners, and stops at its first failure there. The other corners run
       only on the front and the tie set, repeated until every member has
       passed every corner. A row names the corners it ran, and a row that
       skipped one is never called feasible.
     - On a case grid the lazy sweep and a sweep of every point at every
       corner choose the same point, and no row that skipped a corner is
       called feasible.
     - Part 13, runs in CI (``tests/test_loop.py``). ``make sweep`` ran once
       outside CI (``doc/loop.rst``).
   * -
     - The characteriser ran ngspice in its plain mode, so inv_1's fall at
       ss_125C_3v00 missed 5% or 2 ps.
     - High
     - It runs with ``ngbehavior=hsa``, as ``signoff`` does.
     - ``test_slow_corner_fall_agrees_in_the_mode_of_signoff``
     - Part 2, runs in CI.
   * -
     - The DC benches' 20 us ramps read the hysteresis high, and
       schmitt_buf_1 fails the floor at ff_125C_5v50 on a slower ramp.
     - Medium
     - The documents say so. The 5.0 V option is not built.
     - None yet.
     - Part 13, listed under ``brief:release:5v0_option``.

Failing cases
-------------

1. Loop corners
^^^^^^^^^^^^^^^

With every device at W = 0.42 um and L = 0.5 um, Vth- lies between 32.1% and
33.1% of VDD at tt, ss and ff at 25 C and at tt at 125 C. These were the
loop's corners (tt in CI, and tt, ff, ss and 125 C in the sweep), so the loop
marked the point feasible. At sf_n40C_3v30 Vth- is 28.4% and fails the 30%
row. At ss_125C_3v00 schmitt_buf_1 with a minimum output inverter takes
2.15 ns into 50 fF against its 2.0 ns bound, and schmitt_inv_1 at L = 0.6 um
takes 5.67 ns against 5.0 ns. Minimising leakage drives the chosen point onto
exactly these edges.

2. Thick-oxide markers
^^^^^^^^^^^^^^^^^^^^^^

Magic writes hvi only around each cell's thick-oxide diffusion, grown by
0.185 um, and over the nwell that holds it. It writes hvntm only around n
diffusion. fill_1 has no diffusion and gets no hvi at all. The flow merges the
GDS of each cell, so the row inv_1, fill_1, inv_1, inv_1 fails nwell.9 and
hvi.2a on the fill, and fails hvi.2a and hvntm.2 across a 0.43 um gap where n
diffusion sits 0.40 um from the side edge. A row assembled in Magic hides the
fault, because Magic adds hvi in the parent cell.

The design review found that Magic writes hvi (75/20) edge to edge from the
property, fill_1 included. The abutment check of ``signoff`` places the row
cells side by side, in every pair and flip and in rows that share rails, and
judges the array with the kit's KLayout deck and Magic's full rules.

3. Schmitt instances in OpenROAD
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With kit cells standing in, the flow's global placement step
(``remove_buffers``, ``buffer_ports``) deleted two instantiated dont_use
buffers and logged "Removed 2 buffers", and ``repair_design`` resized a
dont_use inv_1 driving 2 pF to inv_8. dont_use keeps a cell out of synthesis
and the resizer but does not protect an instance that already exists. In the
block, schmitt_buf_1 and buf_2 would vanish, so the routed check fails,
schmitt_inv_1 could become a plain inverter, and a buffer would be inserted in
front of every Schmitt input.

4. SR latch operating point
^^^^^^^^^^^^^^^^^^^^^^^^^^^

A NAND SR latch at W = 0.42 um and L = 0.5 um, at tt and 25 C with gmin 1e-15
and S_N = R_N = 3.3 V, settles under a plain ``op`` at Q = Q_N = 1.36 V and
draws 39.7 uA. Unequal junction areas, as an extraction gives, do not move it.
The hold-state leakage row would fail by a factor of about 4000 on a correct
design, the Liberty leakage would be wrong by the same factor, and a DC sweep
of S_N would start from this point. Vth+ of S_N cannot be seen on Q while R_N
is high, because Q holds once it is set.

5. Failed measures
^^^^^^^^^^^^^^^^^^

Two DC sweeps run in one session, and the second stops at 1.5 V, short of
Vth+. Its ``meas`` prints ``failed``, the echo prints ``vth_rise =`` with no
number, and ngspice exits 0. The last ``vth_rise = number`` line in the log is
2.065 V, from the first sweep, and a reader that takes the last match returns
it.

6. gmin
^^^^^^^

In ngspice 45, ``option gmin=1e-15`` in ``.control`` followed by ``op`` gives
0.281 pA for schmitt_inv_1 at L = 1.0 um with the input high at tt. After
``reset`` the same ``op`` gives 16.8 pA, at the default gmin. Even at 1e-15,
gmin adds about 17 fA to the core, which reads 0.249 pA at 1e-15 against
0.231 pA at 1e-18 (8%), and 78.6 fA against 61.1 fA at fs and -40 C (29%). Ranked at
1e-15, points would be ordered partly by gmin.

7. Magic timestamp
^^^^^^^^^^^^^^^^^^

The same cell saved twice, 3 s apart, gives two files that differ only in
their ``timestamp`` line. The rebuilt check of ``signoff`` compares committed
and rebuilt views other than Liberty word for word, so every landing would
fail it.

8. Fallback writer comparison
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A thick-oxide nfet painted in Magic and written to GDS also holds nsdm
(93/44), hvi (75/20), hvntm (125/20), li1 and a 0.17 um by 0.17 um licon cut,
all generated by Magic. A gdstk writer emits only the drawn shapes, so an XOR
on every central cell reports differences on a correct layout.

9. Sweep size and model loading
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

W, fingers and L of eight devices make 24 parameters, and two levels of each
give 16.8 million points. Each point loads the models four times, at 8.8 s a
load with ``.lib ... tt``, before Hdl21, Magic and ``signoff extract`` add
their own time, so the sweep would take years. Expanding the corner's section
into ``.include`` lines loads the models in 0.45 s. The expansion is part of
the characteriser.

10. Tap cell width
^^^^^^^^^^^^^^^^^^

A one-site tap with a centred p tap, between cells whose n diffusion ends
0.15 um from the edge, fails diff/tap.15b (spacing of p tap to n diffusion)
and hvntm.2 in Magic's full rules. The flipped row puts n diffusion 0.235 um
below VGND, under the tap. A two-site tap was found clean.

11. Leakage in sign-off
^^^^^^^^^^^^^^^^^^^^^^^

The claim was that ``signoff`` re-simulates leakage only at ngspice's default
gmin, so that every Liberty leakage taken at 1e-15 would fail the arcs check
by a factor of 7 to 69. The claim came from ``signoff sim`` on a bench. The
design review refuted it from the wording of the arcs check's leakage items
and from its source. The arcs check simulates each state at the configured
gmin and at 1e-15 and passes a Liberty figure near either. The specification
benches carry their own ``.option`` line, so they run at gmin 1e-15
themselves.

23. Roles of the 1.8 V corners
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Into 50 fF with 1 ns edges, inv_1 takes 5.17 ns at ss_n40C_1v60 against
3.86 ns at ss_125C_1v60, and schmitt_inv_1 9.32 against 7.36 ns, so a slow
Liberty file at ss_125C_1v60 is 14 to 34% optimistic. The loop's 20 us ramp
reads Vth- of schmitt_inv_1 as 24.2% of VDD at ss_n40C_1v60, where a 200 ms
ramp reads 30.9%, so every near-threshold point would fail. The loop of the
first release stopped when its delay corner, ss_125C_3v00, was missing from
the limits file. These are the review's schematic probes.

25. Sweep budget at ten corners
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A point cost about 10.5 s of build and 5.7 s a corner in the review's
timing, so a feasible point costs about 67 s at ten corners. 584 of the first
sweep's 796 points were feasible, so stopping at the first failure saves
little, and the two grids alone would take about 90 minutes on 8 cores
before the grids of the NAND and the near-threshold cells.

Checked and found sound
-----------------------

The design review found the following points of the plan sound. They concern the
plan's starting template. The template that part 1 built moves the n diffusion
and the nwell edge up, and ``doc/template.rst`` gives its values.

* Rows that share VGND need 2.0 um between their nwells, which an nwell edge
  1.0 um above VGND gives. A 0.42 um nfet below the edge needs the edge at
  1.085 um or more.
* The n and p devices of a cell can reach 2.84 um of width together, with at
  least 0.76 um between them.
* Nine of the eleven met1 tracks of a row are free for wiring.
* schmitt_buf_1 fits in 10 sites at L = 0.5 um. L = 1.0 um on every device
  would need 14 sites.
* The specification can be met. With M1 and M2 at 0.63 um, every corner
  gives Vth+ of at most 66.3%, Vth- of at least 31.6% and hysteresis of at
  least 23.8% of VDD.
* The planted faults are caught by the checks named for them. A floating
  input draws 23 uA with the input at 1.07 V, which the independent
  operating-point test catches. The removed M6 drain contact is caught by
  lvs, the swap of A and B by the hysteresis row of A, and the swap of S_N
  and R_N by logic. Reading pre-layout delay moves delay by 3 to 8% at 50 fF
  and by 12 to 25% at 5 fF, well beyond the 2% of the rebuild test.
* OpenSTA reads a Liberty SR latch described by a ``statetable`` without a
  warning.

Results of part 1
-----------------

The figures below come from ``make test`` on the commit that added part 1,
run on this machine, and from the development runs of ``signoff run`` that
led to it.

* Finding 2. The abutment check of ``signoff run`` passes on the array of
  tap_1, fill_1, conb_1 and inv_1 in every pair and flip, with the kit's
  KLayout deck and Magic's full rules. The first layouts, with the plan's
  starting template, failed it with hvntm.1 and hvntm.2 (a fill cell between
  two taps, and taps of rows that share VGND placed one site apart) and with
  nsdm.1, nsdm.2, psdm.1 and psdm.2 where the tap's implants met a
  neighbour's at a corner. The template was changed as ``doc/template.rst``
  records.
* Finding 7. ``tests/test_stick.py`` builds every cell twice and finds the
  .mag files byte-equal, and the rebuilt check of ``signoff run`` passes for
  cdl/, mag/ and lef/.
* Finding 10. The abutment check passes with tap_1 against every row cell in
  every flip. A p tap inside the n band at y = 0.185 to 0.595 um, tried
  first, failed Magic's hvntm.1 where the hvntm of the neighbouring rows met
  around it.

Results of part 2
-----------------

The figures below come from ``make test`` on the commit that added the
characteriser, run on this machine, and from ``pytest -s`` on
``tests/test_inv_figures.py``.

* Finding 5. ``tests/test_spice.py`` gives the reader a log with a failed
  measure, one whose echo has no number, one cut short, one missing a name
  and one with a name printed twice, and each fails. It also runs two DC
  sweeps in ngspice, the second stopped short of the crossing that the first
  found, and the reader refuses that log. A clean log reads.
* Finding 6. The characteriser sets gmin on an ``.option`` line. The leakage
  of inv_1 taken in its session, after the operating point of the other
  input state, was 3.587 pA with A low and 0.009506 pA with A high at
  tt_025C_3v30, the same to four digits as a lone ``.op`` deck that loads the
  models through ``.lib``. The arcs check of ``signoff run`` passed all four
  leakage items of inv_1, whose Liberty figures it found at gmin 1e-15.
* Finding 9 in part. Expanding the tt section of ``sky130.lib.spice`` into
  ``.include`` lines loaded the models in 0.3 s, against 6.8 s through
  ``.lib``, in a probe with inv_1.

Results of part 3
-----------------

The figures below come from ``make test`` on commit 1fb71da, run on this
machine, from ``pytest -s`` on
``tests/test_schmitt_figures.py``, and from the pre-layout sizing runs that
``doc/cells.rst`` describes.

* Finding 1 in part. With every device at 0.42 um and 0.5 um the falling
  threshold was 28.39% of VDD at sf_n40C_3v30, and with M1 and M2 at 0.63 um
  the worst figures over the five corners were 66.25%, 31.58% and 23.78%,
  as the review found. On the sizes of ``cells/sizes.toml`` the spec
  check passes all ten rows of thresholds, hysteresis, leakage and delay of
  both cells at all five corners, and both width rows.
* Finding 6. Both DC benches carry ``.option gmin=1e-15``. The leakage of
  schmitt_buf_1 that its bench takes after a 42 us transient was 1.3501 pA
  with A low and 1.6164 pA with A high at tt_025C_3v30, against 1.3501 pA
  and 1.6163 pA from a lone ``.op`` deck that loads the models through
  ``.lib``.
* Finding 2. The abutment check placed two taps corner to corner across
  VPWR once the Schmitt cells joined the array, and the tap's nsdm, which
  then ran up to VPWR where every other cell has psdm, made a checkerboard
  of implants that failed nsdm.1, nsdm.2, psdm.1 and psdm.2. The tap's n tap
  moved down so that psdm runs along VPWR in every cell. The width rows of
  the specification are judged on the layout's bounding box, so nwell and
  hvi no longer reach past the side edges (``doc/template.rst``). The
  abutment and drc checks pass with both changes.
* The review found that schmitt_buf_1 fits in 10 sites at L = 0.5 um. The
  drawn cell takes 11, and would at L = 0.5 um throughout, because its star
  nodes sz and sy and its output inverter each need a diffusion break
  (``doc/cells.rst``).

Results of part 4
-----------------

The figures below come from ``make block``, ``python3 -m hush.block`` and
``signoff run`` on commit 309a3d8, run on this machine. ``doc/block.rst``
gives the block.

* Finding 2. The flow merged the GDS that Magic wrote from each committed
  .mag, and the routed check of ``signoff`` passed on the central block.
  Magic's and KLayout's DRC found no violation in 208 instances, among them
  176 fill_1 and 16 tap_1 cells, and LVS matched all 76 devices.
* Finding 3. Every Schmitt instance was marked dont_touch before floorplan
  repair, and ports were not buffered. The netlist after synthesis and the
  final netlist both hold four schmitt_buf_1 and four schmitt_inv_1, and
  each of their A pins is on its input port in both. The flow's own buffering
  and repair steps are left out, since the library has no buffer, and
  ``doc/block.rst`` lists them. In the first run of the flow,
  ``global_connect`` skipped the instances already marked dont_touch
  (message ODB-0383), which leaves their rails unconnected, so the platform
  now joins the supplies before it marks them.
* Finding 10. The block's DRC passed with taps as endcaps at both ends of
  every row and inside the rows.

Results of part 5
-----------------

The figures below come from ``.ci/run`` on a fresh clone of commit 686953a,
run on this machine with an empty HOME.

* The split of the stick generator left every committed view as it was. The
  rebuilt check of ``signoff run`` passed all 27 items, the .mag and LEF
  files among them.
* Finding 8. ``make fallback`` read each gdstk GDS into Magic and wrote it
  back, and the XOR against Magic's GDS of the committed .mag was empty on
  every layer of every cell: 21 layers in conb_1, inv_1, schmitt_inv_1 and
  schmitt_buf_1, 15 in fill_1 and 13 in tap_1, with the ports in the order
  of the .mag. The faults check of ``signoff run`` caught the planted poly
  shift: ``make fallback`` exited with 2 and printed the poly XOR.
* Finding 8, the second half of its fix. ``signoff run
  signoff/hush_gdstk.toml --only drc,abutment,lvs,pex,lef,original`` passed
  every item on the fallback's own GDS. Magic's and KLayout's DRC found no
  violation in any cell, lvs passed all 12 of its items, and the abutment
  check passed on an array of the fallback's cells.
* Finding 2. The gdstk writer draws hvi, hvntm, nsdm and psdm from the same
  hints as the .mag, joined with what Magic grows around the diffusion. In a
  probe before the round trip, with a KLayout script that is not committed,
  the gdstk GDS already equalled Magic's on every mask layer once the hvi
  that Magic grows around tap_1's p tap was drawn too. That hvi reaches
  0.05 um past both side edges of tap_1. Only the label texts differed, by
  up to 3 nm, because Magic writes a text at the centre of its label box to
  1 nm, where the gdstk writer keeps it on the 5 nm grid. The round trip
  puts both in the same place.

Results of part 6
-----------------

The figures below come from ``pytest tests/test_solver.py`` on commit
4e1dd3c, run on this machine. ``doc/solver.rst`` gives the solver's results.

* Finding 5. The chapter's deck was run in ngspice with its rising sweep
  stopped at 3.0 V, short of the rising threshold at 3.563 V, and the
  reader refused the log.

Second review
-------------

A second reading of the plan and the specification raised two cases about
the SR latch, which is not built yet. Each was tried in a short ngspice run
of a schematic latch, two cross-coupled Schmitt NAND gates with every device
at W = 0.42 um and L = 0.5 um except M1 and M2 at 0.63 um. In each gate the
nfet of the plain input sits in series below M5, and its pfet lies in
parallel with the pull-up. The probe decks were written for the runs and are
not committed. The rules that follow from the cases are in
``doc/characterisation.rst`` and ``signoff/pending`` lists both cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - Case
     - Claim
     - Run
     - Result
   * - 1
     - The load on one output of the latch delays the other, so delays and
       ``min_pulse_width`` taken with that output unloaded are too short.
     - At ss_125C_3v00 with 5 fF on Q_N and a 0.2 ns input transition, the
       delay from S_N to Q_N was 0.81 ns with Q unloaded and 3.75 ns with
       50 fF on Q. The shortest S_N pulse that set the latch was 0.42 ns
       unloaded and 5.00 ns with 50 fF on both outputs, and 5.28 ns against
       11.96 ns at a 10 ns transition. A pulse halfway between lost the set
       with the outputs loaded.
     - Holds. The latch is characterised with the other output at its
       ``max_capacitance``, and ``min_pulse_width`` with both outputs at
       ``max_capacitance`` and the slowest input transition.
   * - 2
     - A closed contact that holds S_N low lets M3 of the S_N gate block the
       full supply, which neither stored state shows, so the stored states
       understate the leakage.
     - At gmin 1e-15, with each state set by a transient and an
       ``.nodeset`` before the operating point, the latch drew 6.62 pA in
       either stored state and 4.22 pA with one input low at tt_025C_3v30,
       and 1769 pA against 1184 pA at ff_125C_3v60. Node y of the S_N gate
       was at 3.291 V in the stored state with Q high and at 3.300 V with
       S_N low, so M3 blocks nearly the full supply in both.
     - Does not hold for this circuit. The stored states leak most, through
       the plain input's nfet, whose drain M6 and M5 lift to 2.60 V. The leakage
       row still takes the largest of all four states, as the plan states,
       since it costs one operating point more and serves any sizing.

Two more observations came from the same runs. A plain operating point of
the latch with both inputs high settled at Q = Q_N = 1.37 V and 39.2 uA at
tt_025C_3v30, as finding 4 describes. At the end of a 200 ns transient that
stored Q high, the inner nodes y and z of the S_N gate still stood above
VPWR (3.57 V and 3.54 V), lifted by the rise of Q, so the hold current is
taken from an operating point after the transient and never from the end of
the transient itself.

Both cases were tried again on the latch as built, whose outputs are
buffered, in the tests of part 7.

* Case 1. ``tests/test_latch_characterise.py`` moves the load of Q from zero
  to its ``max_capacitance`` of 0.1 pF at ss_125C_3v00, with a 0.02 ns input
  transition, and requires the delay from S_N to Q_N to move by less than
  2%. On commit 3b56509 it moved by 0.001% at 1509 ps and by 0.002% at
  1836.5 ps. The output inverters take the load off the cross-coupled nodes,
  so the effect that the review found on the unbuffered latch is gone. Each
  delay is still characterised with the other output at 0.1 pF, and
  ``min_pulse_width`` with both outputs at 0.1 pF.
* Case 2. The DC bench takes the largest of the four states. In
  ``signoff sim`` on commit 1c38269 the stored states drew the most at every
  corner, 0.622 pA against 0.487 pA with one input low at tt_025C_3v30 and
  207.0 pA against 162.2 pA at ff_125C_3v60.

Results of part 7
-----------------

The figures below come from the runs named in each item, on this machine.
``doc/cells.rst``, ``doc/benches.rst`` and ``doc/characterisation.rst`` give
the latch.

* Finding 3. The central block holds two latches on the input ports make_n
  and break_n. ``tests/test_block.py`` found two srlatch_n_1 after synthesis
  and in ``6_final`` and every S_N and R_N pin on its port, and the routed
  check of ``signoff run`` passed with the latch among the row cells, in the
  clean-clone run of 1c38269. LVS of the routed block matched 116 devices.
* Findings 4 and 14. In ``signoff sim`` of the DC bench on commit 1c38269 at
  tt_025C_3v30, both stored states drew 0.621 pA and 0.622 pA, with sq and
  sqn within 1e-6% of VDD of opposite rails. In ``tests/test_latch_figures.py``
  a copy of the bench whose state setting is a ``.nodeset`` on the outputs
  alone, and a copy with no state setting, both land on the metastable point
  of the schematic latch (sq and sqn at 40.3% of VDD, 38.6 uA) and are
  refused. On the extracted netlist both copies settle in the set state
  whichever state they were meant to store, and the guard refuses the wrong
  state. In ``tests/test_latch_characterise.py`` a ``.nodeset`` of sq and
  sqn at 40% of VDD plants the metastable point, sq = sqn = 1.331 V at
  38.6 uA, while the output inverters hold Q = Q_N = 3.021 V, within 10% of
  the rail, and the characteriser refuses it.
* Finding 12. In the clean-clone run of 1c38269 the arcs check passed the
  pulse-width items of S_N and R_N at both Liberty corners. At
  tt_025C_3v30 the table gives 1153 ps at a 20 ps transition, and the cell
  worked at 1211 ps and was disturbed at 807.2 ps. At ss_125C_3v00 the
  figures were 1735, 1821 and 1214 ps. In the same run
  ``tests/test_latch_characterise.py`` applied 0.9 and 1.1 times the entries
  of S_N at a 0.2 ns transition and of R_N at 150 ns in a deck of its own,
  and the latch kept its state at 0.9 times and changed it at 1.1 times.
* Finding 13. The least set pulse at a 10 us transition, with both outputs
  at 0.1 pF, was 4713, 4396, 3891, 5853 and 4347 ns at tt_025C_3v30,
  ss_125C_3v00, ff_125C_3v60, sf_n40C_3v30 and fs_n40C_3v30 in
  ``signoff sim`` of the transient bench on commit 1c38269, so it is largest
  at sf_n40C_3v30. The own row ``srlatch_n_1_liberty_pulse``, which applies
  every entry of the corner's Liberty file, passed at tt_025C_3v30 and
  ss_125C_3v00 in ``signoff run --only spec`` on that commit. Before the
  entries carried their 2% margin, the row failed at tt_025C_3v30 and a
  10 ns transition. That entry, 7.279 ns, was the least pulse of the
  characteriser's bisection, and the bench's deck, with another time step,
  needed 0.1% more.

Results of part 8
-----------------

The figures below come from the runs named in each item, on this machine.
``doc/cells.rst`` and ``doc/benches.rst`` give the three cells.

* Finding 15. In ``signoff sim`` of the DC bench of schmitt_nand2_1 on
  commit 91d9e6d, A high with B low drew the most at every corner, 0.243 pA
  at tt_025C_3v30 against 0.192 pA with both inputs high, and 96.2 pA
  against 55.3 pA at ff_125C_3v60, and the leakage row took that state. The
  probe of the review gave 2.83 pA and 0.27 pA at tt for sizes of its own.
  In the faults check of the signoff run of the same commit, the planted
  patch that moves the B nfet between M4 and the output raised the worst
  state to between 33.8 uA and 89.0 uA at the five corners, and the leakage
  row failed at all five. A copy patched the same way passed LVS against its
  own schematic.
* Finding 3. The central block now holds two schmitt_inv_2 and two
  schmitt_nand2_1, each with its Schmitt input A on an input port, and buf_2
  is the resizer's buffer. In the run of ``make block`` on commit fcfee3f,
  ``python3 -m hush.block`` found every Schmitt and latch cell in equal
  numbers after synthesis and in ``6_final``, and each of the 16 Schmitt
  pins on its port with no buffer between. The one port buffer of the block
  sits on ``arm``, which feeds only the plain B pins, and the routed check
  of ``signoff run`` passed with all ten row cells used.

Results of parts 9 and 10
-------------------------

The figures below come from the runs named in each item, on this machine.
``doc/loop.rst`` gives the loop, its grids and its chosen points.

* Finding 1. In ``runs/pareto/ci.csv``, written by ``make pareto`` on commit
  cb3701d, the minimum point fails Vth- at
  sf_n40C_3v30 with 28.33% of VDD and the delay row at ss_125C_3v00, and the
  ``long_output`` point fails on delay at ss_125C_3v00 alone. The chosen
  points pass every row at the five corners in ``signoff run``.
* Finding 5. A point whose corner log fails the strict reader is written
  infeasible with the reader's message as its reason. In the three sweeps no
  point failed that way, and no point within a width cap failed DRC, LVS or
  extraction.
* Finding 6. gmin's share at tt_025C_3v30 was 0.017 to 0.021 pA on the
  points of the sweeps, 1.4% of schmitt_buf_1's chosen leakage and 10% of
  schmitt_inv_1's, and the tie rule used it. The lone decks of the tests
  agree with the loop within 2% at both gmins, and 1e-18 with 1e-20 within
  1%, on both chosen points.
* Finding 18. The chain of three points gives the same choice in both orders
  in ``tests/test_loop.py``, and the copy with least and greatest exchanged
  gives another. In the sweep of schmitt_inv_1 the least leakage was
  0.1638 pA and the tie set within its share of 0.0175 pA held the chosen
  point g00203 at 0.1786 pA, the fastest at ss_125C_3v00.
* Finding 20. The report corners ran on 5 points of schmitt_buf_1 and 3 of
  schmitt_inv_1. The sweep of schmitt_buf_1's grid took 40.7 minutes on 8
  cores at commit dfdb089, and that of schmitt_inv_1 about 22 minutes at
  1190cd7.
* Finding 21. ``test_thresholds_equal_the_dc_bench`` holds each chosen
  point's thresholds within 0.01% of VDD of the DC bench at all five
  corners. With the transients at gmin 1e-18 the difference reached
  0.013%, at fs_n40C_3v30 on schmitt_inv_1, which is why the loop's
  transients now run at the benches' gmin.

Results of part 11
------------------

The figures below come from the runs named in each item, on this machine.
``doc/datasheets.rst`` describes the pages.

* Finding 16. Two runs of ``make datasheets`` on the work tree that became
  commit 099fa03 wrote the same bytes for all 28 files, and
  ``test_page_is_the_same_built_twice`` builds the page of inv_1 twice in
  CI. ``test_a_page_names_no_commit`` finds no commit in any page.
* Finding 17. The latch page gives a least set pulse of 5853 ns at a 10 us
  slew at sf_n40C_3v30, where the typical Liberty file holds 4815.91 ns.
  ``test_latch_pulse_table_holds_five_corners_and_the_bench_figure`` runs
  the transient bench at sf_n40C_3v30 through ``signoff sim`` and finds the
  page's two figures equal to the bench's.

Results of part 12
------------------

The figures below come from ``python -m hush.debounce`` on the work tree
that became commit ec1a843, on this machine. ``doc/block.rst`` gives the debounce block.

* Finding 19. The extracted debounce block drew 5.825 pA at tt_025C_3v30 and
  1885 pA at ff_125C_3v60 with every contact at rest, against 5.807 pA and
  1885 pA summed over its 592 instances, plain cells and ties included. The
  latches drew 34.5% of it at ff_125C_3v60, schmitt_buf_1 25.9%, buf_2 11.0%
  and the two inv_1 7.5%. Before inv_1 and buf_2 took long L, the block drew
  4300 pA at ff_125C_3v60, and the two inv_1 drew 49% of it.
* Finding 3. In the debounce block ``python3 -m hush.block`` found every
  Schmitt and latch cell in equal numbers after synthesis and in
  ``6_final``, each of the ten Schmitt pins on input ports on its port, and
  each of the five fed by a cell output on that same output. The one port
  buffer sits on ``enable``, which feeds only a plain B pin.

Results of part 13
------------------

The figures below come from the runs named in each item, on this machine.
``doc/loop.rst`` gives the sweep and the chosen points, and
``doc/stick.rst`` the redrawn cells.

* Finding 23, the loop's part. ``tests/test_loop.py`` refuses a setting of
  ``cells/loop.toml`` that names a corner its limits file does not hold,
  such as tt_025C_1v80 for ``signoff/hush.limits.toml``, with a message that
  names the setting, the corner and the file, and it holds the step of the
  200 ms ramp at its scaled value. The near-threshold cells, their 200 ms
  benches and the slow 1.8 V Liberty file are not built, so the other half
  of the finding's test has not run.
* Finding 25. ``make sweep`` ran both grids at commit a2efe29 in 68 minutes
  on 8 cores. The screening ran 1,578 corners on schmitt_buf_1 and 527 on
  schmitt_inv_1, where every point within a width cap at every corner would
  have run 6,080 and 1,200, and one front round of 30 and of 78 corners
  settled each front. ``tests/test_loop.py`` drives the made-up points of a
  case grid through the loop's scheduling both ways and gets the same front
  and chosen point, and a point that fails only at fs_n40C_5v00, outside the
  screening, is never chosen. No row that skipped a corner is marked
  feasible in either table of the sweep. A second sweep at commit ad15c09,
  whose corner deck drives A through a controlled source, ran the same
  corners, chose the same two points and again marked no such row
  feasible.
* The plan's finding that schmitt_buf_1 needed 11 sites even at L = 0.5 um
  throughout (results of part 3) held for the first stick. The redrawn stick
  has one break in each row and draws schmitt_buf_1 in 10 sites at
  L = 0.5 um throughout, and in 10 sites at the sizes of f2625c3 with M3
  lengthened to M6's column.

