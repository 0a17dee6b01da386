Specification benches
=====================

The rows of the locked specification in ``signoff/hush.limits.toml`` bound
figures that the project's own benches print. Each Schmitt cell and the SR
latch have a DC bench and a transient bench in ``benches/``, which
``signoff/hush.toml`` names ``CELL_dc`` and ``CELL_tran`` so that a row's
figure such as ``schmitt_inv_1_dc.a_vth_rise_pct`` resolves. The latch has a
third bench, ``srlatch_n_1_pulse``, described with it below. ``signoff`` runs every bench
on the extracted netlist of the committed or rebuilt layout, at each of the
ten corners of the limits file, and supplies the models, the temperature and
the parameter ``vdd``.

Each bench is a plain ngspice deck with a title line. It instantiates the
cell by name, feeds VPWR and VPB from ``{vdd}`` and ties VGND and VNB to
ground. Every bench sets ``.option gmin=1e-15`` on a netlist line, which
``signoff`` keeps and a ``reset`` would not undo (design-review finding 6).

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Figure
     - Bench
     - Definition
   * - ``a_vth_rise_pct``
     - DC
     - The level of A, in percent of VDD, at which the output crosses half
       the supply while A rises.
   * - ``a_vth_fall_pct``
     - DC
     - The same while A falls.
   * - ``a_hysteresis_pct``
     - DC
     - The rising threshold less the falling one.
   * - ``idd_a_low_pa``, ``idd_a_high_pa``
     - DC
     - The current drawn from the supply in an operating point with A held at
       VGND or at VPWR, in pA.
   * - ``idd_max_pa``
     - DC
     - The larger of the two, which the leakage row bounds.
   * - ``tpd_5f_ns``, ``tpd_50f_ns``
     - transient
     - The larger of the rise and fall delay from A crossing half the supply
       to the output crossing half the supply, with A a straight ramp from
       rail to rail in 1 ns and 5 fF or 50 fF on the output.
   * - ``energy_fj``
     - transient
     - The energy drawn from the supply over one input cycle, a rise and a
       fall, with 5 fF on the output. It includes the energy that charges the
       load.

The rows take the rising and falling thresholds, the hysteresis,
``idd_max_pa`` and ``tpd_50f_ns``. The other figures are printed for the
datasheet tables of ``doc/cells.rst``.

DC bench
--------

A is driven by a voltage-controlled source whose control runs from 0 to 1,
so that the control reads directly as a share of the supply. A ramp of 20 us
takes A from VGND to VPWR, and after 2 us a second ramp of 20 us takes it
back. Near each threshold the output lags the input, so each threshold reads
a little past its DC level and the hysteresis a little high. ``meas`` finds
the level of A where the output crosses half the supply, once on each ramp.

The thresholds are not taken from DC sweeps, because ``signoff`` runs ngspice
in its HSPICE compatibility mode (``ngbehavior`` hs and a), and in that mode a
DC sweep of the Schmitt trigger left the stable branch. On the first layout of
schmitt_inv_1 at tt_025C_3v30 the upward sweep read 37.4% and the downward
sweep 41.4%, a negative hysteresis, and a coarse sweep showed outputs of
0.43 V to 0.77 V between input levels where the output should have stayed at
VPWR. An operating point with a ``.nodeset`` on the high state at one of those
levels found the stable solution at 3.3 V, and the same sweeps in ngspice's
plain mode read 60.8% and 37.4%. On the committed layout the ramp, run by
``signoff``, and plain-mode DC sweeps agree within 0.2% (second checks below).

Two operating points follow, with the control held at 0 and at 1, for the
leakage. Each analysis makes a new current plot in ngspice, so a figure that a
later line needs is kept in a ``.control`` variable.

Transient bench
---------------

Two copies of the cell share the input, one loaded with 5 fF and one with
50 fF, and each has a supply source of its own, so that the energy is that of
the 5 fF copy alone. A rises at 1 ns, stays high for 19 ns and falls at 21 ns,
and the run ends at 41 ns. The delays are measured on node voltages divided
by the supply, so that the thresholds hold at every corner.

Second checks
-------------

``tests/test_schmitt_figures.py`` checks the figures that no other check
simulates in another way.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Figure
     - Second simulation
     - Bound
   * - Rising and falling thresholds of both cells at tt_025C_3v30
     - upward and downward DC sweeps in plain ngspice, 1 mV steps, each cell
       with an input of its own
     - 2%
   * - Leakage of schmitt_buf_1 with A low and A high at tt_025C_3v30
     - a lone ``.op`` deck that loads the models through ``.lib``
     - 2%

