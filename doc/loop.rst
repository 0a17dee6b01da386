Sizing loop
===========

The sizing loop looks for the device sizes of schmitt_buf_1 and
schmitt_inv_1 that draw the least supply current in sleep while the cell
still meets every row of the specification at every corner of its limits
file. schmitt_buf_1 is schmitt_inv_1's circuit followed by an output
inverter, so one loop serves both cells. This page describes the loop's
settings, one point of the loop, how a point is judged and ranked, how a
sweep screens its points, the grids that ``make sweep`` runs, the chosen
points that the library now carries, the six points that CI runs and the
tests of the loop.

Settings
--------

``cells/loop.toml`` holds the loop's settings beside its fixed points and
grids. ``[settings]`` gives the two gmins of every cell, ranked_gmin (1e-18)
and bench_gmin (1e-15). ``[cells]`` names the limits file of each cell of
the loop, and a ``[limits."FILE"]`` table gives the settings of each limits
file. Both cells of the loop are signed at the ten corners of
``signoff/hush.limits.toml``. The near-threshold cells are not in the loop
yet, and their table is checked against ``signoff/hush_lv.limits.toml`` on
every run, so that it is ready for them.

.. list-table:: Settings of each limits file
   :header-rows: 1

   * - Setting
     - Meaning
     - ``signoff/hush.limits.toml``
     - ``signoff/hush_lv.limits.toml``
   * - ``objective_corner``
     - The corner whose leakage is ranked, which every point runs first
     - tt_025C_3v30
     - tt_025C_1v80
   * - ``delay_corner``
     - The corner whose ``tpd_50f_ns`` breaks a tie of the chosen point
     - ss_125C_3v00
     - ss_n40C_1v60
   * - ``threshold_ramp_s``
     - The length of each ramp of the thresholds, that of the cells' DC
       benches
     - 20e-6 (20 us)
     - 0.2 (200 ms)
   * - ``screening_corners``
     - The corners that every point of a sweep runs after the objective
       corner, in this order
     - ff_125C_5v50 (least hysteresis), sf_n40C_3v30 (lowest Vth-),
       ss_125C_3v00 (slowest delay)
     - sf_n40C_1v80 (lowest Vth-), ss_n40C_1v60 (slowest delay)
   * - ``report_corners``
     - Corners of the loop's own, each given with its process, supply and
       temperature, which the front runs and which judge nothing
     - tt, ff and ss at 125 C, at 3.3 V and at 5.0 V
     - tt, ff and ss at 125 C and 1.8 V

Every corner that a table names, other than its report corners, is defined
only in its limits file, so no corner is written twice. The loop stops on a
setting that names a corner which its limits file does not hold, with a
message that names the setting, the corner and the file. It also stops on a
corner named twice among the objective and screening corners, on a report
corner that the limits file holds, and on a missing or unknown setting. No
near-threshold cell has been swept, so their screening corners are the two
that bound Vth- and delay at 1.8 V in the plan, and no sweep has yet shown
which corner binds their hysteresis.

A point
-------

A point gives the width, length and finger count of every device of its
cell. In a grid the devices are tied in groups, so that the count of points
stays bounded.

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
   * - Output inverter (schmitt_buf_1 only)
     - MN7, MP7
     - Wn and L, with Wp set by a fixed ratio to Wn

Every device has one finger. The fixed points of ``cells/loop.toml`` give
each device's W, L and fingers as ``cells/sizes.toml`` does, so a fixed
point may also leave the ties of the grid.

Each point runs in a folder of its own under ``build/loop/``, with one worker
process for each folder.

1. The stick generator places the point from the cell's stick file and gives
   its width in sites. A point wider than the cell's width cap is written as
   infeasible with the reason ``width`` at this step, with its sites and um,
   and goes no further. The stick is never widened to make a point fit.
2. ``hush.netlist`` writes the point's CDL and SPICE netlist from the Hdl21
   module, with the point's sizes.
3. Magic writes the point's .mag and LEF, and ``signoff run
   signoff/loop_CELL.toml --only drc,lvs`` checks the layout against the
   point's own CDL, beside tap_1.
4. ``signoff extract`` extracts the layout with its parasitics into the
   point's folder.
5. At each corner that the point runs, from the ``[[corner]]`` list of its
   limits file, one ngspice process, running one thread, loads the corner's
   models once and measures every figure of the table below on the
   extracted netlist. A fixed point runs every corner. A point of a sweep
   runs the corners that the screening and the front rounds below give it.

A point whose netlist, stick, DRC, LVS or extraction fails is written as
infeasible with the reason and ``build`` in the ``failed`` column. So is a
point whose ``signoff`` run exits with a code other than 0 or 1, whose
report is missing or cannot be read, or whose build raises an error in its
worker. A point whose ngspice run fails at a corner is written as
infeasible with ``measure``, and so is one whose log fails the strict
reader of ``hush/spice.py``, which refuses a failed measure, an error line,
a missing or repeated name and a log without its closing line. The reason
names the first such corner in the order in which the point runs them.
None of these stops the run. Only a worker process that dies outright stops
it, and the journal keeps what finished.

