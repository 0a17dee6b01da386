Characterisation
================

The characteriser, ``hush/characterise.py``, simulates each cell's extracted
netlist in ngspice and writes the timing views of the library, which are the
Liberty files ``lib/hush__tt_025C_3v30.lib`` and ``lib/hush__ss_125C_3v00.lib``
and the Verilog models ``verilog/CELL.v``. It characterises the netlist that
``signoff extract`` writes, with the wiring capacitance of the layout, because
that is the netlist that the sign-off checks simulate again. Its settings are
kept in ``cells/characterisation.toml``, and the functions of the cells in
``hush/library.py``.

Method
------

One ngspice process runs for each cell and corner, in a run folder of its
own under ``build/characterise/CORNER/CELL/``, with one thread. The process,
supply and temperature of a corner are read from the ``[[corner]]`` list of
``signoff/hush.limits.toml``. The models are loaded by copying the corner's
section of the kit's ``libs.tech/combined/sky130.lib.spice`` into the deck as
``.param`` and ``.include`` lines with absolute paths. In a probe on this
machine that loaded in 0.3 s, against 6.8 s for the same section through
``.lib``. A section that holds any other kind of line is refused, so that
no model is loaded twice or missed.

The deck ties VPWR and VPB to one source at the corner's supply and VGND and
VNB to ground. gmin is set to 1e-15 S on an ``.option`` line of the netlist,
because ``option`` inside ``.control`` is lost at the next ``reset``
(design-review finding 6). Every measurement of the cell then runs in one
``.control`` block.

1. An operating point in every static state of the inputs gives the
   leakage.
2. For each arc, each side state in which the input moves the output, each
   input transition and each load, ``alter`` sets the load capacitor and the
   input's PWL source, and one transient takes the input up and then down
   again. The side inputs are held at their levels by constant sources.

The input is a straight ramp from rail to rail whose 20% to 80% time is the
input transition of the table, so the whole ramp lasts the transition
divided by 0.6. The input rises 0.2 ns into the run. Each edge is held for
its ramp plus a settling time of 4 ns and 400 ns per pF of load before the
next edge starts. The output of schmitt_inv_1 rises through two long pfets in
series, and at ss_125C_3v00 with 15 fF it still lay 1.4% short of the supply
after the earlier 2 ns and 150 ns per pF.

The largest time step is a fortieth of the ramp plus 15 ns per pF of load,
held between 1 ps and the larger of 20 ps and a 5000th of the ramp. A step of
5 ps gave the same delays and transitions as 1 ps within 1% on inv_1. The
slow ramps of the Schmitt inputs take the longer step, and the deck sets
``trtol`` to 0.1 so that ngspice still shortens the step at the output edge.
At an input transition of 10 us into 0.5 fF, the output transition of
schmitt_buf_1 at tt_025C_3v30 read 96.7 ps with a 10 ps step throughout,
98.8 ps with a 3.3 ns step and ``trtol`` 0.1, and 974 ps with the same step
and the default ``trtol``.

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Figure
     - Measurement
     - Liberty
   * - Delay
     - From the input crossing 50% of the supply to the output crossing 50%.
     - ``cell_rise``, ``cell_fall``
   * - Transition
     - The output's time from 20% to 80% of the supply, or from 80% to 20%.
     - ``rise_transition``, ``fall_transition``
   * - Energy
     - The charge drawn from VPWR over the edge's window times the supply,
       less the leakage over the window and, when the output rises, less
       the load capacitance times the square of the supply. A falling output
       can return charge to VPWR through the gate overlap of the pfet, so a
       fall energy can be negative.
     - ``rise_power``, ``fall_power`` in pJ
   * - Pin capacitance
     - The charge that the input source delivers over the edge's window,
       divided by the supply, at an input transition of 0.2 ns and the
       smallest load, rising and falling.
     - ``rise_capacitance``, ``fall_capacitance``, and their mean as
       ``capacitance``
   * - Leakage
     - The supply current in the operating point of each static input state
       times the supply, at gmin 1e-15 S.
     - ``leakage_power`` with ``when``, and their mean as
       ``cell_leakage_power``

