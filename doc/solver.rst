Reference solver
================

The reference solver, ``hush/solver.py``, repeats the level-1 analysis of the
voltage transfer characteristic of the six-transistor Schmitt trigger in
Sequential MOS Logic Circuits (Chapter 8), Appendix, Schmitt Trigger Circuit.
It solves the chapter's equations step by step, solves the whole network
along a rising and a falling input sweep, and runs the chapter's own deck in
ngspice on the same sweeps. It then fits level-1 parameters to the kit's
thick-oxide devices and predicts the thresholds of hush__schmitt_inv_1. The
sizing loop will use that prediction to place its grid.

``make solver`` prints every table of this page. On this machine it ran in
8.1 s on commit 4e1dd3c.

The circuit
-----------

The cells of the library use the chapter's circuit and its device numbers.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 14 48

   * - Device
     - Gate
     - Drain
     - Source
     - Role
   * - M5
     - input
     - z
     - ground
     - input nfet
   * - M4
     - input
     - x
     - z
     - input nfet at the output
   * - M6
     - x
     - VDD
     - z
     - feedback nfet, which holds z up while x is high
   * - M1
     - input
     - y
     - VDD
     - input pfet
   * - M2
     - input
     - x
     - y
     - input pfet at the output
   * - M3
     - x
     - ground
     - y
     - feedback pfet, which holds y down while x is low

The nfets have their bulk at ground and the pfets at VDD, so M4, M6, M2 and
M3 carry a body effect.

The deck
--------

The chapter's deck is ``tests/fixtures/chapter8_schmitt.sp``. It is cut
from the reference copy of the chapter by ``make fixtures
REFERENCES=FOLDER``, where FOLDER holds the reference documents, and the
target runs ``python -m hush.fixtures``.
The converted text of the chapter reads ``1=1u`` on the six device lines,
where the printed deck has ``l=1u``, and the command writes ``l=1u`` in the
same step. It refuses a document in which it finds the heading or the six
misreadings missing. The fixture's first lines name its source, the command
and the correction. CI runs the committed fixture and never the command.

The solver reads every device, size and model parameter from the fixture,
and the supply, the input source, the sweep range and the output node from
its source lines, ``.dc`` and ``.print``. A line that it cannot read, such
as the uncorrected ``1=1u``, is an error that names the line.

Device equations
----------------

Each device follows the chapter's level-1 equations, with the drain and the
source exchanged where the drain lies below the source.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Region
     - Drain current
   * - cut-off, VGS <= VT
     - 0
   * - linear, VDS < VGS - VT
     - KP W/L ((VGS - VT) VDS - VDS^2 / 2)
   * - saturation
     - KP W/L (VGS - VT)^2 / 2

The threshold is VT = VTO + GAMMA (sqrt(2phiF - VBS) - sqrt(2phiF)) with
2phiF = 0.6 V, in the sense of each device's polarity. There is no channel
length modulation, as in the chapter and in ngspice's level 1 with the
deck's models.

The chapter's steps
-------------------

Each step solves the chapter's equation for one node under the chapter's
region assumptions, with ``brentq`` between bounds where those assumptions
hold. Where a quadratic has two roots, the bounds select the one at which
the devices conduct, which is the chapter's physically reasonable root.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Sweep
     - Input
     - Assumption
   * - rising
     - 0 V
     - M6 at the edge of conduction, Vz = VDD - VT6
   * - rising
     - 2.0 V
     - M4 off, M5 and M6 in saturation
   * - rising
     - 3.5 V
     - M4 off, M5 in the linear region, M6 in saturation
   * - falling
     - 5.0 V
     - M3 at the edge of conduction, Vy = -VT3
   * - falling
     - 3.0 V
     - M2 off, M1 and M3 in saturation
   * - falling
     - 1.5 V
     - M2 off, M1 in the linear region, M3 in saturation

At 3.0 V on the falling sweep the chapter labels its result Vin = 2.02 V,
but the equation is solved for Vy. The solver reproduces Vy.

The chapter takes its thresholds from the step at which a device that it
assumed off is found on: M4 at 3.5 V on the rising sweep and M2 at 1.5 V
on the falling one. It compares VGS of M4 and of M2 with VT0 alone, without
the body effect. The step-by-step thresholds of the table below carry that
test to its crossing: Vth+ is the input at which Vin - Vz reaches VT0,n, and
Vth- the input at which Vin - Vy reaches VT0,p, each with the node voltage
of the steps above.