.. list-table:: Figures measured at each corner
   :header-rows: 1

   * - Figure
     - Measurement
   * - ``vth_rise_pct``, ``vth_fall_pct``, ``hysteresis_pct``
     - The input level at which the output crosses half the supply, on the
       rising and falling ramps of the DC bench (``threshold_ramp_s``), with
       no load, in % of VDD
   * - ``tpd_5f_ns``, ``tpd_50f_ns``
     - The larger of the rise and fall delays into 5 fF and 50 fF, with the
       1 ns input edges of the transient bench
   * - ``energy_fj``
     - The charge drawn over one rising and one falling edge into 5 fF, times
       VDD
   * - ``idd_low_pa``, ``idd_high_pa``
     - The supply current with A held at VGND and at VPWR, at gmin 1e-18
   * - ``idd_low_bench_pa``, ``idd_high_bench_pa``
     - The same at gmin 1e-15, the gmin of the benches and of Liberty

The deck holds one instance of the cell, whose input source and load are
altered between the analyses. Each further instance would be simulated
through every transient. In a trial on one corner (decks not committed), a
deck with separate instances for the thresholds, the two loads and the
leakage took 10.9 s, and the deck of one instance 5.6 s, with the same
figures to four digits.

The thresholds are taken from ramps because a DC sweep reads Vth- higher at
sf_n40C_3v30 and Vth+ lower at fs_n40C_3v30 than the ramps of the DC bench
that sign-off runs, which is the unsafe side (design-review finding 21).
Each ramp is followed by a tenth of its length at the top, and the
transient takes 10,000 steps to a ramp. The 20 us ramps thus keep the step
of 2 ns, and the 200 ms ramps of the near-threshold cells take a step of
20 us.

The deck's ``.option`` line sets gmin 1e-15, the benches' gmin, for the
transients and the first two operating points. The ranked figures at 1e-18
are measured last, after an ``option gmin=1e-18`` line in ``.control``,
because one process measures both gmins. No ``reset`` follows that line, and
the test of the lone operating point below checks the figures at both gmins.
The transients ran at 1e-18 before commit cb3701d, and on the chosen
points that put the thresholds up to 0.013% of VDD away from the DC bench's,
so they now run at the benches' gmin.

The loop's thresholds are meant to equal the DC bench's, so the deck runs
as the bench does in two respects. Each ngspice run has ``set
ngbehavior=hsa`` in its ``.spiceinit``, the compatibility mode in which
``signoff`` runs the benches, and the input A follows a share of the supply
through a controlled source, as in the bench. Without the mode, the chosen
point g00382 of schmitt_buf_1 read its falling threshold at ss_125C_3v00 as
39.7803% of VDD where its DC bench read 39.8000%, a difference of 0.0197%,
twice the tolerance of ``test_thresholds_equal_the_dc_bench``. With the mode
and a voltage source on A itself, it read 38.6200% at ff_125C_5v50 against
the bench's 38.6087%. With both, the loop's thresholds of g00382 and of
schmitt_inv_1's g00011 equalled the bench's at every corner but one, in runs
of their corner decks beside the bench logs of ``signoff sim`` (decks not
committed), and the one, the rising threshold of g00011 at ss_125C_3v00,
lay 0.0077% of VDD below it.

Judgement
---------

A point is feasible when it has run every corner of its limits file and
meets, at each, every specification row of its cell in that file. The loop
reads the rows and their bounds from the file and maps each to one of its
own figures. A row of the cell whose figure the loop does not measure stops
the loop with an error, so no row is left out without notice.

.. list-table::
   :header-rows: 1

   * - Row (schmitt_buf_1, and the same for schmitt_inv_1)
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
figure and its bound. A point that passed every corner it ran but did not
run them all is ``screened``. That verdict is neither feasible nor a
failure, and such a point is never on the front nor chosen.

Ranking, the front and the chosen point
---------------------------------------

The objective is sleep leakage: the larger supply current of the two static
input states at the objective corner (tt_025C_3v30), at gmin 1e-18. The
table gives beside it the figure of the same state at gmin 1e-15 and gmin's
share, the difference of the two. All three come from that one state, even
where the other state draws more at gmin 1e-15.

The Pareto front is marked among the feasible points over three figures, all
to be made small: the leakage, the largest ``tpd_50f_ns`` of the corners
run, and the width. A point is on the front when no other feasible
point is at least as good in all three and better in one. Two leakage
figures that differ by less than the larger share of the two points count as
equal there. The front does not depend on the order of the points.

The chosen point is the feasible point of least leakage, with a tie rule
that does not depend on the order of the rows (design-review finding 18).
The tie set is every feasible point whose leakage lies within the least
point's gmin share of the least leakage, measured from that point and never
from one point to the next. Within the tie set the point with the least
``tpd_50f_ns`` at the delay corner of ``cells/loop.toml`` (ss_125C_3v00) is
chosen, then the narrower, then the one of lower grid index. A pairwise rule
would not be transitive: at 1.000, 1.010 and 1.020 pA with a share of 1.3%
it would take the last or the first point depending on the order.

