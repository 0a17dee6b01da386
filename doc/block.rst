Platform and central block
==========================

The central block is the first block built from the hush library. It places
and routes every central cell with OpenROAD-flow-scripts on the project's own
platform, so that ``signoff`` can judge the cells as a router and a merged GDS
see them. This page describes the platform in ``platform/hush/``, the block
in ``block/central/``, and the figures of its run.

Platform
--------

The platform is an OpenROAD-flow-scripts platform named ``hush``. It reads the
library's views where they are committed and the kit's files where they lie
under ``PDK_ROOT``, and copies none of them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Input
     - Source
   * - Technology LEF
     - the kit's ``sky130_fd_sc_hd__nom.tlef`` of sky130_fd_sc_hd
   * - Site and cell LEF
     - ``lef/hushsite.lef`` first, then one LEF for each cell from ``lef/``
   * - Liberty
     - ``lib/hush__tt_025C_3v30.lib``
   * - Cell GDS
     - written by Magic from each committed ``.mag`` (``write_gds.tcl``)
   * - KLayout technology and layer map
     - the kit's ``sky130A.lyt`` and ``sky130A.map``
   * - Layer resistance and capacitance
     - the flow's sky130hd values, since the metal stack is the kit's and
       the Liberty units are the same

The flow reads the site LEF and the cell LEFs one by one in place of a merged
LEF, through ``SC_LEF`` and ``ADDITIONAL_LEFS``. The GDS of each cell is the
one that Magic writes from the committed ``.mag`` under the kit's magicrc, so
that the hvi and hvntm mask hints of design-review finding 2 reach the merged
GDS.

Tracks and rows
~~~~~~~~~~~~~~~

``make_tracks.tcl`` takes met1 and met2 from ``tech/template.toml`` through
``python3 -m hush.platform tracks``, and the other layers from the technology
LEF. Each of met1 and met2 takes the other's pitch across its own direction,
so that the two grids cross on the same points. The flow snaps the core's
lower left corner to the site grid, which puts a met2 track on every site
column. The central block's core margin of 4.07 um is eleven met1 pitches, as
the row height is, so every row starts on the met1 grid.

.. list-table::
   :header-rows: 1

   * - Layer
     - Direction
     - Pitch (um)
     - Offset (um)
     - Source
   * - li1
     - vertical
     - 0.46 by 0.34
     - 0.23 by 0.17
     - technology LEF, for pin access only
   * - met1
     - horizontal
     - 0.37
     - 0.185
     - row template
   * - met2
     - vertical
     - 0.48
     - 0.24
     - row template, one track on each site column
   * - met3
     - horizontal
     - 0.68
     - 0.34
     - technology LEF
   * - met4
     - vertical
     - 0.92
     - 0.46
     - technology LEF
   * - met5
     - horizontal
     - 3.4
     - 1.7
     - technology LEF

Signal routing uses met1 to met5. Cell pins are on li1 and are reached
through mcon from met1.

Power, taps and fill
~~~~~~~~~~~~~~~~~~~~

``pdn.tcl`` joins VPWR and VPB to the net VPWR and VGND and VNB to the net
VGND, lays met1 rails along the rows as wide as the template's rails
(``python3 -m hush.platform rails``), and crosses them with met4 straps
1.60 um wide at a pitch of 14.40 um. The block's supply pins are the met4
straps.

``tapcell.tcl`` places ``hush__tap_1`` at both ends of every row as the endcap
and inside the rows in a checkerboard, from ``tapcell -distance 13.92``, which
``python3 -m hush.platform tapcell`` writes from the template. The row
template page gives the spacing that this sets. Gaps are filled with
``hush__fill_1``, and constants are tied with ``hush__conb_1``, HI for a one
and LO for a zero.

Schmitt cells
~~~~~~~~~~~~~

Every Schmitt and latch cell (``hush__schmitt_*`` and ``hush__srlatch_*``)
is dont_use for Yosys's mapping and for the resizer, so such a cell appears
only where the RTL instantiates it. ``dont_touch.tcl`` runs before floorplan
repair and marks every instantiated Schmitt and latch instance dont_touch, as
design-review finding 3 asks. It marks dont_touch every net on a Schmitt pin
as well, so that no later step can put a buffer between such a pin and its
driver. It joins the supplies first, because ``global_connect`` skips an
instance that is already dont_touch and would leave its rails open
(OpenROAD message ODB-0383).

