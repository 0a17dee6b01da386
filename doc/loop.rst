Sizing loop
===========

The sizing loop looks for the device sizes of schmitt_buf_1 that draw the
least supply current in sleep while the cell still meets every row of the
specification at the five corners. Its first stage is the circuit of
schmitt_inv_1, so the same loop serves both cells. This page describes one
point of the loop, how a point is judged and ranked, the six points that CI
runs and the tests of the loop. The sweep over the whole grid and the
adoption of the chosen point into ``cells/sizes.toml`` are not built yet, and
``signoff/pending`` keeps the row ``brief:loop`` until they are.

A point
-------

A point gives the width, length and finger count of every device of
schmitt_buf_1. In a grid the devices are tied in groups, so that the count of
points stays bounded.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Parameters
   * - Input nfets
     - M4, M5
     - W and L of each
   * - Input pfets
     - M1, M2
     - W and L of each
   * - Feedback pair
     - M6, M3
     - W and L of each
   * - Output inverter
     - MN7, MP7
     - Wn and L, with Wp set by a fixed ratio to Wn

Every device has one finger in the points written so far. The fixed points
of ``cells/loop.toml`` give each device's W, L and fingers as
``cells/sizes.toml`` does, so a point may also leave the ties of the grid.

Each point runs in a folder of its own under ``build/loop/``, with one worker
process for each folder.

1. ``hush.netlist`` writes the point's CDL and SPICE netlist from the Hdl21
   module, with the point's sizes.
2. The stick generator draws the point from ``sticks/hush__schmitt_buf_1.stick``
   and gives its width in sites. A point wider than the width cap of
   schmitt_buf_1 is written as infeasible at this step and is not drawn by
   Magic. The stick is never widened to make a point fit.
3. Magic writes the point's .mag and LEF, and ``signoff run
   signoff/loop.toml --only drc,lvs`` checks the layout against the point's
   own CDL, beside tap_1.
4. ``signoff extract signoff/loop.toml`` extracts the layout with its
   parasitics into the point's folder.
5. At each corner of the ``[[corner]]`` list of ``signoff/hush.limits.toml``
   one ngspice process, running one thread, loads the corner's models once
   and measures every figure of the table below on the extracted netlist.

A point whose netlist, stick, DRC, LVS or extraction fails is written as
infeasible with the reason, and so is a point whose ngspice log fails the
strict reader of ``hush/spice.py``, which refuses a failed measure, an error
line, a missing or repeated name and a log without its closing line.

.. list-table:: Figures measured at each corner
   :header-rows: 1

   * - Figure
     - Measurement
   * - ``vth_rise_pct``, ``vth_fall_pct``, ``hysteresis_pct``
     - The input level at which the output crosses half the supply, on the
       20 us rising and falling ramps of the DC bench, in % of VDD
   * - ``tpd_5f_ns``, ``tpd_50f_ns``
     - The larger of the rise and fall delays into 5 fF and 50 fF, with the
       1 ns input edges of the transient bench
   * - ``energy_fj``
     - The charge drawn by the cell with 5 fF over one rising and one
       falling edge, times VDD
   * - ``idd_low_pa``, ``idd_high_pa``
     - The supply current with A held at VGND and at VPWR, at gmin 1e-18
   * - ``idd_low_bench_pa``, ``idd_high_bench_pa``
     - The same at gmin 1e-15, the gmin of the benches and of Liberty

The thresholds are taken from ramps because a DC sweep reads Vth- higher at
sf_n40C_3v30 and Vth+ lower at fs_n40C_3v30 than the ramps of the DC bench
that sign-off runs, which is the unsafe side. Each measurement has a cell and
a supply of its own in the deck, so the leakage cell carries nothing else.

gmin 1e-18 is set by ``.option`` in the deck. The figures at 1e-15 are
measured last, after an ``option gmin=1e-15`` line in ``.control``, because
one process measures both gmins. No ``reset`` follows that line, and the
test of the lone operating point below checks the figures at both gmins.

Judgement
---------

A point is feasible when it meets, at every one of the five corners, every
specification row of schmitt_buf_1 in ``signoff/hush.limits.toml``. The loop
reads the rows and their bounds from that file and maps each to one of its
own figures. A row of the cell whose figure the loop does not measure stops
the loop with an error, so no row is left out without notice.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure of the loop
   * - ``schmitt_buf_1_vth_rise``
     - ``vth_rise_pct``
   * - ``schmitt_buf_1_vth_fall``
     - ``vth_fall_pct``
   * - ``schmitt_buf_1_hysteresis``
     - ``hysteresis_pct``
   * - ``schmitt_buf_1_delay``
     - ``tpd_50f_ns``
   * - ``schmitt_buf_1_leakage``
     - the larger of ``idd_low_bench_pa`` and ``idd_high_bench_pa``
   * - ``schmitt_buf_1_width``
     - the width of the point's layout