Screening and the front rounds
------------------------------

The fixed points run every corner. A sweep runs each point first at the
objective corner and then at the screening corners, one after another in
their order, and the point stops at its first failure there. Which corners
a point runs depends only on its own figures, never on the order in which
workers finish. These runs give every figure that the front and the tie
set are judged on: the leakage, the width and the delay at the delay
corner.

Once every point has finished its screening, the front rounds begin. Each
round takes the front and the tie set among the points that have failed no
corner, with the slowest ``tpd_50f_ns`` of the corners run as a lower bound
for a point that has not run them all. Each member that has not run every
corner runs the rest. A member that fails one of them leaves, and the next
round takes the front and the tie set again, so that new members run in
turn. The rounds end when every member of the front and of the tie set has
passed every corner. Domination by a point that has run every corner is
exact, because the other point's delay can only rise above its bound. A
point that is kept off the front only by points that have not run every
corner makes those points run, because the tie within gmin's share makes
domination intransitive.

The front and the chosen point are therefore those of a sweep that runs
every point at every corner, and ``--every-corner`` runs such a sweep for
comparison. Of the first sweep's 796 points within the caps, 584 were
feasible (design-review finding 25), so stopping at a failure alone would
save little. A point that no front reaches costs its build and at most four
corners.

The decision is the function ``next_corners`` of ``hush/loop.py``. It takes
what is known of every point, the corners run, whether one failed, and the
figures of the front, and returns the corners that each point runs next,
so the tests drive it with made-up figures and no ngspice.

The table
---------

``python -m hush.loop`` writes one row for every point, feasible or not, to
the table that ``--csv`` names, by default ``table.csv`` in the run folder.
The first line names the command and the commit that wrote the table, with
``with local changes`` when tracked files differed from the commit. Rows
are written in grid order.

.. list-table:: Columns of the table
   :header-rows: 1

   * - Column
     - Content
   * - ``index``, ``name``
     - The point's place in its grid and its name
   * - ``feasible``
     - ``yes``, ``no``, or ``screened`` for a point that passed the corners
       it ran but did not run them all
   * - ``front``, ``chosen``
     - ``yes`` or ``no``, and ``yes`` only on a feasible point
   * - ``failed``
     - Each failed row as ``corner:row``, or ``width``, ``build`` or
       ``measure``
   * - ``reason``
     - Each failed row with its figure and bound, or the reason of the failed
       step
   * - ``corners``
     - The corners that the point ran, in the order in which it runs them.
       A front table adds the report corners.
   * - ``sites``, ``width_um``
     - The width of the point's layout
   * - ``leakage_pa``, ``leakage_bench_pa``, ``gmin_share_pa``
     - The ranked leakage, the same state's figure at gmin 1e-15, and
       gmin's share
   * - ``tpd_50f_worst_ns``
     - The slowest ``tpd_50f_ns`` of the corners run
   * - ``DEVICE_w``, ``DEVICE_l``, ``DEVICE_fingers``
     - The sizes of every device
   * - ``corner.figure``
     - Each figure of the table above at each corner of the limits file,
       empty at a corner that the point did not run

The strict reader of the table refuses a row whose figures and ``corners``
column disagree, a ``yes`` row that did not run every corner and a
``screened`` row that did.

While a run goes on, the journal ``points.csv`` in the run folder takes one
whole line, flushed, for each point that finishes its screening (its build
and every corner, for the fixed points and ``--every-corner``), and another
each time a front round ends for it. A point's last line counts. Points are
built only as the pool of workers drains, so that points finish one by one.
Figures are kept to the six digits of the table as they arrive, so that a
resumed run judges the same numbers as a run straight through.

The first line of the journal names the identity of its deck, a SHA-256
hash of the corner deck of every corner that the loop may run, judged and
reported, written for a fixed placeholder netlist path, and of the text of
the limits file. A run started again in the same folder refuses a journal
of another identity, because rows of two decks would otherwise mix unseen.
It skips the points that the journal holds and goes on with the front
rounds from their figures, runs again a last line that was cut short, and
stops on a line that is garbled, a point whose sizes changed, or a point of
the front whose extracted netlist is gone from the folder.

Progress is printed by count: for each point that finishes its screening,
the count done, the count left and the count that passed so far; for each
corner run, the count done and the count to do, which during the screening
is a bound, since a point may stop early; and for each front round, its
members and its corner runs.

The grids
---------

``make sweep`` runs the grid of each cell in ``cells/loop.toml``. A grid
gives each device lists of widths and lengths and takes every combination.
MP7 follows MN7 at a width ratio of 1.98 and the same length, and a device
written with ``length_of`` takes each of its widths at the length of the
device named, the partner on its gate column. A point's index is its place
in that product, in the order of the devices. Every value must be a size
that the thick-oxide devices allow, so a length under 0.5 um stops the loop.

