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
own under ``build/characterise/CORNER/CELL/``, with one thread. Its
``.spiceinit`` sets ``ngbehavior=hsa``, the compatibility mode in which the
kit's own ngspice start-up file and ``signoff`` evaluate the models, and the
project's tests that check the tables run their decks in the same mode.

The process, supply and temperature of a corner are read from the
``[[corner]]`` list of ``signoff/hush.limits.toml``. The models are loaded
by copying the corner's section of the kit's
``libs.tech/combined/sky130.lib.spice`` into the deck as ``.param`` and
``.include`` lines with absolute paths. In a probe on this machine that
loaded in 0.3 s, against 6.8 s for the same section through ``.lib``. A
section that holds any other kind of line is refused, so that no model is
loaded twice or missed.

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

srlatch_n_1 holds a state, so its deck sets that state before each
measurement and adds a bisection of its least pulse. Its method is given in
the section SR latch below.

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
rise delay of schmitt_buf_1 into 5 fF is 2.21 us, which is 13.3% of the
supply, the distance from 50% to its rising threshold, crossed at the ramp's
rate. The output transition stays near that of a fast input, about 0.1 ns
into 0.5 fF, since the cell switches by its own feedback once the input
reaches the threshold. The plain inverter has no such feedback, and its
output follows a slow input. At 0.1 pF and ss_125C_3v00 the output
transition of inv_1 is 3.16 ns rising and 2.45 ns falling from a fast
input, and 452 ns and 469 ns from the slowest, well inside the input range
of the next cell.

The delay threshold is 50% and the transition thresholds are 20% and 80%,
for rising and falling edges alike, with ``slew_derate_from_library`` of 1,
so a Liberty transition is the 20% to 80% time itself.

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
a load of 0.005 pF. A latch arc has one output edge, so its path is
edge-sensitive, such as ``(negedge S_N => (Q -: S_N)) = (1.985);``, and
carries the one delay of that edge. A comment in the file names that point. The delays are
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

Sign-off settings
-----------------

``signoff/hush.toml`` sets ``gmin=1e-15`` under ``[spice]``, so that every
simulation of ``signoff run`` uses the gmin of the characteriser and of the
benches. The logic and arcs checks ran at the default of 1e-12 S before.

The setting was made when the logic check first ran at the ten corners of
the locked specification. At 1e-12 S its transient of schmitt_nand2_1 at
fs_n40C_5v00 stopped at 318.04 ns with a time step too small, at the end of
an 83 ps rising edge of A while B is low. The output stays high through the
B pfet there, so the node between M1 and M2 floats, and the edge lifts it to
6.13 V, 1.13 V above its n-well at -40 C. The check's retry, with a largest
step of 25 ps, had not finished after 30 minutes in the last CI run before
the setting, which failed on it. At 1e-15 S the same deck runs through.

The stop is sensitive to small changes of the netlist. In a probe that is
not committed, the extracted capacitances of the NAND were scaled by 0.97 to
1.03 in 21 steps, and the check's deck stopped in 9 of the 21 netlists at
1e-12 S, in 1 at 1e-15 S and in none with the junctions of that node left
out. A new layout of the NAND can therefore meet it again.

In the ``signoff run`` of ``make test`` on a fresh clone of commit c5a19f7,
the first with the setting, the logic check passed all 121 items. The
setting also moved figures of the arcs check at its coarse steps. The four
items of srlatch_n_1 at an input transition of 600 ns passed there. S_N to
Q_N into 15 fF at tt_025C_3v30 gave 152.6 ns and 764.1 ps against the
table's 152.8 ns and 765.5 ps, and S_N to Q into 5 fF at ss_125C_3v00 gave
148.4 ns against 148.5 ns in its slowest side state. The coarse steps
gave other figures in the run on commit 3932a9c, which the section Results
gives.

Results
-------

The committed files were written by ``make views`` for commit 3932a9c,
which took 3 min 47 s on this machine's 8 cores with the netlists, the
layouts and the extraction. ``make rebuilt`` wrote the same files again.
``signoff run signoff/hush.toml --only arcs,rebuilt,liberty,logic,spec -j 8``
on that commit passed logic (121 of 121 items), liberty (107 of 107) and
rebuilt (71 of 71), and 178 of the 184 items of arcs. The six items that
failed stand on ``signoff/pending``. On the commit that added the
characteriser the arcs check had found the tables of inv_1 within 1% of its
own ngspice runs, for instance 70.78 ps against 70.88 ps for the fall delay
at 0.2 ns and 2 fF at tt_025C_3v30, and 28.23 fJ against 28.21 fJ for its
energy.