The whole network
-----------------

The network analysis writes Kirchhoff's current law at x, y and z with all
six devices in whichever region their voltages put them. Each drain and
source also carries a conductance of 1e-12 S to its bulk, as ngspice puts
GMIN across every junction, so that a node whose devices are all cut off has
one solution. At an input of 5 V this sets y where M3 just conducts, as the
chapter does.

The input steps by 1 mV from the start of the deck's sweep to its end and
back, and each point starts from the solution of the point before it.
Newton's method solves each point, with its step clipped to 0.5 V on any
node, and converges when the largest step is below 1 nV and the largest
node current below 1e-14 A. At the end of a branch, where Newton's method
finds no solution from the previous point, each node is let settle in
pseudo-time: it holds a conductance to its last value, which starts at
1e-4 S, halves after each settled step and grows fourfold after a step that
does not settle. The circuit so falls to the state that an input step would
take it to. A point has 100 Newton iterations, and
200 settling steps where it needs them. A point that does not converge
within those counts is an error that names its input voltage, and no value
is carried over from the point before.

Vth+ and Vth- are the inputs at which the output x crosses half the supply,
2.5 V, on the rising and the falling sweep. The crossing is interpolated
linearly between the two points on either side, which lie on the two
branches, so each threshold lies within the 1 mV step in which the branch
that was followed ends. The first crossing in the order of the sweep is
taken. A rising sweep whose input does not rise, an output that crosses in
the wrong sense, and a rising threshold that is not above the falling one
are errors.

ngspice
-------

The ngspice run takes the fixture's circuit, replaces its ``.dc`` and
``.print`` lines by both sweeps at 1 mV in a ``.control`` block, and
measures each figure by name, the thresholds with ``meas ... when`` at
2.5 V. ngspice runs on one thread. Its log is read by the reader of
design-review finding 5, so a failed measure, a missing name or a log cut
short is an error.

Results
-------

The table below was printed by ``make solver`` on commit 4e1dd3c. The
chapter's figures are compared here and are not pass marks.

.. list-table::
   :header-rows: 1
   :widths: 32 14 14 14 14

   * - Figure (V)
     - Chapter
     - Steps
     - Network
     - ngspice
   * - Vz at Vin = 0 V, rising
     - 3.5
     - 3.500
     - 3.499
     - 3.498
   * - Vz at Vin = 2.0 V, rising
     - 2.976
     - 2.976
     - 2.976
     - 2.976
   * - Vz at Vin = 3.5 V, rising
     - 2.2
     - 2.206
     - 2.206
     - 2.206
   * - Vy at Vin = 5.0 V, falling
     - 1.5
     - 1.500
     - 1.501
     - 1.501
   * - Vy at Vin = 3.0 V, falling
     - 2.02
     - 2.024
     - 2.024
     - 2.024
   * - Vy at Vin = 1.5 V, falling
     - 2.79
     - 2.794
     - 2.794
     - 2.794
   * - Vth+
     - near 3.5
     - 3.300
     - 3.563
     - 3.563
   * - Vth-
     - near 1.5
     - 1.700
     - 1.365
     - 1.365

The steps reproduce every node figure of the chapter to its printed digits.
At 3.5 V on the rising sweep M4 already conducts, as the chapter finds, but
the network and ngspice still hold x high there and agree with the steps to
the millivolt. The output flips at 3.563 V rising and 1.365 V falling, so
the hysteresis is 2.20 V where the chapter's estimate gives 2.0 V. The
step-by-step thresholds lie inside the hysteresis, because M4 and M2 begin
to conduct before they can pull the output across.

At inputs of 0 V and 5 V the network has one state, and the network and
ngspice differ there by 1.4 mV and 0.3 mV. ngspice's junctions also carry a
saturation current, which the solver does not model.

Beyond the chapter
------------------