The Schmitt pins are listed as master and pin in ``HUSH_SCHMITT_PINS`` of
``config.mk``. The list names A of each Schmitt cell and S_N and R_N of the
latch, and leaves out B of ``hush__schmitt_nand2_1``, which is a plain input.
The step fails if the master of a kept instance has no entry in the list, or
if an entry does not name an input pin of a cell in the Liberty files.

Buffer and port buffering
~~~~~~~~~~~~~~~~~~~~~~~~~

``hush__buf_2`` is the platform's buffer (``HUSH_BUFFER``). Synthesis inserts
it on directly connected wires (``MIN_BUF_CELL_AND_PORTS``), and the resizer
uses it for port buffering and for every repair.

The flow's own port buffering takes every port or none, so it stays off
(``DONT_BUFFER_PORTS = 1``), and ``port_buffers.tcl`` runs ``buffer_ports``
with buf_2 at the end of global placement. It buffers inputs only
(``BUFFER_PORTS_ARGS = -inputs`` in ``config.mk``). With a buffer on every
output as well, in the run of ``make block`` on commit 0fc6dee with the
buf_2 of L = 0.5 um, the 21 port buffers drew 356 pW of the block's 409 pW
of leakage at tt_025C_3v30, and the library is sized for the least current
in sleep. ``buffer_ports`` leaves out each
port on a dont_touch net, so a port that feeds a Schmitt pin is not buffered,
even when its net also feeds plain pins. It also leaves out each port that
reaches a dont_touch instance, which would keep B of the NAND and every
Schmitt output unbuffered too, so the script releases the kept instances for
the command and marks them again after it. ``buffer_ports`` inserts buffers
and resizes or removes no instance. It leaves out outputs driven by a tie
cell. The script fails if ``HUSH_BUFFER`` names no buffer of the Liberty
files, or if a net on a Schmitt pin is not dont_touch.

Ports are buffered after global placement rather than before it, because
timing-driven placement starts with ``remove_buffers``, which removes every
buffer that is not dont_touch and is not wired between two ports. Run on the
placed central block of commit 0fc6dee, it took out 4 of its 21 port buffers.
The port buffers are inserted where their ports lie, on the edge of the die,
and detailed placement moves them into the rows. A buf_2 instantiated in the
RTL would be removed by ``remove_buffers`` as well, unless it were marked
dont_touch.

Latch arcs
~~~~~~~~~~

The Liberty file describes ``hush__srlatch_n_1`` with a statetable, and its
arcs from S_N and R_N are preset and clear arcs. OpenSTA leaves such arcs out
of every path by default, so the latch outputs would be unconstrained
endpoints and carry no slew for repair and for the design rule check of the
next section. ``timing.tcl``, the flow's ``PLATFORM_TCL``, sets
``sta_preset_clear_arcs_enabled`` before each step loads the design, and
``write_sdc`` carries the setting into the SDC of every step. The statetable
has no clock pin, so ``all_registers`` does not count the latch, and the
clock tree step below is left out for a block of latches as well.

Buffering and repair steps
~~~~~~~~~~~~~~~~~~~~~~~~~~

Until the library had a buffer, the flow's steps that insert one stopped with
an error (RSZ-0022 and RSZ-0110) and were left out. With buf_2 they run as
the table shows.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Step
     - Setting
     - State
   * - Buffers on directly connected wires in synthesis
     - ``SYNTH_INSBUF``, the flow's default
     - on
   * - Port buffering
     - ``DONT_BUFFER_PORTS = 1`` and ``port_buffers.tcl``
       (``POST_GLOBAL_PLACE_TCL``)
     - on for each input port whose net reaches no Schmitt pin
   * - Timing-driven global placement
     - ``GPL_TIMING_DRIVEN``, the flow's default
     - on
   * - ``repair_design`` after placement
     - the flow's ``repair_design_helper``, then ``placement_check.tcl``
       (``POST_RESIZE_TCL``)
     - on
   * - Repair after global routing
     - ``SKIP_INCREMENTAL_REPAIR``, the flow's default, then
       ``global_route_check.tcl`` (``POST_GLOBAL_ROUTE_TCL``)
     - on
   * - Clock tree synthesis
     - ``clock_tree.tcl`` (``PRE_CTS_TCL``) replaces
       ``clock_tree_synthesis``
     - left out without registers, fails with them
   * - Timing repair after clock tree synthesis
     - ``SKIP_CTS_REPAIR_TIMING``, the flow's default
     - on