Two of those six items are the rise delay and the rise transition
of schmitt_buf_1 at an input transition of 600 ns into 0.5 fF at
tt_025C_3v30. The arcs check simulates that point with a largest step of
100 ns, ``reltol`` 1e-3 and the gear method, and its figure moves with that
step. In the clean-clone run of commit 32bac0e it gave 55.11 ns and
5361 ps. The same deck of the check, run again with only the largest step
changed, gave 125.3 ns and 319 ps at 10 ns and 137.9 ns and 95.6 ps at
10 ps, and the table of that commit held 137.9 ns and 99.1 ps. Both items
stand on ``signoff/pending`` with a reason that starts with ``tool:``, and
``tests/test_schmitt_figures.py`` holds that table point to a run of its own
with a 10 ps step within 5% in its place.

The figures that the project checks by a second calculation are those of
``tests/test_inv_figures.py``, which extracts inv_1 from its committed
layout and characterises it at tt_025C_3v30. It also holds two entries of
the committed table of inv_1's fall at ss_125C_3v00 to a separate transient
deck, within the 5% or 2 ps of signoff's arcs check. A run of ``pytest -s``
on that file, on commit 3932a9c, printed the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure of inv_1
     - Characteriser
     - Second calculation
     - Test bound
   * - Leakage, A low (pA)
     - 0.2411
     - 0.2411, lone ``.op`` deck
     - 2%
   * - Leakage, A high (pA)
     - 0.003629
     - 0.003629, lone ``.op`` deck
     - 2%
   * - Capacitance of A, rising and falling (fF)
     - 7.187, 7.185
     - 7.288, gate area times oxide capacitance plus wiring
     - 0.75 to 1.33 times
   * - Rise delay at 0.6 ns and 0.04 pF (ps)
     - 907.1
     - 907.1, separate transient deck
     - 2%
   * - Fall delay at 0.6 ns and 0.04 pF (ps)
     - 694.2
     - 694.2, separate transient deck
     - 2%
   * - Fall delay at ss_125C_3v00, 10 ns and 0.5 fF (ps)
     - 223.0, committed table
     - 222.9, separate transient deck
     - 5% or 2 ps
   * - Fall delay at ss_125C_3v00, 600 ns and 0.1 pF (ns)
     - 4.562, committed table
     - 4.562, separate transient deck
     - 5% or 2 ps

The lone decks load the models through ``.lib``, apart from the
characteriser's expansion. The hand figure for A takes the gate area of both
devices (2.205 um2) times the oxide capacitance that the kit's models give
(epsrox 3.9, toxe 11.6 nm for the nfet and 11.75 nm for the pfet), 6.51 fF,
and adds the 0.78 fF of extracted wiring on A. The measured figure lies
within 2% of it. A factor of 2 in either direction falls outside the bound,
and the rise and fall delays differ by 31%, so an exchange of the two edges
fails the test.

conb_1 has no device that blocks the supply, since MH is on and drives only
the gate of ML. Its leakage in the extracted netlist is the model's residue,
-4.5e-17 A at tt_025C_3v30, and the Liberty files carry it as it was
simulated. tap_1 and fill_1 have no devices and carry a leakage of 0.

SR latch
--------

hush__srlatch_n_1 is described in ``hush/library.py`` by a statetable over
S_N and R_N with the internal nodes sq and sqn, which keep the names of the
cross-coupled nodes of the circuit. Q is the inverse of sqn and Q_N the
inverse of sq, as the output inverters make them. The Liberty cell carries
the same statetable, with Q and Q_N as the ``state_function`` of the
internal nodes, and the Verilog model holds sq and sqn in a level-sensitive
block with one case for each row that sets them.

.. list-table::
   :header-rows: 1

   * - S_N
     - R_N
     - sq, sqn
     - Q, Q_N
   * - 0
     - 1
     - 1, 0
     - 1, 0
   * - 1
     - 0
     - 0, 1
     - 0, 1
   * - 1
     - 1
     - held
     - held
   * - 0
     - 0
     - 1, 1
     - 0, 0