.. list-table::
   :header-rows: 1

   * - Device
     - schmitt_buf_1 W (um)
     - schmitt_buf_1 L (um)
     - schmitt_inv_1 W (um)
     - schmitt_inv_1 L (um)
   * - M1
     - 0.84, 1.07
     - 0.6, 0.65, 0.7, 0.75, 0.8
     - 1.07
     - 0.8, 0.9, 1.0, 1.13
   * - M2
     - 0.64
     - that of M4
     - 1.07
     - 0.5
   * - M3
     - 0.64
     - that of M6
     - 0.95
     - 0.8, 1.03
   * - M4
     - 0.55
     - 0.5
     - 0.55
     - 0.5
   * - M5
     - 0.55
     - that of M1
     - 0.55
     - 1.03, 1.2
   * - M6
     - 0.74, 0.84
     - 0.6, 0.65, 0.7, 0.75
     - 0.63, 0.74, 0.84
     - 0.8, 0.9, 1.0, 1.13
   * - MN7
     - 0.72, 0.84
     - 0.7, 0.75, 0.8, 0.85
     -
     -
   * - Points
     - 640
     - 608 within 11 sites
     - 192
     - 120 within 10 sites

The redrawn schmitt_buf_1 has one diffusion break in each row where it had
two in its n row (``doc/stick.rst``), which leaves about 0.5 um more of its
11 sites to its gate columns. Each column of schmitt_buf_1 holds one device
that is off with A low and one that is off with A high: M6 and M3, M5 and
M1, and the output inverter. The grid spends the spare length on those three
columns and keeps M4 and M2, which are in series with an off device in both
states, at 0.5 um. The output inverter's widths reach the bands of the
template, 0.84 um for MN7 and 1.66 um for MP7.

Ten corners cost a point more than five, so both grids were sized from one
point's time. g00562 of schmitt_buf_1 took 48 s on one core, pinned with
``taskset`` while the rest of the machine was idle, for its build and the
four corners of its screening: 21 s to build, of which 13 s in DRC and LVS,
and 6 to 7 s for each corner. A point that fails a screening corner stops
there, and a point over its cap stops before its netlist is written. At about
45 s a point, 2 hours on 8 cores hold some 1,250 points, and the two grids
hold 728 within their caps.

schmitt_inv_1 keeps its stick, which already has the one break in each row
that its circuit needs. Its sizes of the first release miss the hysteresis
row at ff_125C_5v50, so its grid widens M6 to 0.74 and 0.84 um and shortens
it to 0.8 and 0.9 um, the direction of a schematic probe of the plan (M6 at
0.84 by 0.9 um), and spans M1 from 0.8 to 1.13 um. M3 stays at 0.95 um, the
width of the first release's chosen point. With M5 at 0.8 um the output pin
came within li1 spacing of the strap of A in trial runs of the first grid,
so M5 stays at 1.03 um or more.

Earlier grids ran on the first stick of schmitt_buf_1 at five corners. The
last of them held 2,160 points, 476 within the cap, and chose g00043 at
1.477 pA (commit f2625c3, the front of commit db0b8b0). Their tables were
replaced by those of the present grids.

The sweep
---------

The points of the feasible front and the chosen point are also measured at
the report corners of their limits file, tt, ff and ss at 125 C, at 3.3 V
and at 5.0 V. Those corners are reported in the front's table and judge
nothing. Running them on every point would add three corners
of 5.6 to 5.8 s each to every point, the time of one corner's deck on one
core in the same measurement (design-review finding 20).

.. list-table::
   :header-rows: 1

   * - Output
     - Content
   * - ``runs/pareto/CELL-front.csv``
     - The rows of the front and of the chosen point, with the figures at the
       three report corners, and the command and commit in the first line
   * - ``runs/pareto/CELL-front.svg``
     - Leakage at tt_025C_3v30 against the slowest ``tpd_50f_ns``, with the
       feasible points, the infeasible points by their first failed row, the
       front and the chosen point
   * - ``build/loop/sweep/CELL/table.csv``
     - Every point of the grid, rebuilt by ``make sweep`` and not committed

.. list-table:: Sweeps of ``make sweep`` at ten corners
   :header-rows: 1

   * - Cell
     - Points
     - Within the cap
     - Feasible
     - Screened only
     - On the front
     - First failed row of the other points within the cap
   * - schmitt_buf_1
     - 640
     - 608
     - 5
     - 152
     - 3
     - delay at ss_125C_3v00 433, hysteresis at ff_125C_5v50 18
   * - schmitt_inv_1
     - 192
     - 120
     - 13
     - 76
     - 5
     - hysteresis at ff_125C_5v50 31

``make sweep`` ran both grids at commit a2efe29 on this machine's 8 cores
and took 68 minutes, 56 for schmitt_buf_1 and 12 for schmitt_inv_1, within
the 2 hours that the plan allows. The screening ran 1,578 corners for
schmitt_buf_1 and 527 for schmitt_inv_1, where every point within a cap at
every corner would have run 6,080 and 1,200. One front round settled each
front: 30 further corners on the 5 points of schmitt_buf_1's front and tie
set, and 78 on the 13 of schmitt_inv_1's.