The two thresholds lie about 25 points of VDD apart, so an exchanged edge or
sense fails the first check. A run of ``pytest -s`` on that file, on commit
db518c8 with the sizes that the first sizing loop chose at commit f2625c3,
printed the figures below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure at tt_025C_3v30
     - Bench
     - Second simulation
   * - schmitt_inv_1, rising and falling threshold (% of VDD)
     - 61.487, 36.047
     - 61.409, 36.107
   * - schmitt_buf_1, rising and falling threshold (% of VDD)
     - 61.388, 35.570
     - 61.318, 35.621
   * - schmitt_buf_1, supply current with A low and A high (pA)
     - 1.3563, 1.4980
     - 1.3563, 1.4980

The DC sweeps step by 1 mV. They step the sources, not gmin, where a point
does not converge at once, because at one point of the falling sweep of
schmitt_buf_1 with the loop's sizes dynamic gmin stepping failed before true
gmin stepping converged, and the reader refuses that warning. The figures at all ten corners are in ``doc/cells.rst``.

Double drive and Schmitt NAND
-----------------------------

The benches of schmitt_inv_2 are those of schmitt_inv_1 with the cell's name
changed, and print the same figures.

The DC bench of schmitt_nand2_1 holds B high through a second controlled
source while A makes the two ramps of the Schmitt inverter's bench, so its
thresholds and hysteresis are those of A with B high. Four operating points
follow, one for each static state of A and B, and each current is kept in a
``.control`` variable. ``idd_max_pa`` is the largest of the four, found with
``vecmax``. A high with B low is the state that the leakage row must see
(design-review finding 15), and a bench that held B high would miss it.

The transient bench of schmitt_nand2_1 drives two copies of the cell, one
with 5 fF and one with 50 fF on Y, each from a supply of its own. A makes
one cycle while B is high, rising at 1 ns and falling at 21 ns, and then
rises again at 30 ns. B then falls at 51 ns and rises at 66 ns while A is
high. The energy is integrated over A's cycle alone, from 0 to 30 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Figure
     - Bench
     - Definition
   * - ``idd_a_low_b_low_pa`` and the three other states
     - DC
     - The current drawn from the supply with A and B held at the rails that
       the name gives, in pA.
   * - ``idd_max_pa``
     - DC
     - The largest of the four, which the leakage row bounds.
   * - ``b_tpd_5f_ns``, ``b_tpd_50f_ns``
     - transient
     - The larger of the rise and fall delay from B into 5 fF or 50 fF, with
       A high. They are printed for the cell page and bound by no row.

Own rows
~~~~~~~~

The locked specification bounds the thresholds and leakage of both cells.
``signoff/hush.toml`` adds a delay row and a width row for each.

.. list-table::
   :header-rows: 1
   :widths: 26 26 12 36

   * - Row
     - Figure
     - Bound
     - Reason
   * - ``schmitt_inv_2_delay``
     - ``schmitt_inv_2_tran.tpd_50f_ns``
     - at most 2.5 ns
     - Half the 5.0 ns of schmitt_inv_1, since the cell has twice its drive
       into the same load.
   * - ``schmitt_inv_2_width``
     - ``hush__schmitt_inv_2.width_um``
     - at most 9.60 um
     - 20 sites, twice the cap of schmitt_inv_1 for twice its devices. The
       cell is drawn narrower, since each row is one strip with no
       diffusion break (``doc/stick.rst``).
   * - ``schmitt_nand2_1_delay``
     - ``schmitt_nand2_1_tran.tpd_50f_ns``
     - at most 5.0 ns
     - The bound of schmitt_inv_1, whose drive the NAND has from A while B
       is high.
   * - ``schmitt_nand2_1_width``
     - ``hush__schmitt_nand2_1.width_um``
     - at most 7.20 um
     - 15 sites, the 10 of schmitt_inv_1 and 5 for MNB and MPB with the
       diffusion break between the drain of M3 on VGND and the source of MPB
       on VPWR. The cell is drawn to that width.