S_N and R_N both low is not allowed. Both halves of the latch then pull
their nodes high, so Q and Q_N are both low. The Liberty file and the
Verilog model say so in a comment and give the same levels in that state.
The logic check of ``signoff`` leaves the state out through the ``legal``
key of the cell, and ``tests/test_views.py`` runs the Verilog model through
it with Icarus Verilog.

Stored states
~~~~~~~~~~~~~

An operating point of the latch with S_N and R_N high does not choose which
state it holds. On the extracted netlist at tt_025C_3v30 a plain operating
point and a nodeset on the outputs alone both gave the set state, whichever
state was asked. A nodeset on sq and sqn at 40% of the
supply gave the metastable point, sq = sqn = 1.331 V at 38.6 uA, while the
output inverters held Q = Q_N = 3.021 V, within 10% of the supply
(design-review finding 14). Each stored state is therefore set by
``.nodeset`` on sq and sqn. An operating point is accepted only if sq and
sqn lie within 10% of the supply of the rails of the asked state, which are
opposite, and the supply draws less than 1 uA. Any other operating point
fails the run.

A nodeset line gives each node one level, and one ngspice process serves all
the states of a cell at a corner. The deck therefore gives the nodeset
levels as the parameters ``sq_level`` and ``sqn_level``. Before each state's
operating point, ``alterparam`` sets them and ``reset`` builds the circuit
again with the new levels. ``reset`` also restores the sources of the
netlist, so they are set again with ``alter`` after it, and gmin survives
because it is an ``.option`` line. The levels lie 5% of the supply inside
the rails. With the nodeset on the rails themselves, Newton's method failed
in the set state at ss_125C_3v00 and gmin stepping then found the metastable
point, sq = sqn = 1.247 V at 22.3 uA. A nodeset 10% inside the rails failed
in the same way at tt_025C_3v30. The guard refused both.

Leakage
~~~~~~~

The Liberty files carry four leakage states, which are both stored states
with S_N and R_N high, S_N low with R_N high, and S_N high with R_N low.
Each ``when`` names both inputs and both outputs, so that the two stored
states are told apart, and ``cell_leakage_power`` is their mean. The stored
states draw the most at both corners.

.. list-table::
   :header-rows: 1

   * - ``when``
     - tt_025C_3v30 (pW)
     - ss_125C_3v00 (pW)
   * - ``S_N & R_N & Q & !Q_N``
     - 2.051
     - 260.3
   * - ``S_N & R_N & !Q & Q_N``
     - 2.051
     - 260.3
   * - ``!S_N & R_N & Q & !Q_N``
     - 1.607
     - 194.5
   * - ``S_N & !R_N & !Q & Q_N``
     - 1.608
     - 194.5

Arcs
~~~~

Each input falls from the stored state that it changes, with the other
input high, and each arc has one output edge. A rising output is a
``preset`` arc and a falling one a ``clear`` arc. OpenSTA reads these
without a warning, and signoff's liberty and arcs checks accept them.
OpenSTA times a path through a preset or clear arc only when its variable
``sta_preset_clear_arcs_enabled`` is set.

.. list-table::
   :header-rows: 1

   * - Arc
     - Output edge
     - ``timing_type``
     - ``timing_sense``
     - Starts from
   * - S_N to Q
     - rise
     - ``preset``
     - ``negative_unate``
     - sq = 0, sqn = 1
   * - S_N to Q_N
     - fall
     - ``clear``
     - ``positive_unate``
     - sq = 0, sqn = 1
   * - R_N to Q
     - fall
     - ``clear``
     - ``positive_unate``
     - sq = 1, sqn = 0
   * - R_N to Q_N
     - rise
     - ``preset``
     - ``negative_unate``
     - sq = 1, sqn = 0

Every point of the grid runs twice. One run puts Q at the grid load and Q_N
at its ``max_capacitance`` of 0.1 pF and gives the arcs to Q, and the other
run does the reverse. R_N is low when the run starts, so the operating point
is the reset state and needs no nodeset. R_N rises 0.2 ns into the run with
the fastest ramp of the grid, and 4 ns later S_N falls with the ramp of the
grid point, which gives the arcs of S_N. S_N rises again, then R_N falls and
gives the arcs of R_N. A falling input is held for its ramp plus 4 ns and
400 ns per pF of the largest load, since the other output switches too and
the energy of the fall needs both outputs settled. A rising input moves no
output, so it takes the fastest ramp and 4 ns, apart from the runs at 0.2 ns
and the smallest load, where both edges of each input give its pin
capacitance as for the other cells. At the end of each fall both outputs
must lie within 1% of their rails.