The level-1 parameters of sky130_fd_pr__nfet_g5v0d10v5 and
sky130_fd_pr__pfet_g5v0d10v5 are fitted at W = 1 um and L = 0.5 um, tt and
25 C. ngspice sweeps the gate of each device with its drain at 3.3 V and its
body bias at 0, 0.5, 1.0 and 1.5 V, and the fit reads the drain current at
gate drives of 1.0 V to 2.3 V in 0.1 V steps. Those drives span 30% to 70%
of VDD, the specification's window for the thresholds. ``least_squares``
fits VTO, KP and GAMMA to the square root of the current, with 2phiF fixed
at 0.6 V, in at most 200 evaluations. The same run of ``make solver``
printed the parameters below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Device
     - VTO (V)
     - KP (uA/V2)
     - GAMMA (V^0.5)
   * - sky130_fd_pr__nfet_g5v0d10v5
     - 0.571
     - 72.51
     - 0.372
   * - sky130_fd_pr__pfet_g5v0d10v5
     - -0.690
     - 31.10
     - 0.465

The network solver then sweeps hush__schmitt_inv_1 at the sizes of
``cells/sizes.toml``, with VDD = 3.3 V and both sweeps at 1 mV. The same
network, written as a level-1 deck with the fitted models, runs in ngspice
on the same sweeps. The DC bench column is the schmitt_inv_1 DC bench, run
by ``signoff sim`` on the extracted committed layout at tt_025C_3v30 in the
same run of ``make solver``. The figures below were printed on commit
b006f7c, with the sizes that the sizing loop chose at ten corners. On
ffbe1cb, with the sizes of the loop at five corners, the network gave
61.53% and 37.11% against the bench's 61.49% and 36.05%, and on 4e1dd3c,
with the earlier sizes, 63.17% and 36.38% against 63.32% and 35.50%.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - hush__schmitt_inv_1 (% of VDD)
     - Network
     - ngspice, level 1
     - DC bench
     - Network less bench
   * - Vth+
     - 64.08
     - 64.08
     - 63.73
     - +0.35
   * - Vth-
     - 37.11
     - 37.11
     - 36.05
     - +1.06

The fit is made at L = 0.5 um only, and M1, M3, M5 and M6 of the cell are
longer, from 0.8 um to 1.13 um. The difference is a figure to report and
not a gate.

Tests
-----

``tests/test_solver.py`` holds the solver's tests.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Test
     - Check
   * - the deck cutter
     - Six ``1=1u`` readings are corrected on a made-up converted deck. Five
       readings, a missing heading or a missing document fail.
   * - the deck reader
     - A missing deck fails, and so do the uncorrected length, a device line
       with three nodes, a garbled number, an unknown model, a model with a
       parameter other than VTO, KP, GAMMA and PHI, and a deck with no
       ``.print``.
   * - closed forms
     - With s = sqrt(0.6 + Vz), the chapter's steps i and iii are
       quadratics in s. The steps match their roots within 1 nV, and
       Vy = -VT3 matches VDD less the root of step i.
   * - counts
     - The first point of the chapter's sweep passes with the least Newton
       count that solves it and fails with one less, naming Vin = 0.0000 V.
       At 3.564 V, one step past the end of the rising branch, the point
       settles on the other branch and fails without its settling steps.
       The fit fails when it is allowed two evaluations.
   * - threshold picking
     - Step outputs with thresholds of 3.5 V and 1.5 V, and of 2.8 V and
       2.2 V, are read on both sweeps. Exchanged sweeps, a rising threshold
       below the falling one, a crossing in the wrong sense and a flat
       output fail. The first crossing in sweep order is taken in both
       directions.
   * - network against ngspice
     - Every figure of the table agrees within 10 mV, and Vth+ lies above
       Vth-. The inner figures read on the other sweep differ by more than
       0.1 V, so an exchanged sweep breaks the tolerance, and so does a
       factor of 2 on any figure.
   * - failed measure
     - ngspice's rising sweep cut short at 3.0 V makes the read fail.
   * - the fit
     - At a gate drive of 1.8 V, a drain at 3.3 V and a body bias of 0.5 V
       the fitted current of each device lies within 15% of a direct
       ngspice operating point. A current that flows against the drain
       voltage fails the fit.
   * - the prediction
     - The network's thresholds of hush__schmitt_inv_1 and those of ngspice
       on the same level-1 deck agree within 0.3% of VDD, and Vth+ lies
       above Vth-.