``design_rules.tcl`` holds the check that stood in for ``repair_design``
while the library had no buffer. It now runs after the repair of placement
and after that of global routing, and fails the step if any pin still breaks a slew or capacitance limit of the Liberty files
or the SDC. Repair may neither resize a kept instance nor buffer a net on a
Schmitt pin, so a violation there outlasts it. Neither the Liberty files nor
the SDC set a fanout limit.

``clock_tree_synthesis`` now runs on the library, with buf_2 as its root and
sink buffer, and on the placed central block it found no clock net
(CTS-0083). The library has no register and no clock buffer, so
``clock_tree.tcl`` still stands in for the step. It fails a block with
registers rather than build its clock tree from buf_2, a data buffer, and
leaves the step out for a block without registers.

Yosys's ABC mapping refused the library while its only logic cell was an
inverter ("Library with only 2 cell classes cannot be used"). With buf_2 it
maps, and the inverters of the central block are written as expressions that
ABC maps onto ``hush__inv_1``. Antenna repair runs but finds no diode cell
(GRT-0246), and the flow's antenna check after detailed routing found no
violation in the run below. The routed check of ``signoff`` does not judge
antennas, timing or density.

Central block
-------------

The central block conditions sixteen slow inputs of a sensor interface and
gates two of them with a plain enable, and it uses every row cell of the
library. Each of four ``sense`` inputs passes through
``hush__schmitt_buf_1`` to ``level``, and ``hush__inv_1`` gives its
complement on ``level_n``. Each of four active-low ``wake_n`` inputs passes
through ``hush__schmitt_inv_1`` to ``wake``. Two changeover switches are
debounced by ``hush__srlatch_n_1``. The make contact of each switch pulls
``make_n`` low and sets the latch, and its break contact pulls ``break_n``
low and resets it. The switch breaks one contact before it makes the other,
so the latch never sees S_N and R_N low together, which it does not allow.
Each of two active-low ``alarm_n`` inputs passes through
``hush__schmitt_inv_2``, the Schmitt inverter of double drive, to ``alarm``.
Each of two ``alert`` inputs drives the Schmitt input A of
``hush__schmitt_nand2_1``, whose plain input B takes ``arm``, so ``alert_n``
is low while both are high. The four ``revision`` outputs are fixed straps,
tied by ``hush__conb_1``.

Every input port but ``arm`` drives Schmitt pins directly, and none of them
is buffered. ``arm`` drives only the two B pins and is buffered with buf_2.
Outputs are not buffered, and each is driven by its own cell. The RTL
instantiates no buf_2, so the one in ``6_final`` comes from port buffering.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
     - Port buffer
   * - ``sense``
     - input
     - 4
     - slow level inputs, into schmitt_buf_1
     - none
   * - ``wake_n``
     - input
     - 4
     - active-low wake inputs, into schmitt_inv_1
     - none
   * - ``make_n``
     - input
     - 2
     - make contacts, active low, into S_N of srlatch_n_1
     - none
   * - ``break_n``
     - input
     - 2
     - break contacts, active low, into R_N of srlatch_n_1
     - none
   * - ``alarm_n``
     - input
     - 2
     - active-low alarm inputs, into schmitt_inv_2
     - none
   * - ``alert``
     - input
     - 2
     - slow alert inputs, into A of schmitt_nand2_1
     - none
   * - ``arm``
     - input
     - 1
     - enable of both alerts, into B of schmitt_nand2_1
     - buf_2
   * - ``level``
     - output
     - 4
     - ``sense`` after the Schmitt buffer
     - none
   * - ``level_n``
     - output
     - 4
     - complement of ``level``
     - none
   * - ``wake``
     - output
     - 4
     - ``wake_n`` inverted by the Schmitt inverter
     - none
   * - ``contact``
     - output
     - 2
     - Q of the latch, set by the make contact and reset by the break contact
     - none
   * - ``contact_n``
     - output
     - 2
     - Q_N of the latch, the complement of ``contact``
     - none
   * - ``alarm``
     - output
     - 2
     - ``alarm_n`` inverted by schmitt_inv_2
     - none
   * - ``alert_n``
     - output
     - 2
     - NAND of ``alert`` and ``arm``
     - none
   * - ``revision``
     - output
     - 4
     - fixed value 0101 from tie cells
     - none