The fastest output edge of the latch takes 0.16 ns, so its largest time step
is held to 10 ps at least, where the other cells go down to 1 ps. At an
input transition of 0.02 ns into 0.5 fF at tt_025C_3v30, S_N to Q read
1.7106 ns and 170.4 ps with that step and 1.7107 ns and 169.8 ps with 1 ps.

Energy
~~~~~~

Each arc has an ``internal_power`` group under its output, with the input as
``related_pin`` and the one table of its output edge, which is
``rise_power`` for a preset arc and ``fall_power`` for a clear arc. The
tables use the template ``hush_energy`` and the unit of pJ, as for the other
cells, and come from the same runs as the delays. The energy of the event is
the charge drawn from VPWR over the window of the falling input times the
supply, less the leakage of the leakiest stored state over the window, and
less the load capacitance times the square of the supply for each output
that rises in the window. A fall of S_N takes Q high and Q_N low, and a fall
of R_N does the reverse, so one output rises in every window. For a clear
arc the rising output is the other one, at 0.1 pF, and its 1.089 pJ at
tt_025C_3v30 and 0.900 pJ at ss_125C_3v00 come off. The tables of Q and Q_N
from one input thus each hold the same event, each at its own load with the
other output at 0.1 pF, and neither is a share of it. Each entry is the
energy of the event less the ``fall_power`` of its input at the same input
transition, which the input pin counts.

Each input pin has an ``internal_power`` group with no ``related_pin`` and
no ``when``. Its ``rise_power`` is the energy of a rise of the input, which
never moves an output. Its ``fall_power`` is the energy of a fall that moves
no output, because the latch already holds the state that the fall asks
for, such as a fall of S_N with the latch set. Both tables are indexed by
the input transition through the template ``hush_input_energy``. A rise
gives charge back to VPWR through the gate overlap of the input devices, so
its entries are negative, and a fall draws that charge again.

Every fall of an input is therefore counted once by the input pin, and a
fall that sets or resets the latch is counted a second time by the output
tables, with the rest of the energy of the event. A fall that moves the
outputs costs the whole energy of the event, a fall that moves nothing costs
the ``fall_power`` of the input, and a rise costs its ``rise_power``. The
fall could instead have been given a ``when`` that holds only in the state
where it moves no output, with the output tables holding the whole event.
OpenSTA reads such a group without a warning, but it weights it by the
static probability of the condition, computed from the duty of each pin as
if the pins were independent. With the latch held set, that weight is 0
unless Q and Q_N are given their duties by hand, and with all four pins
toggling it is 0.25 where every fall moves the outputs. The section Power in
OpenSTA gives the figures of both forms.

Each rise and each fall that moves no output is taken in a run of its own
for each grid slew, with both outputs at 0.1 pF. Each input falls with the
fastest ramp, which sets its state, and rises 44 ns later with the ramp of
the grid slew. It falls again with the same ramp as soon as the window of
the rise ends, and rises with the fastest ramp after the window of that
fall. Each window is the ramp and 4 ns after it, so that the windows of the
slow rise and fall meet and cover the cycle up to 4 ns after the fall. At
the end of each window both outputs must lie within 1% of the rails where
the first fall left them. Over 50 ns after the ramp the rise gives back
1.4 fJ less, 2.4% of the entry at 0.2 ns. The largest
time step of these runs is a 20000th of the ramp, and at most that of a grid
run into 0.1 pF, since the charge of an edge that moves no output is small,
about 20 fC. At 10 us a 5000th of the ramp put the rise 20% off the figure
of a 100000th, and a 20000th put it 6% off. The energy of a fall that moves
the outputs is far larger at slow ramps and needs no such step. At 600 ns
and 10 us into 0.5 fF, S_N to Q gave the same energy within 0.02% with a
40000th of the ramp as with the grid step.