The fronts in ``runs/pareto/`` are those of a second ``make sweep`` at commit
ad15c09, after the corner deck was changed to drive A through a controlled
source. It ran as many corners, found the same counts as the table above
and chose the same two points. Every figure of the front rows lies within
0.3% of the run at a2efe29, except gmin's share, the difference of two
figures, which moved by up to 0.7%. That run was stopped after 11 minutes
and resumed from its journals, and the remaining 71 minutes shared the
machine with sign-off runs, so its time is not a measure of the sweep.

An earlier run of the same grids at commit f252317, with ngspice in its own
mode and ff_125C_5v50 screened before ss_125C_3v00, took 85 minutes and
chose the same two points. Most points of schmitt_buf_1 that fail do so on
delay, so ss_125C_3v00 is now screened first, and a point that fails there
runs two corners where it ran four.

Every point of schmitt_buf_1 that failed within its cap failed at a
screening corner: most on the delay bound of 2.0 ns at ss_125C_3v00 and the
rest on hysteresis at ff_125C_5v50.
The delay bound is what the output inverter's length trades against, since
a longer output inverter leaks less and loads the 50 fF more slowly. Every
point of schmitt_inv_1 that failed within its cap did so on hysteresis at
ff_125C_5v50, the corner that the first release's sizes miss. No point
within a cap failed DRC, LVS, extraction or the strict reader.

The chosen points
-----------------

.. list-table::
   :header-rows: 1

   * - Device
     - schmitt_buf_1, g00382 (um)
     - Before, g00043 of f2625c3 (um)
     - schmitt_inv_1, g00011 (um)
     - Before, g00203 of f2625c3 (um)
   * - M1
     - 1.07 / 0.6
     - 1.07 / 0.55
     - 1.07 / 0.8
     - 1.07 / 0.8
   * - M2
     - 0.64 / 0.5
     - 0.64 / 0.5
     - 1.07 / 0.5
     - 1.07 / 0.5
   * - M3
     - 0.64 / 0.75
     - 0.64 / 0.5
     - 0.95 / 0.8
     - 0.95 / 0.8
   * - M4
     - 0.55 / 0.5
     - 0.55 / 0.5
     - 0.55 / 0.5
     - 0.55 / 0.5
   * - M5
     - 0.55 / 0.6
     - 0.55 / 0.55
     - 0.55 / 1.03
     - 0.55 / 1.03
   * - M6
     - 0.84 / 0.75
     - 0.63 / 0.65
     - 0.84 / 1.13
     - 0.63 / 1.13
   * - MN7
     - 0.84 / 0.8
     - 0.5 / 0.62
     -
     -
   * - MP7
     - 1.66 / 0.8
     - 0.89 / 0.62
     -
     -

The sizes are W / L of one finger. The table below gives the loop's figures
of each chosen point, from the fronts of ``runs/pareto/``, beside those of
the previous chosen points, adopted at commit f2625c3 from the sweeps of the
first stick at five corners (``runs/pareto/`` at commit db0b8b0). The 5.0 V
figures of the previous sizes come from the spec check of ``signoff run``
on commit 4bf44cb with the ten-corner lock, the run that ``signoff/pending``
named.

.. list-table::
   :header-rows: 1

   * - Figure
     - schmitt_buf_1
     - Before
     - schmitt_inv_1
     - Before
   * - Leakage at tt_025C_3v30, gmin 1e-18 (pA)
     - 0.8456
     - 1.477
     - 0.1917
     - 0.1786
   * - Leakage at tt_025C_3v30, gmin 1e-15 (pA)
     - 0.8660
     - 1.498
     - 0.2088
     - 0.1962
   * - Worse state at ff_125C_3v60, gmin 1e-15 (pA)
     - 275.2
     - 494.8
     - 71.09
     - 68.79
   * - tpd into 50 fF at ss_125C_3v00 (ns)
     - 1.935
     - 1.837
     - 2.850
     - 2.837
   * - Hysteresis at ff_125C_5v50 (% of VDD)
     - 20.10
     - 20.32
     - 20.39
     - 17.73
   * - Width (sites)
     - 11
     - 11
     - 10
     - 10

schmitt_buf_1's chosen point draws 43% less at tt_025C_3v30 than g00043
(0.8456 pA against 1.477 pA at gmin 1e-18) and 44% less in its worse state at
ff_125C_3v60 (275.2 pA against 494.8 pA), and it is 5.3% slower at
ss_125C_3v00 (1.935 ns against 1.837 ns), within the 2.0 ns row. The redrawn
stick gives the three columns that hold the off devices 0.75, 0.6 and
0.8 um, where the first stick left them 0.55, 0.65 and 0.62 um within the
same 11 sites, and the output inverter takes the full widths of the bands
to keep the delay within its row. Its hysteresis at ff_125C_5v50 reads
20.10% of VDD on the bench's ramps and fails the floor on a slower ramp,
because the loop keeps no margin from the rows.