The SDC gives a virtual clock of 50 ns, zero input and output delay, and a
load of 50 fF on each output, the load of the specification's delay rows.

Running the flow
~~~~~~~~~~~~~~~~

``make block`` writes the GDS of every cell with Magic into
``build/block/gds/``, then runs the flow with the design configuration
``block/central/config.mk`` into ``build/block/central/`` and with
``block/debounce/config.mk`` into ``build/block/debounce/``. The routed
database and GDS of each are ``results/hush/BLOCK/base/6_final.odb`` and
``6_final.gds`` in its folder. ``[routed]`` in ``signoff/hush.toml`` names
those of the debounce block, and the central block keeps its own tests.
``make test`` builds both blocks before the tests and ``signoff run``.
The flow runs as many threads as ``NUM_CORES`` gives, which is every core of
the machine unless it is set, so ``make block NUM_CORES=3`` holds it to three.

``python -m hush.block`` compares the netlist after synthesis
(``1_2_yosys.v``) with the final one (``6_final.v``). It reads each netlist
through Yosys, which takes the cells as black boxes from the typical Liberty
file and writes the netlist as JSON with the direction of every cell pin. It
fails if the count of any Schmitt or latch cell differs, if a Schmitt pin
that synthesis left on an input port is on another net in the final
netlist, which a buffer between the port and the pin would cause, or if a
Schmitt pin that synthesis fed from one cell output is fed by anything else
in the final netlist. ``tests/test_block.py`` runs it on both built blocks,
and for the central block also holds the counts after synthesis and in
``6_final`` to the instances of ``central.sv`` and requires every A, S_N and
R_N pin to be on its port, so that the check of the inputs covers each
Schmitt input. It requires ``arm`` to be the one buffered input, with both B
pins behind its buffer, and every output to be driven by its own cell and
none by a buffer. ``tests/test_platform.py`` runs ``port_buffers.tcl`` on a
small design of its own (``tests/cases/platform_ports.v``), in which one
input feeds a Schmitt pin and a plain pin and must stay unbuffered. It runs
the script once with the platform's ``BUFFER_PORTS_ARGS``, where only the
plain input may gain a buffer, and once with outputs as well, where each
output of a kept cell must gain one. It also runs
the flow's repair and the platform's check on the built block with limits
just either side of its largest slew and load.

Results
-------

The figures are from the run of ``make block NUM_CORES=4`` on commit
fcfee3f, on this machine with 8 cores, where ``make block`` took 54 s, and
from ``python3 -m hush.block`` and ``signoff run signoff/hush.toml --only
routed,lef -D views=.`` on its result.

.. list-table::
   :header-rows: 1

   * - Cell
     - After synthesis
     - In 6_final
   * - hush__schmitt_buf_1
     - 4
     - 4
   * - hush__schmitt_inv_1
     - 4
     - 4
   * - hush__schmitt_inv_2
     - 2
     - 2
   * - hush__schmitt_nand2_1
     - 2
     - 2
   * - hush__srlatch_n_1
     - 2
     - 2
   * - hush__inv_1
     - 4
     - 4
   * - hush__buf_2
     - 4
     - 1
   * - hush__conb_1
     - 2
     - 4
   * - hush__tap_1
     - 0
     - 34
   * - hush__fill_1
     - 0
     - 539