.. list-table::
   :header-rows: 1

   * - Table at 0.2 ns, 5 fF
     - tt_025C_3v30 (fJ)
     - ss_125C_3v00 (fJ)
   * - S_N to Q, ``rise_power``
     - 258.6
     - 217.2
   * - S_N to Q_N, ``fall_power``
     - 258.0
     - 215.6
   * - R_N to Q, ``fall_power``
     - 258.0
     - 215.9
   * - R_N to Q_N, ``rise_power``
     - 258.7
     - 217.4
   * - S_N, ``rise_power``
     - -61.60
     - -50.79
   * - R_N, ``rise_power``
     - -61.72
     - -50.88
   * - S_N with the latch set, ``fall_power``
     - 68.84
     - 56.62
   * - R_N with the latch reset, ``fall_power``
     - 69.08
     - 56.74

The energy of a fall that moves the outputs grows with the input
transition, as for the Schmitt inverter and buffer, since the input stage
draws current from the supply to ground while the input lies between the
thresholds of its devices. The set through S_N into 0.5 fF at tt_025C_3v30,
the entry of S_N to Q and the ``fall_power`` of S_N together, takes
0.330 pJ at 0.02 ns, 9.79 pJ at 600 ns and 149.7 pJ at 10 us. A fall that
moves no output shows no such growth. Its energy stays between 68.7 fJ and
70.1 fJ over the grid at tt_025C_3v30, and the rise stays between -56.8 fJ
and -62.6 fJ.

A rise that follows a fall that moved no output gives back more than one
that follows a set or a reset. In a separate deck at tt_025C_3v30 with both
outputs at 0.1 pF, S_N set the latch and then made two cycles with 0.2 ns
ramps, each edge 200 ns after the one before. Over windows of 200 ns the
rise after the set gave back 60.29 fJ and the rise after the fall that moved
nothing 64.65 fJ. A long train of cycles that move nothing therefore draws
about 4.3 fJ a cycle at 0.2 ns, where the entries add up to 7.24 fJ. At
0.02 ns the two figures are 5.1 fJ and 7.61 fJ.

Pulse width
~~~~~~~~~~~

``min_pulse_width`` is a timing group on S_N and on R_N. Its
``fall_constraint``, since the active pulse is low, uses the template
``hush_pulse`` and is indexed by the input transition over the grid. Each
entry is the least low pulse that sets the latch at that input transition,
found by bisection at the corner of its file with both outputs at
``max_capacitance``.

The width of a pulse is taken at 50% of the supply, between the falling and
the rising crossing, and both edges are straight ramps of the input
transition. A pulse shorter than its ramp turns back before it reaches
ground, at half the supply less the supply times the width over twice the
ramp. Each trial starts in the state that the pulse changes, set by the
other input, which is low when the run starts and rises 0.2 ns into it. The
trial ends 44 ns after the rising ramp of the pulse, which is 4 ns and
400 ns per pF of the largest load. The pulse has set the latch if the output
that it drives high then lies within 10% of the supply and the other within
10% of ground, and has not set it if the reverse holds. Any other ending
fails the run.

The first trial is a pulse as long as its ramp plus 5 ns, which must set the
latch. Ten halvings of the interval between no pulse and that width follow,
which ``pulse_steps`` and ``pulse_top_ns`` of ``cells/characterisation.toml``
set. The bracket is kept in shell variables of the ``.control`` block, since
each transient starts a new plot. Every trial prints its width and both
outputs, and the characteriser checks that the widest trial set the latch,
that some trial did not, that every trial that did not is shorter than every
trial that did, and that the bracket closed to a 1024th of the first width.
The entry is the shortest width that set the latch, widened by the margin
``pulse_margin_pct`` of 2%, so it exceeds the least pulse by 2% and one step
of the bisection at most. That step is 4.9 ps at 0.02 ns, which is 0.4% of
the entry, and 16.3 ns at 10 us, which is 0.35%. Without the margin the own
pulse bench, whose deck takes other time steps, missed the set at the entry
of tt_025C_3v30 and 10 ns by 0.1% (``doc/benches.rst``). The margin stays
well inside the 30% by which signoff's arcs check shortens the width. A trial's largest
time step is a thousandth of its ramp, and at least the step of a grid run
into 0.1 pF. At input transitions of 600 and 10000 ns at tt_025C_3v30, a
5000th of the ramp gave the same trials and the same entries.