schmitt_inv_1's chosen point widens M6 from 0.63 to 0.84 um and keeps every
other size of g00203. It draws 7.3% more at tt_025C_3v30 (0.1917 pA against
0.1786 pA) and 3.3% more at ff_125C_3v60, for hysteresis of 20.39% of VDD at
ff_125C_5v50, where g00203 has 17.73%. The least leakage of the grid,
0.1786 pA at g00147, lies within its gmin share of 0.0176 pA (9.0% of its
figure at gmin 1e-15) of g00011, and the rule takes the fastest of the tie
set. g00147 keeps M6 at 0.63 um and M1 at L = 1.13 um, and takes 3.530 ns.

The chosen sizes are in ``cells/sizes.toml``, and every view of both cells
was rebuilt from them. schmitt_inv_2 follows schmitt_inv_1, two fingers of
each of its devices, because it is defined as schmitt_inv_1 at double drive
and ``tests/test_nand_inv2_figures.py`` holds its output current at twice
schmitt_inv_1's. schmitt_nand2_1 and the halves of srlatch_n_1 keep their own
sizes, which the loop does not sweep yet.

Context
-------

``.venv/bin/python -m hush.loop --context`` runs the loop's deck on the
committed schmitt_buf_1 at tt_025C_3v30 and on the kit's
sky130_fd_sc_hd__buf_1 at 1.8 V and 25 C, the kit's typical corner. The kit
cell is thin-oxide and runs at another supply, so the comparison is context
only and gates nothing.

.. list-table:: Context at the typical corner, from ``--context`` at commit ddba103
   :header-rows: 1

   * - Figure
     - hush__schmitt_buf_1 at 3.3 V
     - sky130_fd_sc_hd__buf_1 at 1.8 V
   * - Supply current, A low and A high, gmin 1e-18 (pA)
     - 0.7516, 0.8456
     - 1.547, 1.547
   * - The same at gmin 1e-15 (pA)
     - 0.7721, 0.8660
     - 1.550, 1.550
   * - tpd into 5 fF and 50 fF (ns)
     - 0.913, 1.381
     - 0.241, 0.552
   * - Energy of an input cycle into 5 fF (fJ)
     - 360.6
     - 26.67
   * - Area (um2)
     - 21.49
     - 3.75

The kit's cell uses the netlist of its own SPICE library, which carries no
extracted wiring, and its devices are thin-oxide at L = 0.15 um. At the
typical corner schmitt_buf_1 now leaks a little over half as much as the
kit's buffer, while it switches 13.5 times the energy at 3.3 V and takes
5.7 times the area, the cost of thick oxide, of the Schmitt stage and of an
output inverter sized for 2.0 ns at ss_125C_3v00.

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
   * - ``make sweep``
     - Runs the grid of each cell into ``build/loop/sweep/CELL``, resuming
       from the points already there, and writes the front's table and plot
   * - ``.venv/bin/python -m hush.loop [POINT ...]``
     - Runs the named fixed points, or with ``--sweep CELL`` the named grid
       points, in ``--work``, with ``-j`` processes, by default one for each
       core that the process may use

.. list-table:: Options of ``python -m hush.loop``
   :header-rows: 1

   * - Option
     - Action
   * - ``--sweep CELL``
     - Runs the grid of CELL, with the screening and the front rounds, in
       place of the fixed points
   * - ``--every-corner``
     - With ``--sweep``, runs every point at every corner, for comparison
       with the screening
   * - ``--front FILE``
     - With ``--sweep`` over the whole grid, writes the front's table with
       the report corners, and its plot beside it. It is refused with named
       points, whose front is marked only in the table of their own run
       folder.
   * - ``--points-file FILE``
     - Settings, fixed points and grids, ``cells/loop.toml`` by default
   * - ``--work DIR``, ``--csv FILE``
     - The run folder, and the table, ``DIR/table.csv`` by default
   * - ``--stop-after N``
     - Screens only N new points, then stops before the front rounds
   * - ``-j N``
     - Worker processes, by default one for each core that the process may
       use
   * - ``--context``
     - Prints the context below

The layout of a point
---------------------

The stick files of schmitt_buf_1 and schmitt_inv_1 were made to draw the
sizes of the loop (``doc/stick.rst``). Both cells are aligned left, so the
left devices stay in place when the width changes. The output pin of
schmitt_buf_1 is on the last site, counted from the right edge, and its
input pin on the site nearest the middle of two contacts that bound it, so
both follow the sizes. The output pin of schmitt_inv_1 is on the site
nearest the drain contact of M4 and M2. A met1 landing on the contact of a
narrow device moves away from the rail to keep the met1 spacing.

The four gate columns of schmitt_buf_1 are shared, so the two devices of a
column take one length: M6 and M3, M4 and M2, M5 and M1, and MN7 and MP7.
The grid of schmitt_buf_1 gives M3, M2 and M5 the length of their partner
(``length_of``), and the generator refuses any size table that does not.