Synthesis ties the constants to one conb_1 for the ones and one for the
zeros. Two revision outputs share each tie net, so Yosys's ``insbuf`` puts a
buf_2 in front of each of the four. The flow's tie fanout repair gives each
of those buffers a tie cell of its own, and ``remove_buffers`` at the start
of timing-driven placement takes the four buffers out, which leaves each
revision output on its own tie cell. Port buffering then inserts the one
buf_2 of ``6_final``, on ``arm``. The flow's repair after placement, after
clock tree synthesis and after global routing found nothing to repair and
inserted no further cell. The 34 taps are the twenty endcaps and fourteen
taps inside the rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 50.38 by 50.38 um
   * - Core
     - ten rows of 87 sites, 41.76 by 40.70 um, 1700 um2
   * - Logic cell area (Schmitt, latch, inverter, tie cells and buffer)
     - 514 um2, 30% of the core
   * - With taps
     - 647 um2, 38% of the core
   * - Longest path, break_n to contact_n through srlatch_n_1, Q_N rising
     - 3.36 ns at tt_025C_3v30
   * - Leakage power of the block
     - 58.0 pW at tt_025C_3v30
   * - Violations after detailed routing
     - 0

The logic cell area is the sum of the Liberty areas of four each of
schmitt_buf_1 (21.49 um2), schmitt_inv_1 (19.54 um2), inv_1 (5.86 um2) and
conb_1 (9.77 um2), two each of schmitt_inv_2 (37.12 um2), schmitt_nand2_1
(29.30 um2) and srlatch_n_1 (70.33 um2), and one buf_2 (13.68 um2), which is
513.8 um2. The longest path is timed by the flow from an ideal input edge
into 50 fF and the output wire, with parasitics estimated from global
routing, and it ends on an output of the latch, which no buffer drives. The
leakage is that of OpenSTA's ``report_power`` on ``6_final`` with the flow's
default input activity.

The routed check of ``signoff run signoff/hush.toml`` on this block passed
all thirteen of its items. Each of the ten row cells was used as drawn at
that commit, Magic's and KLayout's DRC of the merged GDS found no violation,
and LVS matched 148 devices over the 596 routed instances. The same check on the
block of the commit before, whose LEF files had no mcon under OBS, failed
KLayout's ct.1 once: the router had dropped an mcon on the pin Y of a
schmitt_nand2_1 partly over the cell's own mcon at the drain of MPB, which
made a cut that is no rectangle. Each cell's LEF now lists its mcons under
OBS (``doc/stick.rst``).

Debounce block
--------------

The debounce block takes four changeover switches of a sensor panel, each
with a make and a break contact that pull their inputs low, and gives the
debounced level of each switch, an any-pressed output and an interrupt. It
also conditions a wake input and a power-on reset, both slow RC edges, and
it uses every row cell of the library with a purpose.

Each channel feeds its make contact into S_N and its break contact into R_N
of one ``hush__srlatch_n_1``, whose Q is the channel's level. A press opens
the break contact before it closes the make contact, and the latch sets on
the first closure of the make contact and holds through its bounces. A
release resets it on the first closure of the break contact. Two
``hush__schmitt_nand2_1`` gates take the Q_N of two channels each, which
gives the OR of their levels, and a third takes the inverses of those two,
which Yosys maps onto ``hush__inv_1``, and gives ``any_pressed``. A fourth
gates it with ``enable`` into the interrupt, which ``hush__schmitt_inv_2``
drives to the pad as ``irq``. ``wake_rc`` passes through
``hush__schmitt_buf_1`` to ``wake``, and ``reset_rc_n`` through
``hush__schmitt_inv_1`` to ``reset``. Every Schmitt and latch pin is fed
from a port or straight from another cell's output.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 62

   * - Port
     - Direction
     - Width
     - Function
   * - ``make_n``
     - input
     - 4
     - make contacts, active low, into S_N of each latch
   * - ``break_n``
     - input
     - 4
     - break contacts, active low, into R_N of each latch
   * - ``wake_rc``
     - input
     - 1
     - slow wake edge, into schmitt_buf_1
   * - ``reset_rc_n``
     - input
     - 1
     - slow power-on reset, active low, into schmitt_inv_1
   * - ``enable``
     - input
     - 1
     - enable of the interrupt from the chip's logic, into B of a NAND
   * - ``level``
     - output
     - 4
     - Q of each latch, high while its switch is pressed
   * - ``any_pressed``
     - output
     - 1
     - high while any switch is pressed
   * - ``irq``
     - output
     - 1
     - ``any_pressed`` gated by ``enable``, with double drive for the pad
   * - ``wake``
     - output
     - 1
     - ``wake_rc`` after the Schmitt buffer
   * - ``reset``
     - output
     - 1
     - ``reset_rc_n`` inverted by the Schmitt inverter
   * - ``revision``
     - output
     - 2
     - fixed value 10 from tie cells