Two planted faults guard the NAND. ``tests/faults/nand2_inputs_swapped.patch``
exchanges A and B in the schematic and the stick file, so LVS still matches
and only the hysteresis moves to B. Its ``[[fault]]`` entry must fail
``spec:schmitt_nand2_1_hysteresis``. ``tests/faults/nand2_b_nfet_above_z.patch``
moves MNB between M4 and the output in the module and the stick file. LVS
matches its own schematic, and with A high and B low M6 and M5 then conduct
from VPWR to VGND while Y reads high. Its entry must fail
``spec:schmitt_nand2_1_leakage``. In the faults check of the signoff run of
91d9e6d, the first left a hysteresis of 0.043% to 0.109% of VDD at the five
corners, and with the second the cell drew 33.8 uA to 89.0 uA at the five
corners in its worst state. In ``signoff sim`` of the DC bench at
tt_025C_3v30 on a copy of commit 330573d patched with the second, A high
with B low drew 64.9 uA and every other state 0.2 pA.

Second checks
~~~~~~~~~~~~~

``tests/test_nand_inv2_figures.py`` compares the figures of the two cells that no
row bounds in another way with a hand calculation or a deck of its own.

.. list-table::
   :header-rows: 1
   :widths: 36 44 20

   * - Figure
     - Second calculation
     - Bound
   * - Leakage of schmitt_nand2_1 in each of its four input states at
       tt_025C_3v30
     - one ``.op`` deck that loads the models through ``.lib``, with one copy
       of the cell in each state on a supply of its own
     - 2%, and A high with B low the largest
   * - Capacitance of A and B of schmitt_nand2_1 in the typical Liberty file
     - gate area on the pin times the oxide capacitance of the kit's model,
       plus the extracted wiring of the pin
     - 0.75 to 1.33 times
   * - Drive of schmitt_inv_2 against schmitt_inv_1
     - output current with the output held at half the supply and A at each
       rail, in one ``.op`` deck
     - ratio of 1.8 to 2.2 for the pull-down and the pull-up
   * - ``idd_max_pa`` of the DC bench
     - the bench's own lines, run on four sets of made-up currents with the
       largest in each state in turn
     - the largest
   * - Delay and output transition of schmitt_inv_2 at an input
       transition of 2500 ns, at the three table points that the arcs check
       tries with a step of about 420 ns (``doc/characterisation.rst``)
     - a transient deck of its own with a largest step of 0.1 ns
     - 5%

The hand figure of B is about half that of A, so a swapped pin falls outside
the bounds, as does a factor of 2. A run of ``pytest -s`` on that file, on
commit 3932a9c, printed the figures below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure at tt_025C_3v30
     - Bench or Liberty
     - Second calculation
   * - Supply current, A low with B low and high (pA)
     - 0.10854, 0.19616
     - 0.10843, 0.19627
   * - Supply current, A high with B low and high (pA)
     - 0.24325, 0.19233
     - 0.24320, 0.19229
   * - Capacitance of A, rise and fall (fF)
     - 11.06, 10.99
     - 10.05
   * - Capacitance of B, rise and fall (fF)
     - 5.613, 5.575
     - 5.421
   * - Pull-down and pull-up current at half the supply (uA)
     - 81.39, 57.39 for schmitt_inv_1
     - 162.8, 114.8 for schmitt_inv_2

The currents of schmitt_inv_2 are twice those of schmitt_inv_1 to four
digits, since the operating point sees the devices and not the wiring. The
three table points of schmitt_inv_2 at 2500 ns gave delays of 604.89,
602.13 and 546.00 ns in the table against 604.97, 602.35 and 546.16 ns in
the fine runs, and transitions of 4518, 923.0 and 1302 ps against 4505,
915.7 and 1300 ps.

SR latch
--------

hush__srlatch_n_1 has three benches. The DC bench ``srlatch_n_1_dc`` and the
transient bench ``srlatch_n_1_tran`` are decks like those of the Schmitt
cells. The pulse bench ``srlatch_n_1_pulse`` is a command,
``benches/srlatch_pulse.py``, that applies the pulse widths of a Liberty file
to the extracted latch. The locked rows take the thresholds of S_N and R_N,
their hysteresis and ``idd_max_pa``. Two rows of the project's own
configuration take ``liberty_width_latches`` and the width of the cell.