Before the redraw the minimum point and two other points failed DRC in
trial runs (not committed): li1 spacing between the input pin and VGND's
contact, met1 spacing between the landings of sy and the VPWR rail, and met1
spacing between A and VPWR at column 5. With the first column of
schmitt_inv_1 at 0.8 um, nine trial points failed li1 spacing between the
output pin and the strap of A, which set the lower bound of M5's length in
its grid. The redrawn schmitt_buf_1 was drawn clean through the loop's build
step at six sets of sizes before the sweep ran: every device at 0.42 by
0.5 um, every length at 0.5 um, the sizes of ``cells/sizes.toml`` before the
redraw with M3 at the length of M6, and three sets with gate columns from 0.5
to 0.95 um and output inverters from 0.5 and 0.89 um to 0.84 and 1.66 um
wide.

The six CI points
-----------------

``make test`` runs six fixed points of schmitt_buf_1 at all ten corners.
They span the sizes from every device at its least size to the longest gates
that 11 sites hold, and include the sizes of ``cells/sizes.toml``
(``library``, the chosen point g00382). The points were drawn anew for the
redrawn stick, whose shared gate columns give both devices of a column one
length. The table gives their figures from the committed
``runs/pareto/ci.csv``, written by ``make pareto`` at the commit that its
first line names. Leakage is at tt_025C_3v30, and the delay is the slowest of
the ten corners.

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
     - 2.629
     - Infeasible: delay at ss_125C_3v00, and Vth- of 28.34% at
       sf_n40C_3v30 and 28.29% at sf_n40C_5v00
   * - ``long_output``
     - Output inverter 0.42 and 0.83 um at L = 0.95 um, with the three
       other columns at L = 0.6, 0.5 and 0.6 um
     - 1.257
     - 1.278
     - 2.823
     - Infeasible: delay at ss_125C_3v00
   * - ``library``
     - ``cells/sizes.toml``
     - 0.8456
     - 0.8660
     - 1.935
     - Feasible, on the front and chosen
   * - ``long_input``
     - M1 and M5 at L = 0.85 um, M6 and M3 at 0.6 um
     - 1.635
     - 1.656
     - 2.011
     - Infeasible: delay at ss_125C_3v00
   * - ``long_feedback``
     - M6 and M3 at L = 0.8 um, M1 and M5 at 0.6 um
     - 0.9669
     - 0.9871
     - 1.785
     - Infeasible: hysteresis at ff_125C_3v60, ss_125C_4v50 and
       ff_125C_5v50, with 17.35% at ff_125C_5v50
   * - ``wide_output``
     - The library's Schmitt stage and an output inverter of 0.84 and
       1.66 um at L = 0.5 um
     - 4.142
     - 4.162
     - 1.499
     - Feasible, on the front