.. list-table::
   :header-rows: 1
   :widths: 26 8 66

   * - Cell
     - Count
     - Purpose
   * - hush__srlatch_n_1
     - 4
     - debounces one switch, set by its make contact and reset by its break
       contact
   * - hush__schmitt_nand2_1
     - 4
     - the OR of the levels in two stages, and the gate of the interrupt
   * - hush__inv_1
     - 2
     - inverts the two first-stage ORs, mapped by Yosys
   * - hush__schmitt_inv_2
     - 1
     - drives ``irq`` to the pad with double drive
   * - hush__schmitt_buf_1
     - 1
     - squares the wake edge
   * - hush__schmitt_inv_1
     - 1
     - squares and inverts the reset edge
   * - hush__buf_2
     - 1
     - the flow's port buffer on ``enable``, which feeds only a plain B pin
   * - hush__conb_1
     - 2
     - ties the two bits of ``revision``, one HI and one LO
   * - hush__tap_1
     - 34
     - well and substrate ties, placed by the flow
   * - hush__fill_1
     - 542
     - fills the rows, placed by the flow

The SDC is that of the central block, with 75 fF on ``irq`` for the line to
the pad. A load of 100 fF on ``irq``, the largest load of the Liberty grid,
left no margin for the wire, and the resizer's buffer that followed stopped
the flow (RSZ-2008).

If a contact is still bouncing when the switch moves the other way, both
inputs of the latch can be low together, which it does not allow. The latch
then gives Q = Q_N = 0, so its ``level`` reads low while ``any_pressed`` and
``irq`` read high.

Verification
~~~~~~~~~~~~

The block is tested in three ways, each in CI.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Test
     - What it runs
   * - Logic bench
     - ``block/debounce/debounce_tb.sv`` in Icarus Verilog, from
       ``tests/test_debounce_logic.py``. A fixed seed drives four presses
       and releases of each switch, break before make, each closure a burst
       of 5 to 30 bounces of 10 to 500 us. A reference model in the bench
       gives the expected outputs after each input event. The bench runs on
       the RTL with the cells' Verilog models and on ``6_final.v`` with the
       same models and their specify delays, and both give no mismatch, one
       edge of each level per press and per release, and the same output
       sequence.
   * - Extracted block
     - ``python -m hush.debounce``, from ``tests/test_debounce_extracted.py``.
       Magic extracts ``6_final.gds`` with its wiring capacitance, and
       ngspice runs the whole block at transistor level at tt_025C_3v30
       and ss_125C_3v00. Channel 0 is pressed and released, each closure a
       burst of 12 bounces of 2 to 8 us, and each contact reaches its pin
       through an RC edge of 1 us (100 kohm into 10 pF). The other channels
       rest. Its level must cross VDD/2 once up inside the press and once
       down after the release, and ``any_pressed`` and ``irq`` must do the
       same.
   * - Sleep current
     - The same extracted block with every contact at rest, each break
       contact closed, ``enable`` and ``reset_rc_n`` high and ``wake_rc``
       low, by a DC operating point at tt_025C_3v30 and ff_125C_3v60. The
       current from VPWR is compared with the sum, over every instance of
       ``6_final.v``, of that cell's operating-point current in the state
       that it holds at rest, taken from its own extracted netlist. The two
       must agree within 10%.