Latch figures
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Figure
     - Bench
     - Definition
   * - ``s_n_vth_rise_pct``, ``s_n_vth_fall_pct``
     - DC
     - The level of S_N, in percent of VDD, at which Q_N crosses half the
       supply while S_N rises or falls, with R_N held at VGND.
   * - ``r_n_vth_rise_pct``, ``r_n_vth_fall_pct``
     - DC
     - The level of R_N at which Q crosses half the supply, with S_N held at
       VGND.
   * - ``s_n_hysteresis_pct``, ``r_n_hysteresis_pct``
     - DC
     - The rising threshold less the falling one.
   * - ``idd_q_high_pa``, ``idd_q_low_pa``
     - DC
     - The supply current in the stored state with Q high and with Q low,
       both inputs at VPWR, in pA.
   * - ``idd_s_n_low_pa``, ``idd_r_n_low_pa``
     - DC
     - The supply current with S_N or R_N at VGND and the other input at
       VPWR.
   * - ``sq_STATE_pct``, ``sqn_STATE_pct``
     - DC
     - The levels of sq and sqn in each of the four states, in percent of
       VDD.
   * - ``idd_max_pa``
     - DC
     - The largest of the four currents, which the leakage row bounds.
   * - ``s_n_q_5f``, ``s_n_q_n_5f``, ``r_n_q_5f``, ``r_n_q_n_5f``, and the
       same with ``50f``
     - transient
     - The delay in seconds from the falling input crossing half the supply
       to the output crossing half the supply. S_N sets Q high and Q_N low,
       and R_N resets them. Both outputs carry 5 fF or 50 fF.
   * - ``tpd_5f_ns``, ``tpd_50f_ns``
     - transient
     - The largest of the four delays at each load.
   * - ``energy_fj``
     - transient
     - The energy drawn from the supply over one set and one reset, with
       5 fF on both outputs.
   * - ``set_pulse_fast_ns``, ``set_pulse_slow_ns``
     - transient
     - The least low pulse on S_N that sets the latch, at the fastest and
       the slowest input slew of the table grid, with both outputs at 0.1 pF.
   * - ``liberty_width_latches``
     - pulse
     - 1 when a low pulse of each ``min_pulse_width`` entry of the corner's
       Liberty file, at the entry's slew, sets the latch through S_N and
       resets it through R_N, else 0.

Latch DC bench
~~~~~~~~~~~~~~

The thresholds are taken on two copies of the latch that share the supply
and the ramp of the Schmitt benches. The copy for S_N has R_N tied to VGND,
which holds sqn at VPWR, so the set half acts as a Schmitt inverter of S_N
into sq and Q_N follows S_N. The copy for R_N has S_N tied to VGND, and Q
follows R_N. Both copies start with both inputs low, the state that is not
allowed in use, in which sq and sqn are both high and each half is a plain
Schmitt inverter of its input.

The four static states are taken on two more copies, each with a supply and
inputs of its own. One copy stores Q high and the other Q low, both with S_N
and R_N at VPWR. The copy that stores Q high then takes S_N low, and the
other takes R_N low, and a second operating point gives the two states with
one input low. The states with one input low have a single solution, but the
stored states do not. A stored state is set in two steps:

#. A transient of 1 us starts from a bias point in which ``.ic`` holds sq
   and sqn at opposite rails. ngspice holds ``.ic`` nodes through the whole
   bias solution of a transient, so that solution is always the stored
   state.
#. The last levels of sq, sqn and the six inner nodes of the two Schmitt
   halves (set_sy, set_sz, set_sb, reset_sy, reset_sz and reset_sb, which
   the extracted netlist names after the schematic) are written into the parameters of a
   ``.nodeset`` with ``alterparam``, and the operating point follows a
   ``reset``, which parses the deck again with the new values.

A ``.nodeset`` on sq and sqn alone, changed between the states with
``alterparam`` and ``reset``, did not hold. ngspice keeps a node set only
through its first iterations, and where those failed to converge it went on
with dynamic gmin stepping, which dropped the setting. An earlier version of
this bench that set the states that way was rejected at ss_125C_3v00, where
the operating point of the state with Q high came out with sq and sqn both
at 41.6% of VDD and a supply current of 22.4 uA. Plain ngspice runs of one
copy on the extracted netlist landed on the metastable point in the same way
at tt_025C_3v30 with the node set at 90% and 10% of VDD, and at
ss_125C_3v00 with it at the rails. With the inner nodes seeded as well, every
operating point of the bench converged without gmin stepping at all five
corners.

An operating point is kept only if sq and sqn lie within 10% of VDD of the
rails that the state gives them and the supply current is under 1 uA
(design-review findings 4 and 14). Otherwise the bench prints an error line
with the levels and the current, and ``signoff`` voids the run, so that no
figure of the bench is judged.

The guard is tested on two copies of the bench in which the state setting is
replaced, one by a ``.nodeset`` on the outputs Q and Q_N alone and one by
nothing. On the schematic, whose halves are equal, both land on the
metastable point with sq and sqn at 40.3% of VDD and 38.6 uA, and both stored
states are rejected. A plain ngspice run of that point put Q and Q_N at
3.02 V, within 10% of the rail, so a guard on the outputs would have passed
it. On the extracted netlist both copies land on the state with Q high, and
the copy that should store Q low is rejected.