.. list-table::
   :header-rows: 1

   * - Input transition (ns)
     - tt_025C_3v30 (ns)
     - ss_125C_3v00 (ns)
   * - 0.02
     - 1.153
     - 1.735
   * - 0.2
     - 1.195
     - 1.801
   * - 10
     - 7.424
     - 8.136
   * - 150
     - 77.73
     - 75.44
   * - 10000
     - 4816
     - 4484

The entries are those of commit 1c38269 and later. The entries of S_N and
R_N agree to four digits, apart from R_N at 1.5 ns at ss_125C_3v00
(2.592 ns against 2.600 ns).

Results of the latch
~~~~~~~~~~~~~~~~~~~~

The figures of this section come from commit 3b56509, whose pulse widths
had no margin yet. The Liberty and Verilog files were written by
``.venv/bin/python -m hush.characterise --extracted build/extracted -j 3``,
which took 3 min 34 s for all seven cells at both corners, nearly all of it
in the two runs of the latch. Each of them took about 225 s when the two ran
side by side. At tt_025C_3v30 the runs of the grid held 1.03 million time
points and the trials of the bisection 0.62 million.
``make rebuilt``, held to three cores with ``taskset``, took 3 min 48 s and
wrote Liberty and Verilog files equal to the committed ones.

``signoff run signoff/hush.toml --only logic,liberty,arcs,rebuilt -j 3``
passed logic (50 of 50 items), liberty (74 of 74) and rebuilt (31 of 31).
Its arcs check passed 92 of 98 items. It passed the pulse widths of S_N and
R_N at 0.02 ns at both corners. Against the entry of 1131 ps at
tt_025C_3v30 the latch was set by 1187 ps and not by 791.4 ps, and against
1701 ps at ss_125C_3v00 it was set by 1786 ps and not by 1191 ps. It also passed the three
leakage states and the pin capacitance of each input at both corners, and
the delays and transitions of three of the four arcs of the latch at each
corner. In the clean-clone run of 1c38269, whose entries carry the margin,
the arcs check passed the pulse widths against 1153 ps at tt_025C_3v30
(set by 1211 ps and not by 807.2 ps) and 1735 ps at ss_125C_3v00 (1821 ps
and 1214 ps).

The arcs check failed the delay and transition of the latch at an input
transition of 600 ns, S_N to Q_N into 15 fF at tt_025C_3v30 and S_N to Q
into 5 fF at ss_125C_3v00, besides the two items of schmitt_buf_1 at the
same input transition that stand on ``signoff/pending``. It runs these
points with a largest step of 100 ns. Its own deck, run again with only that
step changed, gives the following figures.

.. list-table::
   :header-rows: 1

   * - Point
     - Table
     - Step of 100 ns
     - Step of 10 ns
     - Step of 0.1 ns
   * - S_N to Q_N, tt_025C_3v30, 15 fF
     - 152.8 ns, 765.5 ps
     - 108.3 ns, 2547 ps
     - 152.6 ns, 764 ps
     - 152.8 ns, 763 ps
   * - S_N to Q, ss_125C_3v00, 5 fF
     - 148.5 ns, 626.6 ps
     - 131.4 ns, 2617 ps
     - 148.4 ns, 629 ps
     - 148.6 ns, 630 ps

The check printed 108.3 ns and 2300 ps for the first point and 62.08 ns and
2460 ps for the second. ``tests/test_latch_characterise.py`` holds both
table points to a run of their own with a 50 ps step within 5%. In a run of
``pytest -s`` on commit 3932a9c it gave 152.76 ns and 763.9 ps, and
148.49 ns and 623.8 ps.

The tests of ``tests/test_latch_characterise.py`` extract the latch from its
committed layout. A run of ``pytest -s`` on that file on commit 3b56509,
before the margin of the pulse widths, printed the figures below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Test
     - Figure
     - Bound
   * - S_N to Q_N at ss_125C_3v00 and 0.02 ns, Q_N at 0.5 fF, Q at no
       load and at 0.1 pF
     - 1509 ps and 1509 ps, -0.001%
     - 2%
   * - The same with Q_N at 5 fF
     - 1836.5 ps and 1836.4 ps, -0.002%
     - 2%
   * - Pulses on S_N at 0.2 ns, 0.9 and 1.1 times the typical entry of
       1.172 ns, separate deck through ``.lib``
     - Q stays at 0 V, Q rises to 3.3 V
     - the latch holds and sets
   * - Pulses on R_N at 150 ns, 0.9 and 1.1 times 76.20 ns
     - Q_N stays at 0 V, Q_N rises to 3.3 V
     - the latch holds and sets
   * - Nodeset on sq and sqn, 5% inside the rails, both stored states
     - 0.6216 pA and 0.6214 pA, nodes at their rails
     - accepted
   * - Plain operating point, or a nodeset on the outputs, asked for the
       reset state
     - the set state, 0.6216 pA
     - refused
   * - Nodeset of 1.32 V on sq and sqn
     - sq = sqn = 1.331 V, 38.6 uA
     - refused