The state of each instance at rest is found from ``6_final.v`` and the
cells' functions, starting from the input levels. Every latch then has S_N
high and R_N low, so its state is set by its inputs. The test of the
reference model runs four hand-written bounce trains, whose last bounce
comes just before and just after the other contact moves, on the make and on
the break contact. A copy of ``6_final.v`` with S_N and R_N of one latch
exchanged fails the gate-level comparison. A missing ``6_final.v``, an
extracted netlist without the port VPWR (``tests/cases/debounce_no_vpwr.spice``)
and an operating point that does not converge
(``tests/cases/debounce_no_convergence.spice``) each fail with a message. The
time at which the extracted level rises is compared with a hand calculation,
the first closure of the make contact plus the time that the RC edge takes
to fall to the falling threshold of S_N that the latch's datasheet gives.
The core area and the utilisation that OpenROAD gives are compared with a
hand calculation from the rows of ``6_final.def`` and the LEF sizes of the
instances of ``6_final.v``. The worst path and the wire length are taken as
the tools print them, with no second calculation.

Results
~~~~~~~

The figures are from the run of ``make block`` and then
``python -m hush.debounce --plot doc/debounce_bounce.svg`` on the work tree
that became commit ec1a843, on this machine with 8 cores, where the second took 43 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells
     - 4 srlatch_n_1, 4 schmitt_nand2_1, 2 inv_1, 1 schmitt_inv_2,
       1 schmitt_buf_1, 1 schmitt_inv_1, 1 buf_2, 2 conb_1, 34 tap_1,
       542 fill_1
   * - Core
     - 1719.2 um2
   * - Utilisation, all cells but fill
     - 38.4%
   * - Routed wire length
     - 299 um
   * - Worst path at ss_125C_3v00, from OpenSTA
     - 15.93 ns, from ``break_n[0]`` through the latch, three NANDs and an
       inverter to ``irq``
   * - Level of the bouncing channel, tt_025C_3v30
     - rises at 31.03 us, 1.03 us after the first closure of the make
       contact, and falls at 283.04 us
   * - Level of the bouncing channel, ss_125C_3v00
     - rises at 31.02 us and falls at 283.02 us
   * - Sleep current, tt_025C_3v30
     - 5.825 pA, against 5.807 pA summed over the instances (+0.3%)
   * - Sleep current, ff_125C_3v60
     - 1885 pA, against 1885 pA summed over the instances (0.0%)

The worst path is timed from an ideal input edge into the SDC's loads, with
parasitics estimated from placement, on the ss Liberty file. The share of
each cell in the sleep current is given below. tap_1 and fill_1 have no
transistors, and the two conb_1 draw the model's residue of under 0.001 pA.

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
     - tt_025C_3v30 (pA)
     - Share
     - ff_125C_3v60 (pA)
     - Share
   * - srlatch_n_1
     - 4
     - 1.949
     - 33.6%
     - 650.1
     - 34.5%
   * - schmitt_buf_1
     - 1
     - 1.356
     - 23.4%
     - 488.3
     - 25.9%
   * - schmitt_nand2_1
     - 4
     - 0.7735
     - 13.3%
     - 236.3
     - 12.5%
   * - buf_2
     - 1
     - 0.6808
     - 11.7%
     - 207.3
     - 11.0%
   * - inv_1
     - 2
     - 0.4821
     - 8.3%
     - 140.8
     - 7.5%
   * - schmitt_inv_2
     - 1
     - 0.3772
     - 6.5%
     - 107.9
     - 5.7%
   * - schmitt_inv_1
     - 1
     - 0.1885
     - 3.2%
     - 54.15
     - 2.9%

Before inv_1 and buf_2 were sized for sleep, the same run on the block
placed with inv_1 at 3 sites and L = 0.5 um and buf_2 at 7 sites and
L = 0.605 um gave 13.90 pA at tt_025C_3v30 and 4300 pA at ff_125C_3v60, of
which the two inv_1 drew 7.174 pA and 2102 pA, 52% and 49%.
``doc/cells.rst`` gives the sizes and their delay cost.

.. figure:: debounce_bounce.svg
   :width: 100%

   Channel 0 of the extracted block at tt_025C_3v30. The contacts are shown
   at the block's pins, after their RC edges.

The routed check of ``signoff run signoff/hush.toml --only routed -D
views=.`` on this block passed all thirteen of its items. Each row cell is
used as now drawn, Magic's and KLayout's DRC of the merged GDS found no
violation, and LVS matched 146 devices.