Latch transient bench
~~~~~~~~~~~~~~~~~~~~~

Two copies of the latch share the inputs, one with 5 fF on Q and Q_N and one
with 50 fF, each with a supply of its own. R_N holds both reset until 1 ns.
S_N falls at 10 ns and rises at 20 ns, and R_N falls at 30 ns and rises at
40 ns, each edge a straight ramp from rail to rail in 1 ns. The run takes
1 ps steps up to 51 ns. The energy is the charge drawn by the 5 fF copy from
10 ns to 51 ns times the supply.

A third copy has 0.1 pF on both outputs and a supply of its own. R_N resets
it, and at 5 ns S_N takes one low pulse. The pulse width is measured between
the 50% crossings of S_N, and each edge is a straight ramp at the slope that
gives the slew between 20% and 80% of the swing, as in the characteriser. A
pulse shorter than its ramp turns before it reaches VGND. The least pulse is
found at a slew of 0.02 ns and of 10000 ns by twelve halvings between no
pulse and the ramp plus 4 ns, so it is known to 1 ps at the fastest slew
and to 4 ns at the slowest. Each trial runs 50 ns past the end of its pulse,
with a largest step of 10 ps or 1/2000 of the ramp, whichever is longer. The
figure is the shortest width that set the latch. A trial whose Q ends
between 10% and 90% of VDD, or a search in which no width set the latch,
prints an error line.

Latch pulse bench
~~~~~~~~~~~~~~~~~

``srlatch_n_1_pulse`` runs ``.venv/bin/python benches/srlatch_pulse.py``
once for each corner. The script reads the ``min_pulse_width`` group of S_N
and of R_N in ``lib/hush__CORNER.lib``, whose ``fall_constraint`` gives the
least low pulse at each grid slew, and the ``max_capacitance`` of Q and Q_N.
It writes one ngspice deck from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``
with two copies of the latch, both outputs of each at the larger
``max_capacitance``. The first copy is reset by R_N and takes a pulse of the
S_N entry, and the second is set by S_N and takes a pulse of the R_N entry.
Both pulses have the shape of the transient bench. One transient runs for
each grid slew, and Q is read 50 ns after the later pulse. A pulse latches
when Q ends within 10% of VDD of the rail that it drives. The script prints
a line for every pulse and then ``liberty_width_latches``, which is 1 only if
every pulse latched. A missing or garbled Liberty file or group, a missing
environment variable, or an ngspice run that fails makes it exit with 1, and
``signoff`` then has no figure.

Own rows
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 26 12 36

   * - Row
     - Figure
     - Bound
     - Reason
   * - ``srlatch_n_1_liberty_pulse``
     - ``srlatch_n_1_pulse.liberty_width_latches``
     - at least 1, at tt_025C_3v30 and ss_125C_3v00
     - The Liberty width of each grid slew sets and resets the latch at its
       own corner (design-review finding 13). Only those two corners have
       Liberty files. The arcs check of ``signoff`` tries the widths at one
       grid point, and this row covers all twelve.
   * - ``srlatch_n_1_width``
     - ``hush__srlatch_n_1.width_um``
     - at most 17.28 um
     - The cell is drawn 36 sites wide, and the cap holds it to that width,
       as the caps of the Schmitt cells hold theirs.