The reason of an infeasible point names each failed row with its corner, its
figure and its bound.

Ranking and the front
---------------------

The objective is sleep leakage: the larger supply current of the two static
input states at the objective corner of ``cells/loop.toml``
(tt_025C_3v30), at gmin 1e-18. The table gives beside it the same figure at
gmin 1e-15 and gmin's share, the difference of the two. Two leakage figures
that differ by less than the larger share of the two points count as equal,
since gmin alone moves the figure by that much. In the six CI points the
share is 0.020 to 0.021 pA at tt_025C_3v30.

The Pareto front is marked among the feasible points over three figures, all
to be made small: the leakage, the largest ``tpd_50f_ns`` of the five
corners, and the width. A point is on the front when no other feasible
point is at least as good in all three and better in one. The front does
not depend on the order of the points.

The table
---------

``python -m hush.loop`` writes one row for every point, feasible or not, to
the table that ``--csv`` names, by default ``table.csv`` in the run folder.
The first line names the command and the commit that wrote the table, with
``with local changes`` when tracked files differed from the commit. The
columns are the point's index and name, ``feasible``, ``front``, ``failed``
(each failed row as ``corner:row``, or ``build`` or ``measure``),
``reason``, the width in sites and um, the ranked leakage with its figure at
1e-15 and gmin's share, the slowest ``tpd_50f_ns``, the sizes of every device,
and each figure of the table above at each corner, named ``corner.figure``.

While a run goes on, each finished point is appended to ``points.csv`` in
the run folder as one whole line. A run started again in the same folder
skips the points that the file holds, runs again a last line that was cut
short, and stops on a line that is garbled or a point whose sizes changed.
Progress is printed for each point with the count done, the count left and
the feasible count so far, and for each corner run with its count.

Running
-------

.. list-table::
   :header-rows: 1

   * - Command
     - Action
   * - ``make loop``
     - Runs the six CI points afresh in ``build/loop/ci``, as ``make test``
       does
   * - ``make pareto``
     - Runs them in ``build/loop/pareto`` and writes the committed table
       ``runs/pareto/ci.csv``
   * - ``.venv/bin/python -m hush.loop [POINT ...]``
     - Runs the named points of ``--points-file`` (``cells/loop.toml`` by
       default) in ``--work``, with ``-j`` processes, by default one for each
       core that the process may use

The layout of a point
---------------------

The stick file of schmitt_buf_1 was made to draw every size of the loop,
and three changes to the generator serve it (``doc/stick.rst``). The cell is
aligned left, so the input pin on site column 1 stays on the left devices
when the width changes. The output pin is on the last site, counted from the
right edge. The gate column of M6 and M1 is at least 0.55 um wide, so that
the met1 landing of A on M1's gate keeps the met1 spacing from the met1 of
VPWR on M6's drain at L = 0.5 um. A met1 landing on the contact of a narrow
device moves away from the rail to keep the met1 spacing. With the committed
sizes the layout is unchanged by all three.

Before these changes the minimum point and two other points in trial runs
(not committed) failed DRC: li1 spacing between the input pin and VGND's
contact, met1 spacing between the landings of sy and the VPWR rail, and met1
spacing between A and VPWR at column 5. In trial runs of the stick alone
(not committed), 11 sites hold the least gate lengths with about 0.27 um of
gate length to spare over the four gate columns, and unequal widths across a
shared node cost a step of spacing each, so several points with longer gates
or wider input devices take 12 sites.

The six CI points
-----------------

``make test`` runs six fixed points at all five corners. They span the grid
from every device at its least size to the longest gates that 11 sites
hold, and include the sizes of ``cells/sizes.toml`` when the loop was
written (``library``). The table gives their figures from the committed
``runs/pareto/ci.csv``, written by ``make pareto`` at the commit that its
first line names. Leakage is at tt_025C_3v30, and the delay is the slowest
of the five corners.

