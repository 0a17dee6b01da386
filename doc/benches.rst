Specification benches
=====================

The rows of the locked specification in ``signoff/hush.limits.toml`` bound
figures that the project's own benches print. Each Schmitt cell has a DC
bench and a transient bench in ``benches/``, which ``signoff/hush.toml``
names ``CELL_dc`` and ``CELL_tran`` so that a row's figure such as
``schmitt_inv_1_dc.a_vth_rise_pct`` resolves. ``signoff`` runs every bench
on the extracted netlist of the committed or rebuilt layout, at each of the
five corners of the limits file, and supplies the models, the temperature and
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
back. The output follows the input as it would in a DC sweep: at this rate A
moves by less than 0.2 mV in a nanosecond, while the cell switches in under a
nanosecond. ``meas`` finds the level of A where the output crosses half the
supply, once on each ramp.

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

The two thresholds lie 28 points of VDD apart, so an exchanged edge or sense
fails the first check. A run of ``pytest -s`` on that file, on commit
35ac8cc, printed the figures below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure at tt_025C_3v30
     - Bench
     - Second simulation
   * - schmitt_inv_1, rising and falling threshold (% of VDD)
     - 63.316, 35.501
     - 63.227, 35.561
   * - schmitt_buf_1, rising and falling threshold (% of VDD)
     - 63.284, 35.050
     - 63.227, 35.106
   * - schmitt_buf_1, supply current with A low and A high (pA)
     - 1.3501, 1.6164
     - 1.3501, 1.6163

The DC sweeps step by 1 mV, so both rising thresholds read the middle of the
same step. The figures at all five corners are in ``doc/cells.rst``.