Latch figures at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below were printed by ``signoff sim signoff/hush.toml
srlatch_n_1_dc srlatch_n_1_tran -D views=. --corner CORNER`` on commit
1c38269, and ``liberty_width_latches`` by ``signoff run signoff/hush.toml
--only spec`` on the same commit. R_N gave the same thresholds and hysteresis as
S_N to the five digits that ``signoff sim`` prints, and the reset delays lie
within 0.4% of the set delays.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
     - ff_125C_3v60
     - sf_n40C_3v30
     - fs_n40C_3v30
   * - ``s_n_vth_rise_pct``
     - 63.567
     - 63.568
     - 60.997
     - 62.098
     - 66.668
   * - ``s_n_vth_fall_pct``
     - 35.799
     - 36.709
     - 38.250
     - 32.390
     - 36.900
   * - ``s_n_hysteresis_pct``
     - 27.768
     - 26.859
     - 22.747
     - 29.709
     - 29.769
   * - ``idd_q_high_pa``
     - 0.62099
     - 86.780
     - 207.03
     - 0.072511
     - 0.049752
   * - ``idd_q_low_pa``
     - 0.62180
     - 86.780
     - 207.03
     - 0.073344
     - 0.050650
   * - ``idd_s_n_low_pa``
     - 0.48676
     - 64.844
     - 162.24
     - 0.063186
     - 0.044589
   * - ``idd_r_n_low_pa``
     - 0.48716
     - 64.844
     - 162.24
     - 0.063963
     - 0.045415
   * - ``tpd_5f_ns``
     - 2.1416
     - 3.2464
     - 2.1644
     - 1.8669
     - 1.7933
   * - ``tpd_50f_ns``
     - 3.4471
     - 5.2119
     - 3.4501
     - 3.0569
     - 2.8386
   * - ``energy_fj``
     - 633.30
     - 530.48
     - 802.25
     - 614.46
     - 628.13
   * - ``set_pulse_fast_ns``
     - 1.1285
     - 1.6947
     - 1.1019
     - 1.0211
     - 0.90692
   * - ``set_pulse_slow_ns``
     - 4713.1
     - 4395.6
     - 3890.9
     - 5852.6
     - 4346.8
   * - ``liberty_width_latches``
     - 1
     - 1
     -
     -
     -

sq and sqn lay within 0.0001% of VDD of their rails in every state at every
corner. The stored states draw more than the states with one input low at
every corner, so they set ``idd_max_pa``. The least pulse at the slowest
slew is longest at sf_n40C_3v30, where the falling threshold is lowest
(design-review finding 13). The Liberty widths at the two extreme slews,
1.15316 ns and 4815.91 ns at tt_025C_3v30 and 1.73474 ns and 4483.77 ns at
ss_125C_3v00, lie 2.0% to 2.4% above the bench's least pulse. The
characteriser widens its least pulse by a margin of 2%, and the two decks
differ by up to 0.4%.

The margin came from this bench. With the Liberty files of commit b6aa74d,
whose entries were the characteriser's least pulse itself, the pulse bench
printed 0 at tt_025C_3v30. The S_N pulse of 7.27863 ns at a 10 ns slew, the
Liberty entry, left Q at VGND, while every other pulse of the file latched.
In a run of the same deck with that entry lengthened by 0.1%, the pulse set
the latch. The entry was the least width that set the latch in the
characteriser's own bisection, so it lay on the edge, and a difference of
0.1% between the two runs decided the row.

Latch second checks
~~~~~~~~~~~~~~~~~~~

``tests/test_latch_figures.py`` runs the DC and transient benches through
``signoff sim`` at tt_025C_3v30 and checks their figures against decks of
its own, which load the models through ``.lib`` and run in plain ngspice.

.. list-table::
   :header-rows: 1
   :widths: 36 44 20

   * - Figure
     - Second simulation
     - Bound
   * - Supply current in each of the four static states
     - one deck with a copy for each state, the stored states read at the
       end of a 1 ms transient from a bias point with sq and sqn held by
       ``.ic``, and the states with one input low from a plain operating point
     - 2%
   * - Delay from S_N to Q_N and to Q into 50 fF
     - one copy stored with Q low by ``.ic``, where the bench resets it
       with R_N, and a falling ramp of 1 ns on S_N
     - 2%
   * - ``set_pulse_fast_ns`` and ``set_pulse_slow_ns``
     - the deck of the pulse bench with pulses 2% longer and 2% shorter,
       which must set and must not set the latch
     - 2%

The stored states draw 28% more than the states with one input low, so an
exchange of states fails the first check, and the delay to Q is 41% longer
than the delay to Q_N, so an exchange of the outputs fails the second. The
same file holds the guard of the DC bench to cases just past each of its
limits, runs the two planted copies of the DC bench described above, checks
that each bench picks the largest of its figures in every order, and tests
the parts of the pulse bench on cases in ``tests/cases/``. A run of
``pytest -s`` on that file, on the work tree that became commit b6aa74d,
printed the figures below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure at tt_025C_3v30
     - Bench
     - Second simulation
   * - Stored state with Q high and with Q low (pA)
     - 0.62099, 0.62180
     - 0.62070, 0.62078
   * - S_N low and R_N low (pA)
     - 0.48676, 0.48716
     - 0.48687, 0.48700
   * - S_N to Q_N and S_N to Q (ns)
     - 2.452, 3.447
     - 2.454, 3.460

At both slews a pulse 2% longer than the bench's least pulse set the latch,
and one 2% shorter did not.