.. list-table::
   :header-rows: 1

   * - Point
     - Sizes
     - Leakage at 1e-18 (pA)
     - At 1e-15 (pA)
     - tpd 50 fF (ns)
     - Result
   * - ``minimum``
     - W = 0.42 um and L = 0.5 um throughout
     - 7.162
     - 7.183
     - 2.590
     - Infeasible: delay at ss_125C_3v00 and Vth- of 28.34% at
       sf_n40C_3v30
   * - ``long_output``
     - Output inverter 0.42 and 0.75 um at L = 0.77 um, with M1 and M6 at
       L = 0.55 um and M5 and M3 at 0.5 um to make room
     - 2.707
     - 2.727
     - 2.463
     - Infeasible: delay at ss_125C_3v00
   * - ``library``
     - ``cells/sizes.toml``
     - 1.596
     - 1.616
     - 1.786
     - Feasible, on the front
   * - ``long_input``
     - M1 and M5 at L = 0.65 um, M3 and M6 at 0.5 um
     - 7.043
     - 7.064
     - 1.595
     - Infeasible: Vth+ of 71.75% at fs_n40C_3v30
   * - ``long_pull_down``
     - M5 and M3 at L = 0.6 um, M1 and M6 at 0.55 um
     - 2.673
     - 2.694
     - 1.758
     - Feasible, on the front
   * - ``wide_output``
     - Output inverter 0.84 and 1.5 um at L = 0.5 um
     - 4.446
     - 4.467
     - 1.483
     - Feasible, on the front

All six take 11 sites. The minimum point fails at sf_n40C_3v30, where Vth-
is lowest, as the design review's finding 1 foresaw, and the point with a
narrow output inverter at long L fails on delay only at ss_125C_3v00. The
library point's figures at 1e-15 agree with the benches that ``signoff sim``
ran on the committed cell: 1.616 pA at tt_025C_3v30 and 515.0 pA at
ff_125C_3v60, and 1.786 ns at ss_125C_3v00.

Tests
-----

``tests/test_loop.py`` holds the loop's tests, with their inputs in
``tests/cases/loop_*``.

.. list-table::
   :header-rows: 1

   * - Test
     - What it shows
   * - ``test_ci_points_match_committed``
     - The fresh table of ``make loop`` matches ``runs/pareto/ci.csv``
       within 2% in every figure, with the same verdicts and failed rows
   * - ``test_minimum_point_fails_at_sf``, ``test_long_output_point_fails_on_delay_at_ss``
     - Finding 1 on the fresh table
   * - ``test_figure_just_past_its_limit_fails_at_that_corner_only``,
       ``test_figure_just_inside_its_limit_passes``,
       ``test_width_just_past_the_cap_fails_at_every_corner``
     - Each bound, just past it and just inside it, on a feasible case
       changed at one corner
   * - ``test_front_is_the_same_in_both_orders`` and the other front tests
     - The front of unequal points given in both orders, a point worse in
       every figure, an infeasible point and the tie within gmin's share
   * - ``test_rebuild_matches_its_committed_row``
     - The library point, rebuilt from scratch in a fresh folder, matches
       its row within 2%
   * - ``test_independent_operating_point_gives_the_leakage``
     - The rebuilt point's leakage in both states and at both gmins agrees
       within 2% with a lone ``.op`` deck on the same extracted netlist
   * - ``test_gmin_of_1e18_is_small_enough``
     - The lone deck gives the same current at gmin 1e-18 and 1e-20 within
       1% in both states (finding 6)
   * - The tests of missing and garbled input
     - A missing limits file, a corner without ``vdd``, a point without a
       device, a garbled row of a table or of the journal, and an ngspice
       log cut short each fail with a message that names the file

Faults
------

Three planted faults in ``tests/faults/`` are ``[[fault]]`` entries of
``signoff/hush.toml``. Each patches ``hush/loop.py`` in a copy of the
project, and ``signoff run`` requires the named test to pass on a clean copy
and fail on the patched one.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted bug
     - Caught by
   * - ``loop_prelayout_delay``
     - The corner deck reads the pre-layout netlist
     - ``test_rebuild_matches_its_committed_row``. In a trial run of the
       patched copy the pre-layout delay into 50 fF was 1.607 ns at
       ss_125C_3v00 against the extracted 1.786 ns.
   * - ``loop_floating_input``
     - The leakage cell's input sits on a node that nothing drives
     - ``test_independent_operating_point_gives_the_leakage``. In a trial
       run of the patched copy the operating point at gmin 1e-18 did not
       converge at any corner, so the point was written infeasible and the
       test failed for want of a leakage figure.
   * - ``pareto_exchanged``
     - The front keeps the greatest figures in place of the least
     - ``test_point_worse_in_every_figure_is_never_on_the_front``