The minimum point takes 10 sites and the others 11. It fails at sf_n40C_3v30
and sf_n40C_5v00, where Vth- is lowest, as the design review's finding 1
foresaw, and the point with a narrow output inverter at long L fails on
delay only at ss_125C_3v00. A long feedback pair weakens the feedback, and
its hysteresis falls under the floor at the three hot corners of least
hysteresis.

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
       within 2% in every figure, with the same verdicts, marks and failed
       rows
   * - ``test_minimum_point_fails_at_sf``, ``test_long_output_point_fails_on_delay_at_ss``
     - Finding 1 on the fresh table
   * - ``test_figure_just_past_its_limit_fails_at_that_corner_only``,
       ``test_figure_just_inside_its_limit_passes``,
       ``test_width_just_past_the_cap_fails_at_every_corner``
     - Each bound, just past it and just inside it, at 3.3 V and at 5.0 V,
       on a feasible case changed at one corner
   * - ``test_gmin_share_comes_from_the_worst_state_in_either_order``
     - Leakage, its figure at 1e-15 and gmin's share come from one state,
       with the other state larger at 1e-15, in both orders
   * - ``test_failed_corner_run_names_the_first_in_the_running_order``
     - A point whose runs fail at two corners names the one that it runs
       first, whichever finished first
   * - ``test_settings_name_each_corner_once``,
       ``test_setting_naming_a_corner_missing_from_its_limits_file_is_refused``,
       ``test_missing_or_garbled_settings_name_the_file``,
       ``test_cell_without_a_limits_file_is_refused``
     - The settings of each limits file as committed, a corner that its
       limits file does not hold (tt_025C_1v80 named for
       ``signoff/hush.limits.toml``, among others), and each missing or
       garbled setting, refused with a message that names the file
   * - ``test_threshold_step_scales_with_the_ramp``
     - The 20 us deck keeps its ramp, step and text, and the 200 ms deck
       scales them
   * - ``test_screening_runs_one_corner_at_a_time_in_its_order``,
       ``test_screening_stops_at_the_first_failure_and_the_front_waits_for_it``,
       ``test_point_kept_off_the_front_only_by_unfinished_points_runs_them``
     - ``next_corners`` on made-up figures
   * - ``test_screened_sweep_chooses_the_point_of_a_sweep_at_every_corner``,
       ``test_row_that_skipped_a_corner_is_never_feasible``,
       ``test_point_failing_only_outside_the_screening_is_never_chosen``
     - The made-up points of ``tests/cases/loop_lazy_grid.toml``, driven
       through ``next_corners`` with the screening and with every corner,
       give the same front and chosen point, with fewer corner runs; the
       point of least leakage fails only at fs_n40C_5v00 and is never
       chosen
   * - ``test_front_is_the_same_in_both_orders`` and the other front tests
     - The front of unequal points given in both orders, a point worse in
       every figure, an infeasible point and the tie within gmin's share
   * - ``test_chosen_point_is_the_least_leakage_in_either_order``,
       ``test_tie_is_broken_by_delay_then_width``,
       ``test_three_point_chain_picks_the_same_point_in_both_orders``
     - The rule of the chosen point, and finding 18's chain in both orders
   * - ``test_exchanged_rule_picks_another_point``
     - A copy of ``hush/loop.py`` patched with
       ``tests/faults/chosen_exchanged.patch``, whose rule takes the greatest
       in place of the least, picks another point on the chain
   * - ``test_rebuild_matches_its_committed_row``
     - The chosen point of each cell, rebuilt from scratch, matches its row
       of the front within 2% in every figure. schmitt_inv_1's is built in a
       fresh folder. schmitt_buf_1's is the CI point ``library``, which
       ``make loop`` builds from scratch at every corner, and the test
       first holds its sizes equal to the chosen point's
   * - ``test_chosen_sizes_are_the_library_sizes``
     - ``cells/sizes.toml`` holds the chosen point of each cell
   * - ``test_independent_operating_point_gives_the_leakage``
     - The rebuilt point's leakage in both states and at both gmins agrees
       within 2% with a lone ``.op`` deck on the same extracted netlist
   * - ``test_gmin_of_1e18_is_small_enough``
     - The lone deck gives the same current at gmin 1e-18 and 1e-20 within
       1% in both states (finding 6)
   * - ``test_thresholds_equal_the_dc_bench``
     - The rebuilt point's thresholds lie within 0.01% of VDD of those that
       ``signoff sim`` prints for the DC bench at each corner (finding 21)
   * - ``test_point_one_site_over_its_cap_reads_width``
     - A point built under a cap one site narrower than its layout reads
       ``width``, with its sites and um
   * - ``test_signoff_exit_code_2_marks_one_point_and_the_run_goes_on``,
       ``test_unreadable_signoff_report_is_a_reason_and_not_a_stop``
     - A stand-in ``signoff`` first on the PATH exits 2 on one point's
       folder, which is written infeasible while the other point goes on;
       a missing or garbled report is a reason
   * - ``test_resume_after_the_deck_or_the_limits_changed_is_refused``,
       ``test_journal_without_a_deck_identity_is_refused``
     - A journal of another gmin or of a changed limits file, and one
       without an identity, are refused
   * - ``test_front_with_named_points_is_refused``
     - ``--front`` with named points stops before any run
   * - ``test_grid_in_product_order``,
       ``test_grid_length_of_a_device_that_has_none_is_refused``
     - The grid's points in product order, with M5, M3 and M2 at the
       lengths of their partners, and a ``length_of`` that names a device
       without lengths of its own, an empty width list or a width under the
       minimum refused
   * - ``test_stopped_sweep_resumes_to_the_same_table``
     - A grid of four points in ``tests/cases/loop_grid_small.toml``, run
       through once, and run again stopped after two points, then after
       one more with a cut last row, then to the end with its own last row
       cut, give the same table
   * - The tests of missing and garbled input
     - A missing limits or grid file, a corner without ``vdd``, a point
       without a device, an empty grid, a grid length under the
       thick-oxide minimum, a garbled row of a table or of the journal, and
       an ngspice log cut short each fail with a message that names the file.
       The tests of the comparison and of a garbled row read case tables in
       ``tests/cases/loop_table_*.csv``.

Faults
------

Three planted faults in ``tests/faults/`` are ``[[fault]]`` entries of
``signoff/hush.toml``. Each patches ``hush/loop.py`` in a copy of the
project, and ``signoff run`` requires the named test to pass on a clean copy
and fail on the patched one. The first two run their test on schmitt_inv_1
alone, whose chosen point the test builds under the patch.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted bug
     - Caught by
   * - ``loop_prelayout_delay``
     - The corner deck reads the pre-layout netlist
     - ``test_rebuild_matches_its_committed_row``. In a trial run of the
       patched copy on the library point, the pre-layout delay into 50 fF was
       1.607 ns at ss_125C_3v00 against the extracted 1.786 ns.
   * - ``loop_floating_input``
     - The leakage is read from a second instance whose input sits on a node
       that nothing drives
     - ``test_independent_operating_point_gives_the_leakage``. In a trial
       run of the patched copy the operating point at gmin 1e-18 did not
       converge, so the point was written infeasible and the test failed for
       want of a leakage figure.
   * - ``pareto_exchanged``
     - The front keeps the greatest figures in place of the least
     - ``test_point_worse_in_every_figure_is_never_on_the_front``