Where an arc has more than one side state, each table entry is the largest
over the side states, so that a delay is that of the slowest side state. At
the end of every edge's window the output must lie within 1% of the supply of
its rail, or the run fails as not settled. A table with an empty entry, a
transition that is not positive or a pin charge of the wrong sign also fails
the run. Non-unate arcs are refused, since no cell of the library has one
yet.

Grid and thresholds
-------------------

The delay, transition and energy tables share one grid, which the Liberty
files carry as the templates ``hush_delay`` and ``hush_energy``.

.. list-table::
   :header-rows: 1

   * - Index
     - Points
   * - Input transition, 20% to 80% (ns)
     - 0.02, 0.06, 0.2, 0.6, 1.5, 4, 10, 40, 150, 600, 2500, 10000
   * - Output load (pF)
     - 0.0005, 0.002, 0.005, 0.015, 0.04, 0.1

The largest load is each output's ``max_capacitance`` and the largest input
transition each input's ``max_transition``. The input transitions reach
10 us because a Schmitt input is meant for slow edges, such as a sensor or
contact line behind an RC filter: a 10 us transition from 20% to 80% is the
edge of an RC filter with a time constant of about 7 us. The delay of a
Schmitt cell is taken from 50% of the input, so it includes the input's
travel from 50% of the supply to the threshold, and at slow input
transitions it grows in proportion to the transition. At 10 us the typical
rise delay of schmitt_buf_1 into 5 fF is 2.20 us, which is 13.3% of the
supply, the distance from 50% to its rising threshold, crossed at the ramp's
rate. The output transition stays near that of a fast input, about 0.1 ns
into 0.5 fF, since the cell switches by its own feedback once the input
reaches the threshold. At 0.1 pF inv_1 gives an output
transition of 1.52 ns at ss_125C_3v00 from a fast input and 3.22 ns from the
slowest, well inside the input range of the next cell. The delay threshold is 50% and the transition thresholds are 20%
and 80%, for rising and falling edges alike, with ``slew_derate_from_library``
of 1, so a Liberty transition is the 20% to 80% time itself.

Reading the log
---------------

ngspice exits with 0 after a measure that failed, and the echo of a failed
measure prints its name with no value (design-review finding 5). The
characteriser therefore gives every measure a name of its own, built from
the figure, the arc, the side state, the edge, the input transition and the
load, such as ``d_0_0_r_3_4`` for the delay of the first arc's first side
state on a rising input at the fourth transition and fifth load. The corner
is the run folder's. The reader in ``hush/spice.py`` fails the run when any
line of the log holds ``error``, ``failed`` or ``abort``, when an expected
name is missing, printed twice or printed without a number, and when the log
lacks the line that the deck echoes last, which is how a log cut short is
seen.

Verilog
-------

Each Verilog model gives the cell's function as a continuous assignment and,
for each arc, a ``specify`` path whose rise and fall delays are the typical
``cell_rise`` and ``cell_fall`` entries at an input transition of 0.2 ns and
a load of 0.005 pF. A comment in the file names that point. The delays are
written to 1 ps, which is the precision of the file's timescale. The supply
ports are declared only when ``USE_POWER_PINS`` is defined, as in the kit's
models. ``tests/test_views.py`` reads each specify delay and checks it
against the named entry of the committed typical Liberty file.

Commands
--------

``make`` extracts the committed layouts with ``signoff extract`` into
``build/extracted/`` and writes ``lib/`` and ``verilog/``. ``make rebuilt``
does the same from the rebuilt layouts into ``build/views/``, where the
``[[rebuilt]]`` entries of ``signoff/hush.toml`` compare them with the
committed files. The characteriser can also be run alone.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``python -m hush.characterise``
     - characterises every cell from ``build/extracted/`` and writes ``lib/``
       and ``verilog/``
   * - ``python -m hush.characterise hush__inv_1 --lib-dir DIR``
     - writes Liberty files of the named cells only, into DIR
   * - ``python -m hush.compare``
     - prints the typical figures of each cell beside the kit cell of the
       same function