The other output's load moves the delays of the latch so little because the
output inverters keep it off the cross-coupled nodes. The load still counts
in the tables, since each delay is taken with the other output at
``max_capacitance``.

Results of the energy tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of this section and of the section Energy come from commit
8f12e8b. The Liberty and Verilog files were written by
``.venv/bin/python -m hush.characterise --extracted build/extracted --work build/characterise_F -j 3``
from the netlists of the committed layouts, which took 4 min 48 s for all
seven cells at both corners on a machine shared with other runs. The energy
tables of the latch are the only entries that changed. Its delay,
transition, pulse width and leakage entries, its pin capacitances, the
Verilog models and the text of the other cells are the same as those of
1c38269. The rise of R_N at 10 us moved from -62.91 fJ to -58.85 fJ at
tt_025C_3v30, where the step of the run leaves a few percent, as the section
Energy says.

The arcs check makes an energy item for S_N and for R_N at each corner from
a cycle of the input that moves no output. At an input transition of
0.02 ns into 0.5 fF it compares the sum of ``rise_power`` and
``fall_power`` with its own ngspice run. In ``signoff run`` on commit
3932a9c it passed all four items with the figures below.

.. list-table::
   :header-rows: 1

   * - Input
     - tt_025C_3v30, table and ngspice (fJ)
     - ss_125C_3v00, table and ngspice (fJ)
   * - S_N
     - 7.613, 3.536
     - 6.012, 3.880
   * - R_N
     - 7.695, 3.577
     - 5.987, 3.826

The tables read more than the check's cycle because the rise of each entry
follows a set or a reset, and a rise after a fall that moved nothing gives
back some 4 fJ more, as the section Energy says. The check still notes the
energy of Q and Q_N as not simulated, since no allowed input sequence shows
them, so the output tables of the latch are checked by the test below.

``tests/test_latch_characterise.py`` runs a separate deck that loads the
models through ``.lib``. R_N rises at 1 ns. S_N falls at 100 ns with the
ramp of a 0.2 ns transition, rises again at 300 ns and falls again at
500 ns, with Q at 0.1 pF and Q_N at 5 fF, and Q must still be high at the
end. The supply is integrated over 200 ns from each edge. The set gave
326.55 fJ once the 1089 fJ of Q's load came off, against 326.80 fJ for the
entry of S_N to Q_N and the ``fall_power`` of S_N together. The rise gave
-60.29 fJ against the entry of -61.60 fJ, and the fall with the latch set
gave 68.94 fJ against the entry of 68.84 fJ. The bounds are 3%, 5% and 3%,
so a factor of 2, a forgotten load of the other output, or a fall measured
where it sets the latch, which draws some 330 fJ, fails the test. The cycles
of the section Energy were run in a deck of the same form on
``build/extracted/hush__srlatch_n_1.spice``, with both outputs at 0.1 pF, a
second cycle from 500 ns and a largest step of 5 ps.

The tables also agree with the latch's transient bench, which draws
633.30 fJ at tt_025C_3v30 over one set and one reset through 1 ns ramps with
5 fF on both outputs (Specification benches, section Latch figures at the
five corners). At 0.6 ns and 5 fF the entries of S_N to Q and R_N to Q, the
falls and rises of S_N and R_N, and the 108.9 fJ that charge both loads add
up to 638.3 fJ, 0.8% more, though each entry was taken with the other output
at 0.1 pF.

Power in OpenSTA
~~~~~~~~~~~~~~~~