Results
-------

The committed files were written by the characteriser for commit 1fb71da.
Both corners of the six cells took about 30 s on this machine's 8 cores,
most of it in the slow input ramps. ``signoff run signoff/hush.toml`` in
``make test`` on that commit passed logic, liberty and rebuilt, and 64 of the
66 items of arcs. On the commit that added the
characteriser the arcs check had found the tables of inv_1 within 1% of its
own ngspice runs, for instance 70.78 ps against 70.88 ps for the fall delay
at 0.2 ns and 2 fF at tt_025C_3v30, and 28.23 fJ against 28.21 fJ for its
energy.

The two items that did not pass are the rise delay and the rise transition
of schmitt_buf_1 at an input transition of 600 ns into 0.5 fF at
tt_025C_3v30. The arcs check simulates that point with a largest step of
100 ns, ``reltol`` 1e-3 and the gear method, and its figure moves with that
step. In the clean-clone run of commit 32bac0e it gave 55.11 ns and
5361 ps. The same deck of the check, run again with only the largest step
changed, gave 125.3 ns and 319 ps at 10 ns and 137.9 ns and 95.6 ps at
10 ps, and the table holds 137.9 ns and 99.1 ps. Both items
stand on ``signoff/pending`` with a reason that starts with ``tool:``, and
``tests/test_schmitt_figures.py`` holds that table point to a run of its own
with a 10 ps step within 5% in its place.

The three figures that the project checks by a second calculation are those
of ``tests/test_inv_figures.py``, which extracts inv_1 from its committed
layout and characterises it at tt_025C_3v30. A run of ``pytest -s`` on that
file printed the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure of inv_1
     - Characteriser
     - Second calculation
     - Test bound
   * - Leakage, A low (pA)
     - 3.587
     - 3.587, lone ``.op`` deck
     - 2%
   * - Leakage, A high (pA)
     - 0.009506
     - 0.009506, lone ``.op`` deck
     - 2%
   * - Capacitance of A, rising and falling (fF)
     - 4.45, 4.457
     - 3.893, gate area times oxide capacitance plus wiring
     - 0.75 to 1.33 times
   * - Rise delay at 0.6 ns and 0.04 pF (ps)
     - 538.7
     - 538.6, separate transient deck
     - 2%
   * - Fall delay at 0.6 ns and 0.04 pF (ps)
     - 454.4
     - 454.5, separate transient deck
     - 2%

The lone decks load the models through ``.lib``, apart from the
characteriser's expansion. The hand figure for A takes the gate area of both
devices (1.125 um2) times the oxide capacitance that the kit's models give
(epsrox 3.9, toxe 11.6 nm for the nfet and 11.75 nm for the pfet), 3.32 fF,
and adds the 0.57 fF of extracted wiring on A. The measured figure is higher
by the gate overlap and its Miller charge, which the hand figure leaves out.
A factor of 2 in either direction falls outside the bound, and the rise and
fall delays differ by 16%, so an exchange of the two edges fails the test.

conb_1 has no device that blocks the supply, since MH is on and drives only
the gate of ML. Its leakage in the extracted netlist is the model's residue,
-4.5e-17 A at tt_025C_3v30, and the Liberty files carry it as it was
simulated. tap_1 and fill_1 have no devices and carry a leakage of 0.

Cells that are not built yet
----------------------------

srlatch_n_1 drives Q and Q_N from the cross-coupled nodes themselves, so the
load on one output delays the other. Each of its delays is characterised
with the other output at its ``max_capacitance``, and its
``min_pulse_width`` on S_N and R_N with both outputs at ``max_capacitance``
and the slowest input transition of the grid, at each Liberty corner. Its
leakage states are the two stored states with S_N and R_N high, each set by
a transient before the operating point, and the two states with one input
low. S_N and R_N both low is not allowed. An operating point whose outputs
are not within 10% of a rail is refused (design-review finding 4).