OpenSTA 3.1.0 read the typical Liberty file of this run, and
``report_power`` gave the internal power of one latch in the two ways that
it is used. The script reads the file and a netlist of one latch with each
pin on a port of the top module, sets ``sta_preset_clear_arcs_enabled``, and
sets a virtual clock of 100 ns, an input transition of 0.2 ns and a load of
5 fF on each output. An activity of 0.1 is then 10^6 edges a second, half
of them rising. In the first scenario S_N toggles with an activity of 0.1
and a duty of 0.5 while R_N stays high, at an activity of 0 and a duty of 1,
and the latch stays set. In the second all four pins toggle with an activity
of 0.1 and a duty of 0.5, so that every fall of S_N sets the latch and every
fall of R_N resets it. The same script ran on two other forms of the file.
The first is the file of 1c38269, which has the rises alone. The second has
the output tables of 1c38269, which hold the whole event, and the falls of
this run in a group of their own with ``when : "Q & !Q_N"`` on S_N and
``when : "!Q & Q_N"`` on R_N. OpenSTA read every form without a warning.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Form of the input groups
     - S_N toggling, latch set (nW)
     - All four pins toggling (nW)
   * - Rises alone, 1c38269
     - -30.80
     - 265.62
   * - Falls with ``when``
     - -30.80, and 3.624 with Q at a duty of 1 and Q_N at 0
     - 282.86
   * - Falls with no ``when``, this run
     - 3.624
     - 265.61
   * - Expected from the entries
     - 3.624
     - 265.61

In the first scenario the expected figure is the mean of the ``rise_power``
and ``fall_power`` of S_N, -61.60 fJ and 68.84 fJ, times 10^6 edges a
second, and OpenSTA gave it within 0.001%. In the second it is 5 x 10^5 sets
of 327.13 fJ, 5 x 10^5 resets of 327.41 fJ and 5 x 10^5 rises of each
input, -61.60 fJ and -61.72 fJ. The energy of a set is the mean of the two
output entries of S_N, since OpenSTA counts the event once from Q and once
from Q_N, each at half the weight, plus the ``fall_power`` of S_N. The file
of this run gave that sum within 0.001%, so no edge is counted twice or left
out. With the ``when``, OpenSTA weighted each fall group by the duty of Q
times one less the duty of Q_N. That weight is 0 in the first scenario when
only the inputs are annotated, and 0.25 in the second, where it counts
17.3 nW of falls that all moved the outputs and were already in their
tables.

Results of buf_2, schmitt_inv_2 and schmitt_nand2_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The committed files were written for commit 91d9e6d by
``.venv/bin/python -m hush.characterise --extracted build/extracted -j 6``,
which took 4 min 16 s for all ten cells at both corners, most of it again
in the two runs of the latch. The new cells need nothing that the
characteriser did not already do. schmitt_nand2_1 has two arcs, A to Y in
the side state B high and B to Y in the side state A high, and four leakage
states. buf_2 and schmitt_inv_2 have one arc each and two leakage states.

``signoff run signoff/hush.toml`` on commit 91d9e6d passed logic, liberty
and 166 of the 178 items of arcs. Besides the six items already on
``signoff/pending``, six items of schmitt_inv_2 failed, all at an input
transition of 2500 ns: the fall delay and transition into 100 fF at
tt_025C_3v30, and both delays and transitions into 2 fF at ss_125C_3v00. The
arcs check runs that ramp of 4.17 us with a largest step of about 420 ns,
and an output edge of one or two nanoseconds falls between its points. Its
own deck, run again alone with only that step changed, moves from 224.0 ns
at the check's step to 589.3 ns at 10 ns and 590.9 ns at 0.1 ns for the
delay at tt_025C_3v30, where the table of that commit held 590.8 ns. The
other items behaved alike. Of the six, the delay and transition of the rise
at ss_125C_3v00 still fail, and they stand on ``signoff/pending`` as 'tool:'
rows. ``tests/test_nand_inv2_figures.py`` holds the three table points to a
deck of its own with a largest step of 0.1 ns within 5%, and they agreed
within 1% (``doc/benches.rst``). The characteriser's own step at this ramp
is 0.83 ns, and its trtol of 0.1 resolved the output edge: at 10 us and 2 fF
at ss_125C_3v00 the fall transition of 1.170 ns in the table of that commit
lay 0.6% from the 1.162 ns of a probe with a 0.1 ns step, run with the deck
of that test at this point and not committed.

