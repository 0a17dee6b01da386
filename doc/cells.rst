Cells
=====

This page describes the cells of the hush library that are drawn so far.
Every cell stands on the site ``hushsite`` (0.48 um by 4.07 um) described in
``doc/template.rst``, runs from a 3.3 V supply on VPWR and VGND, and uses
only the thick-oxide devices sky130_fd_pr__nfet_g5v0d10v5 and
sky130_fd_pr__pfet_g5v0d10v5. Device sizes are those of ``cells/sizes.toml``.

Ports
-----

The ports of every cell come in the order VPWR, VGND, VPB, VNB, then the
inputs, then the outputs. VPB is the nwell and VNB the substrate. The cells
have no taps of their own, and hush__tap_1 ties VPB to VPWR and VNB to VGND,
so the tap cell has VPWR and VGND as its only ports.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Inputs
     - Outputs
   * - hush__tap_1
     - well and substrate ties
     -
     -
   * - hush__fill_1
     - filler, no devices
     -
     -
   * - hush__conb_1
     - constant tie
     -
     - HI = 1, LO = 0
   * - hush__inv_1
     - Y = !A
     - A
     - Y
   * - hush__schmitt_inv_1
     - Y = !A
     - A, with hysteresis
     - Y
   * - hush__schmitt_buf_1
     - X = A
     - A, with hysteresis
     - X
   * - hush__buf_2
     - X = A, double drive
     - A
     - X
   * - hush__schmitt_inv_2
     - Y = !A, double drive
     - A, with hysteresis
     - Y
   * - hush__schmitt_nand2_1
     - Y = !(A & B)
     - A, with hysteresis while B is high, and B
     - Y
   * - hush__srlatch_n_1
     - SR latch, set and reset active low
     - S_N, R_N, with hysteresis
     - Q, Q_N

Circuits
--------

hush__inv_1 is a plain inverter, four sites wide. MN (0.75 um) pulls Y to
VGND and MP (1.5 um) pulls it to VPWR, both at L = 0.98 um. The two devices
share one gate column between two contacted end nodes of 0.285 um each, and
with the template's side margins of 0.185 um the column fills the four sites
at this length. The cell had three sites and L = 0.5 um until the sizing for
sleep current below.

hush__conb_1 drives its outputs from devices, so that no gate is tied to a
rail. MD is a diode-connected nfet from the inner net ``tie`` to VGND, which
pulls ``tie`` low from any starting voltage. MH, a pfet with its gate on
``tie``, then holds HI at VPWR, and ML, an nfet with its gate on HI, holds LO
at VGND. No state can hold with both output devices off, because MD always
discharges ``tie``. All three devices are 0.42 um wide with L = 0.5 um. The
test ``tests/test_conb.py`` starts the cell from all eight combinations of
0 V and 3.3 V on ``tie``, HI and LO at tt and 25 C, and requires HI within
10% of VPWR and LO within 10% of VGND after 2 us.

hush__buf_2 is the plain buffer that the resizer of the place-and-route
flow inserts, eight sites wide. Its input inverter, MN1 (0.42 um) and MP1
(0.84 um) at L = 0.605 um, drives the inner node mid, and its output
inverter of two fingers, MN2 (2 x 0.75 um) and MP2 (2 x 1.5 um) at
L = 0.845 um, drives X with twice the device width of inv_1. In each static
state one device of each stage is off, and an off nfet sets most of the
leakage, since a pfet leaks far less than an nfet of the same size. With A
high that is MN2 in the output stage, and with A low MN1 in the input stage.
The buffer was first drawn on seven sites with L = 0.6 um on every device.
In schematic probes at ff_125C_3v60, L = 0.6 um on both stages drew 310 pA
with A low and 687 pA with A high, where L = 0.5 um drew 1000 pA and
2230 pA, and the delay into 40 fF at tt_025C_3v30 grew from 313 ps and
329 ps to 403 ps and 425 ps for the rising and falling output. The probes'
decks were written for that choice and are not committed. The present
lengths and the eighth site came with the sizing for sleep current below.

The tap cell holds a p tap that straddles the VGND line and an n tap under
VPWR, each with one contact to its rail. Its layout is described in
``doc/template.rst``.

Plain cells at rest
~~~~~~~~~~~~~~~~~~~

The plain cells were sized for the sleep current of the debounce block, in
which every inv_1 rests with A low and buf_2 buffers an input port that
rests high. MN of inv_1, and MP1 and MN2 of buf_2, are then off. Each gate
column of inv_1 and buf_2 holds an n and a p device on one gate net under
one poly line, so both devices of a column take one length, and the width
in sites sets it.

inv_1 and buf_2 each gained one site, because no longer gate fits the width
that each had before. inv_1 filled its three sites at L = 0.5 um, so at
that width it could not change. In buf_2 the four nodes take 1.175 um and
the side margins 0.37 um, which left 1.815 um of seven sites for the three
gate columns. At L = 0.6 um the columns took 1.8 um, and the 15 nm to spare
lengthened each column by one grid step of 5 nm, to L = 0.605 um. That is
the most that seven sites hold, and it cut the current of buf_2 at rest by
5% at ff_125C_3v60, as the tables below show.

The fourth site gives the gate column of inv_1 another 0.48 um, so MN and
MP take L = 0.98 um. The eighth site gives the columns of buf_2 another
0.48 um, which went to the two columns of MN2, where MP2 takes the same
length, for L = 0.845 um. The column of MN1 and MP1 keeps 0.605 um. Both
cells are then full, and no device width changed.

At L = 0.98 um the gate contact of inv_1 lies on the line between site
columns 1 and 2, where a pin strip centred on a site column misses it. The
pin A of ``sticks/hush__inv_1.stick`` therefore names the gate contact as
its upper level, and ``hush/geometry.py`` widens a pin strip over a gate
contact that it names, as it already did over a node contact. The pin A
covers tracks 3 and 4, and the pin Y stands on the site nearest the drains.
The generator also centred the contact of a gate of an odd number of 5 nm
steps between two grid points, where the snapped edges left its li1
narrower than li.1 allows and cut the gates of buf_2 off their nets in LVS.
It now puts such a contact on the grid point left of the column's centre.
With both changes ``python -m hush.stick`` writes the same .mag and LEF as
before for every other cell.

conb_1 was measured and left as it is. In its only state ``tie`` sits within
1e-16 V of VGND, MH holds HI at VPWR and ML holds LO at VGND. MD is off, but
its drain is ``tie``, which reaches only gates, so no off device lies in a
path from VPWR to VGND, and no device has a voltage across its channel or
its diffusion junctions.

The supply currents below are those of the extracted netlists in each
static input state. ``signoff extract CONFIG hush__inv_1 hush__buf_2 --to
DIR --out DIR2`` wrote the netlists from three sets of views, through a
configuration that takes the views of ``signoff/hush.toml`` from one set.
The first set is that of commit 099fa03. The second is the one that
``make views`` wrote with buf_2 on seven sites at L = 0.605 um, before the
sites were added, and its inv_1 is the same as in the first. The third is
that of commit ec1a843. Each netlist ran in ``ngspice -b`` on one thread, in
one deck for each corner. The deck loads the corner's section of the kit's
model library as ``hush/characterise.py`` does, takes the supply and
temperature of the corner from ``signoff/hush.limits.toml``, ties VPB to
VPWR and VNB to VGND, sets ``.option gmin=1e-15`` and runs an operating
point in each input state, and the figure is the current drawn from VPWR.
The decks were written for these figures and are not committed.

.. list-table:: hush__inv_1, supply current (pA)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Sites and gate length
     - tt_025C_3v30, A low, at rest
     - tt_025C_3v30, A high
     - ff_125C_3v60, A low, at rest
     - ff_125C_3v60, A high
   * - 3 sites, L = 0.5 um
     - 3.587
     - 0.009506
     - 1051
     - 42.44
   * - 4 sites, L = 0.98 um
     - 0.2411
     - 0.003629
     - 70.40
     - 1.726

.. list-table:: hush__buf_2, supply current (pA)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Sites and gate lengths
     - tt_025C_3v30, A low
     - tt_025C_3v30, A high, at rest
     - ff_125C_3v60, A low
     - ff_125C_3v60, A high, at rest
   * - 7 sites, L = 0.6 um (commit 099fa03)
     - 0.8519
     - 2.138
     - 314.9
     - 698.3
   * - 7 sites, L = 0.605 um
     - 0.8238
     - 2.066
     - 299.6
     - 661.9
   * - 8 sites, L = 0.605 um in and 0.845 um out
     - 0.8217
     - 0.6808
     - 278.4
     - 207.3

.. list-table:: hush__conb_1, supply current (pA)
   :header-rows: 1
   :widths: 40 30 30

   * - State
     - tt_025C_3v30
     - ff_125C_3v60
   * - HI high and LO low
     - -0.000045
     - -0.000013

At rest inv_1 on four sites draws 93% less than on three at both corners.
buf_2 on eight sites draws 67% less at rest than on seven sites at
L = 0.605 um at tt_025C_3v30 and 69% less at ff_125C_3v60. With A low it
draws 7% less at ff_125C_3v60, because its off MP2 is longer, while MN1,
whose length was kept, carries most of that state's current. At rest at
ff_125C_3v60 the channel of MN carries 64.88 pA of the current of inv_1,
and the two fingers of MN2 carry 190.7 pA of that of buf_2. The current of
conb_1 lies at the floor of the solver, and its sign is the solver's.

The delays below are entries of ``lib/hush__tt_025C_3v30.lib`` in the same
three sets of views, taken at an input transition of 0.2 ns. They are
interpolated in the tables as ``python -m hush.compare`` does, so the figure
into 50 fF lies on a straight line between the grid loads of 40 fF and
100 fF. The entries of inv_1 are the same in the first two sets.

.. list-table:: Delay at tt_025C_3v30 (ps)
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Cell, sites and gate lengths
     - Rise into 5 fF
     - Fall into 5 fF
     - Rise into 50 fF
     - Fall into 50 fF
   * - inv_1, 3 sites, L = 0.5 um
     - 129.2
     - 102.8
     - 469.7
     - 407.2
   * - inv_1, 4 sites, L = 0.98 um
     - 219.8
     - 176.5
     - 909.2
     - 668.9
   * - buf_2, 7 sites, L = 0.6 um (commit 099fa03)
     - 310.7
     - 364.1
     - 546.3
     - 583.0
   * - buf_2, 7 sites, L = 0.605 um
     - 313.8
     - 368.1
     - 551.6
     - 588.7
   * - buf_2, 8 sites, L = 0.605 um in and 0.845 um out
     - 393.8
     - 457.2
     - 726.8
     - 737.2

The longer gates cost speed. inv_1 on four sites is 70% to 72% slower into
5 fF and 64% to 94% slower into 50 fF, where the rising output loses most,
and its input capacitance is 1.6 times what it was. buf_2 on eight sites is
24% to 26% slower into 5 fF and 25% to 32% slower into 50 fF than on seven
sites at L = 0.605 um, and its input capacitance is unchanged, since its
input stage is. conb_1 has no arc.

Schmitt cells
~~~~~~~~~~~~~

hush__schmitt_inv_1 is the six-transistor Schmitt trigger of the Appendix,
Schmitt Trigger Circuit, of Sequential MOS Logic Circuits (Chapter 8), with
the chapter's device numbers as instance names. M5 and M4 pull the output
down in series through node sz, and M1 and M2 pull it up in series through
node sy. The feedback nfet M6, with its gate on the output, lifts sz toward
VPWR while the output is high, so the input must rise further before M5 can
pull sz down: M5 against M6 sets the rising threshold. The feedback pfet M3
likewise pulls sy toward VGND while the output is low, and M1 against M3 sets
the falling threshold. hush__schmitt_buf_1 is the same trigger, whose output
is the inner node sx, followed by the inverter MN7 and MP7. The inner nodes
are named sx, sy and sz in the netlists and stick files, since SPICE would
read a node x as the pin X.

In sleep the input rests at a rail. With A low, M5 and M3 hold off the full
supply, and so does MP7 in the buffer. With A high, M1 and M6 do, and so does
MN7. In schmitt_inv_1 the off nfets M5 and M6 carry the long gate lengths,
and the off pfets M3 and M1, which share split gate columns with them, have
shorter gates. In schmitt_buf_1 every gate column is one gate shared by an n
and a p device, so M3 takes the length of M6, M1 that of M5 and MP7 that of
MN7, and the longest gates are those of the feedback pair M6 and M3 and of
the output inverter. M4 and M2, which lie in series with an off device in
both states, stay at 0.5 um in both cells.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 12 12 16 16 14

   * - Device
     - Type
     - Gate
     - Drain
     - Source
     - schmitt_inv_1 W / L (um)
     - schmitt_buf_1 W / L (um)
     - Off in sleep
   * - M1
     - pfet
     - A
     - sy
     - VPWR
     - 1.07 / 0.8
     - 1.07 / 0.6
     - A high
   * - M2
     - pfet
     - A
     - output
     - sy
     - 1.07 / 0.5
     - 0.64 / 0.5
     -
   * - M3
     - pfet
     - output
     - VGND
     - sy
     - 0.95 / 0.8
     - 0.64 / 0.75
     - A low
   * - M4
     - nfet
     - A
     - output
     - sz
     - 0.55 / 0.5
     - 0.55 / 0.5
     -
   * - M5
     - nfet
     - A
     - sz
     - VGND
     - 0.55 / 1.03
     - 0.55 / 0.6
     - A low
   * - M6
     - nfet
     - output
     - VPWR
     - sz
     - 0.84 / 1.13
     - 0.84 / 0.75
     - A high
   * - MN7
     - nfet
     - sx
     - X
     - VGND
     -
     - 0.84 / 0.8
     - A high
   * - MP7
     - pfet
     - sx
     - X
     - VPWR
     -
     - 1.66 / 0.8
     - A low

The output is Y in schmitt_inv_1 and sx in schmitt_buf_1. The sizes of both
cells come from the sizing loop (``doc/loop.rst``), run at the ten corners of
``signoff/hush.limits.toml``, five at 3.3 V and five at 5.0 V. ``make sweep``
ran a grid of each cell, and every point within the cell's width cap was
placed, extracted and simulated at tt_025C_3v30 and then at the screening
corners ff_125C_5v50, sf_n40C_3v30 and ss_125C_3v00, where it stopped at its
first failure. The points of the front and of the tie set then ran the other
corners. The loop took the feasible point of least sleep current at
tt_025C_3v30, with ties within gmin's share broken by the shorter delay into
50 fF at ss_125C_3v00. Its choices, g00382 of the grid of schmitt_buf_1 and
g00011 of that of schmitt_inv_1, were adopted at commit 6127b60, where the
views of both cells and of schmitt_inv_2 in ``cdl/``, ``mag/``, ``lef/``,
``lib/`` and ``verilog/`` were rebuilt. Their datasheets were rebuilt at
commit 292a2bb. The loop keeps no margin from the rows, so the chosen points
lie near the edges of the specification, most closely in hysteresis at
ff_125C_5v50, where schmitt_buf_1 fails the floor when A moves more slowly
than in the DC bench (see Specification figures below).

The sizes before this sweep are those of commit f2625c3, in the table below.
They were the loop's choices, g00043 and g00203, from its first sweeps, which
ran at the five corners of 3.3 V on the first stick of schmitt_buf_1. At
ff_125C_5v50 they gave schmitt_inv_1 a hysteresis of 17.73% of VDD and
schmitt_inv_2 one of 17.74%, under the floor of 20%, in the spec check of
``signoff run`` on commit 4bf44cb with the ten-corner lock. In schmitt_inv_1
the sweep widened M6 from 0.63 um to 0.84 um and kept every other size. In
schmitt_buf_1 it lengthened M5 and M1 to 0.6 um and M6 and M3 to 0.75 um,
widened M6 to 0.84 um, and gave the output inverter the full widths of the
template's bands, 0.84 um and 1.66 um, at L = 0.8 um. M2 and M4 kept their
sizes in both cells.

.. list-table:: Sizes of commit f2625c3, before the sweep at ten corners
   :header-rows: 1
   :widths: 20 40 40

   * - Device
     - schmitt_inv_1 W / L (um)
     - schmitt_buf_1 W / L (um)
   * - M1
     - 1.07 / 0.8
     - 1.07 / 0.55
   * - M2
     - 1.07 / 0.5
     - 0.64 / 0.5
   * - M3
     - 0.95 / 0.8
     - 0.64 / 0.5
   * - M4
     - 0.55 / 0.5
     - 0.55 / 0.5
   * - M5
     - 0.55 / 1.03
     - 0.55 / 0.55
   * - M6
     - 0.63 / 1.13
     - 0.63 / 0.65
   * - MN7
     -
     - 0.50 / 0.62
   * - MP7
     -
     - 0.89 / 0.62

The sizes before the first sweep were chosen ahead of layout from ngspice
runs of candidate points at the five corners of 3.3 V, with the same figures
as the benches (``doc/benches.rst``). The candidates and their decks were
written for those runs and are not committed. The runs reproduced
design-review finding 1, since with every device at 0.42 um and 0.5 um the
falling threshold was 28.39% of VDD at sf_n40C_3v30. They showed that the
off current of the nfets sets the leakage, and that it falls steeply with
gate length (3.58 pA for a 0.42 um nfet at L = 0.5 um and 0.18 pA at
L = 1.0 um, at tt and 25 C), while the pfets draw a few fA at L = 0.6 um and
more. Among the 3.3 V corners the rising threshold is highest at
fs_n40C_3v30, the falling one lowest at sf_n40C_3v30 and the hysteresis
least at ff_125C_3v60, and the spec run below still finds them there. Of all
ten corners the hysteresis is least at ff_125C_5v50. Widening M6 and M3
restores the hysteresis that the long lengths take away. In those runs the
rising edge of X through MP7 held the output inverter of schmitt_buf_1, then
0.60 um and 1.07 um wide, to a length of about 0.62 um under the 2.0 ns row.
At the full widths of the bands the sweep found 0.8 um within that row.

Each gate column holds one n and one p device, and a column is as wide as
the longer of its two gates. The cell widths bound the sum of the columns
(``doc/stick.rst`` gives the columns). In schmitt_inv_1 the columns pair M5
with M3, M4 with M2 and M6 with M1, and the two outer columns carry split
gates, one on A and one on Y. In the committed layout the devices and the
spaces between them take 4.425 um, with the column of M5 and M3 at 1.03 um
and that of M6 and M1 at 1.13 um, both set by the nfet, and with the side
margins of 0.185 um the cell fills 10 sites.

schmitt_buf_1 was redrawn with one diffusion break in each row, where the
first stick had two in its n row. Its columns pair M6 with M3, M4 with M2,
M5 with M1 and MN7 with MP7, and each is one shared gate, so the two devices
of a column take one length, 0.75 um, 0.5 um, 0.6 um and 0.8 um in that
order. The feedback pair stands alone left of the break, and the rest of
each row is one strip from the drains of M4 and M2 to X. At the sizes of
``cells/sizes.toml`` the geometry of ``hush/geometry.py`` gives 4.74 um for
the devices and spaces, of which the break takes 0.87 um, so with the side
margins the cell needs 5.11 um and takes 11 sites (5.28 um), the cap of its
width row. Its circuit needs one break in each row, since four nets of each
row join an odd number of device ends. With L = 0.5 um on every device the
same geometry gives 4.09 um, and the cell would fit 10 sites.

Double drive
~~~~~~~~~~~~

hush__schmitt_inv_2 is schmitt_inv_1 with two fingers of every device, each
finger of the width and length that schmitt_inv_1 gives the device, so the
ratios of M5 to M6 and of M1 to M3 that set the thresholds are those of
schmitt_inv_1 and the output current doubles. The devices of schmitt_inv_1
could not simply be made twice as wide, since M4 and M5 would then need
1.10 um and M6 1.68 um, past the 0.84 um of the widest nfet that the
template's n band holds. With two fingers every net of the circuit joins an
even number of device ends, so the stick file draws each row as one unbroken
strip (``doc/stick.rst``). The fingers of M5 and M3 share their rail
contacts, as do those of M6 and M1, and the output lies in the middle
between the fingers of M4 and M2. The geometry of ``hush/geometry.py``
gives 7.38 um for the devices and spaces, and the cell is 17 sites wide,
where the earlier drawing, schmitt_inv_1 beside its mirror image with two
breaks in each row, took 19.

The cost is leakage. The off devices are twice as wide, so their channels
leak twice as much. At 25 C and -40 C the cell draws 2.0 times the current
of schmitt_inv_1 in each state, 0.4175 pA against 0.2087 pA with A high at
tt_025C_3v30, in the spec run of ``signoff sim`` on commit 379be18 whose
tables are given under Specification figures below. At the 125 C corners it
draws 1.6 to 1.9 times as much, 129.1 pA against 71.09 pA with A low at
ff_125C_3v60. At 125 C the junctions of the drain and source diffusions
carry part of the current, and the strip shares its rail contacts and its
output between fingers. In the extracted netlists of that run the drain and
source areas of schmitt_inv_2 are 1.41 times those of schmitt_inv_1 in the n
row and 1.56 times in the p row. In a probe of those netlists at
ff_125C_3v60 and ss_125C_3v00, with the areas and perimeters of every drain
and source set to zero, schmitt_inv_2 drew 2.000 times the current of
schmitt_inv_1 in both states at both corners. The probe's decks were written
for that figure and are not committed. A Schmitt input that drives one gate needs schmitt_inv_1, and
schmitt_inv_2 is for an input that fans out or drives a long wire.

.. list-table::
   :header-rows: 1

   * - Device
     - W per finger / L (um)
     - Fingers
   * - M1
     - 1.07 / 0.8
     - 2
   * - M2
     - 1.07 / 0.5
     - 2
   * - M3
     - 0.95 / 0.8
     - 2
   * - M4
     - 0.55 / 0.5
     - 2
   * - M5
     - 0.55 / 1.03
     - 2
   * - M6
     - 0.84 / 1.13
     - 2

Schmitt NAND
~~~~~~~~~~~~

hush__schmitt_nand2_1 is the Schmitt NAND module of ``hush/circuits.py``,
the same module as each half of srlatch_n_1, as a cell of its own, with the
sizes of the latch's halves. A is the Schmitt input, on M1, M2, M4 and M5.
B is a plain input on MNB, in series between the source of M5 and VGND, and
on MPB, from VPWR to Y. While B is high the cell is the Schmitt inverter of
A, with the rising threshold set by M5, M4 and MNB together against M6. While
B is low MPB holds Y high. B has no hysteresis, and its thresholds are those
of a plain gate.

A high with B low is the state of highest leakage, as design-review finding
15 foresaw: 0.243 pA at tt_025C_3v30 and 96.2 pA at ff_125C_3v60, where both
inputs high draw 0.192 pA and 55.3 pA. M5 and M4 are on and M6 lifts their
common node, so MNB blocks the full supply. The sizes are those of the
latch's table below.

SR latch
~~~~~~~~

hush__srlatch_n_1 is the cross-coupled NAND latch of the SR latch section of
Sequential MOS Logic Circuits (Chapter 8), built from two Schmitt NAND gates
and two output inverters. Each half is the Schmitt NAND module of
``hush/circuits.py``, the six devices of the Schmitt inverter on its
Schmitt input A with two devices on its plain input B. MNB lies in series
between the source of M5 and VGND, and MPB lies from VPWR to the output. The
set half takes S_N on A and the inner node sqn on B, and drives sq. The
reset half takes R_N on A and sq on B, and drives sqn. The output inverter
MNQ and MPQ drives Q from sqn, and MNQN and MPQN drive Q_N from sq, so that
the cross-coupled nodes carry only the cell's own gates and a load on one
output slows neither the other output nor the set pulse. The plan calls the
inner nodes q and qn, but SPICE would read a node q as the pin Q, so the
netlists and the stick file name them sq and sqn. The devices of each half
carry the half's name, as in set_M5, and its inner nodes are set_sy, set_sz
and set_sb, where set_sb joins M5 to MNB.

The B nfet sits below M5 and never between M4 and the output. Above z, A
high with B low would turn on M5 and M6 together, a path from VPWR to VGND
that the logic does not show (design-review finding 15).

.. list-table::
   :header-rows: 1

   * - S_N
     - R_N
     - sq, sqn
     - Q, Q_N
   * - 0
     - 1
     - 1, 0
     - 1, 0 (set)
   * - 1
     - 0
     - 0, 1
     - 0, 1 (reset)
   * - 1
     - 1
     - held
     - held
   * - 0
     - 0
     - 1, 1
     - 0, 0 (not allowed)

S_N = R_N = 0 is not allowed. Both halves then drive their nodes high, so Q
and Q_N are both low, and the state that follows when both inputs rise
together is not defined. The Liberty files, the Verilog model and signoff's
logic check (``legal = "S_N | R_N"`` in ``signoff/hush.toml``) leave it out.

The sizes of both halves are equal. In a stored state with S_N = R_N = 1,
the half whose output is high has M1, M2, M3 and MNB off, and the half whose
output is low has M1, M2, M6 and MPB off. One output inverter has its nfet
off and the other its pfet. The long lengths go on those devices. In the
stored states M6 and M5 lift the drain of MNB to 2.50 V at tt_025C_3v30
in a schematic run, so MNB at L = 1.0 um sets most of the sleep current. In a probe at L = 0.5 um it drew
five times as much (3.1 pA against 0.62 pA at tt_025C_3v30, and 0.95 nA
against 0.21 nA at ff_125C_3v60).

.. list-table::
   :header-rows: 1
   :widths: 20 10 16 16 38

   * - Device
     - Type
     - W / L (um)
     - Gate
     - Drain, source
   * - M1
     - pfet
     - 1.07 / 1.13
     - A
     - sy, VPWR
   * - M2
     - pfet
     - 1.07 / 0.5
     - A
     - output, sy
   * - M3
     - pfet
     - 0.95 / 1.1
     - output
     - VGND, sy
   * - M4
     - nfet
     - 0.84 / 0.5
     - A
     - output, sz
   * - M5
     - nfet
     - 0.55 / 1.03
     - A
     - sz, sb
   * - M6
     - nfet
     - 0.63 / 1.13
     - output
     - VPWR, sz
   * - MNB
     - nfet
     - 0.84 / 1.0
     - B
     - sb, VGND
   * - MPB
     - pfet
     - 0.64 / 1.0
     - B
     - output, VPWR
   * - MNQ, MNQN
     - nfet
     - 0.42 / 1.0
     - sqn, sq
     - Q or Q_N, VGND
   * - MPQ, MPQN
     - pfet
     - 0.84 / 1.0
     - sqn, sq
     - Q or Q_N, VPWR

The series nfet weakens the pull-down, so the rising threshold of a half is
set by M5, M4 and MNB together against M6. The sizes that the Schmitt
inverter had before the sizing loop would put it at 68.3% of VDD at
fs_n40C_3v30 in a schematic run, 1.7 points under the row. M5 was widened
from 0.42 um to 0.55 um to bring it down, and M3 lengthened from 1.03 um to
1.1 um to raise the falling threshold at sf_n40C_3v30. With these sizes the
schematic gave a rising threshold of 66.7% at fs_n40C_3v30, a falling
threshold of 32.4% at sf_n40C_3v30 and a hysteresis of 22.7% at
ff_125C_3v60, 3.3, 2.4 and 2.7 points inside their rows. These runs were
schematic probes with decks that are not committed, and the extracted
figures are in the tables below.

Size
----

The widths below are the ``SIZE`` of each cell's LEF file in ``lef/`` on
commit 379be18, and each area is the width times the row height of 4.07 um.
The kit's figures are the sizes in the LEF of sky130_fd_sc_hd, the
1.8 V library of the kit, given only for scale: its cells are thin-oxide
devices on a 2.72 um row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width (um)
     - Area (um2)
     - Kit cell
     - Kit area (um2)
   * - hush__tap_1
     - 2
     - 0.96
     - 3.907
     - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 1.251
   * - hush__fill_1
     - 1
     - 0.48
     - 1.954
     - sky130_fd_sc_hd__fill_1
     - 1.251
   * - hush__conb_1
     - 5
     - 2.40
     - 9.768
     - sky130_fd_sc_hd__conb_1
     - 3.754
   * - hush__inv_1
     - 4
     - 1.92
     - 7.814
     - sky130_fd_sc_hd__inv_1
     - 3.754
   * - hush__schmitt_inv_1
     - 10
     - 4.80
     - 19.536
     - sky130_fd_sc_hd__inv_1
     - 3.754
   * - hush__schmitt_buf_1
     - 11
     - 5.28
     - 21.490
     - sky130_fd_sc_hd__buf_1
     - 3.754
   * - hush__buf_2
     - 8
     - 3.84
     - 15.629
     - sky130_fd_sc_hd__buf_2
     - 5.005
   * - hush__schmitt_inv_2
     - 17
     - 8.16
     - 33.211
     - sky130_fd_sc_hd__inv_2
     - 3.754
   * - hush__schmitt_nand2_1
     - 15
     - 7.20
     - 29.304
     - sky130_fd_sc_hd__nand2_1
     - 3.754
   * - hush__srlatch_n_1
     - 36
     - 17.28
     - 70.330
     - none
     -

The kit's hd library has no Schmitt cell, so each Schmitt cell stands beside
the plain cell of the same function. The hd library has no SR latch either,
and hush__srlatch_n_1 takes 3.6 times the area of schmitt_inv_1, most of
it in the two halves, each a Schmitt inverter with two more devices.

Specification figures
----------------------

The tables below give every figure that the benches of ``doc/benches.rst``
print. Those of schmitt_inv_1, schmitt_buf_1 and schmitt_inv_2 come from the
command below, run on commit 379be18 on the netlists extracted from the
committed layouts, whose views were rebuilt at commit 6127b60. The command
runs every corner of ``signoff/hush.limits.toml``, and each cell has one
table for the five corners of 3.3 V and one for the five of 5.0 V::

   signoff sim signoff/hush.toml schmitt_inv_1_dc schmitt_inv_1_tran \
       schmitt_buf_1_dc schmitt_buf_1_tran schmitt_inv_2_dc schmitt_inv_2_tran \
       -D views=. --out /tmp/cells-doc/sim

The bounded figures are the thresholds, the hysteresis, the larger supply
current, the larger delay into 50 fF and the width. In that run every
bounded figure of these tables lies within its row of
``signoff/hush.limits.toml`` at every corner. The run does not measure the
width, and the widths of the LEF files (see Size above) meet the caps of
10 sites for schmitt_inv_1 and 11 sites for schmitt_buf_1.

.. list-table:: hush__schmitt_inv_1 at 3.3 V
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
     - ff_125C_3v60
     - sf_n40C_3v30
     - fs_n40C_3v30
   * - Rising threshold of A (% of VDD)
     - 63.72
     - 64.23
     - 61.39
     - 61.79
     - 66.96
   * - Falling threshold of A (% of VDD)
     - 36.05
     - 37.10
     - 38.68
     - 32.51
     - 37.06
   * - Hysteresis (% of VDD)
     - 27.68
     - 27.12
     - 22.71
     - 29.28
     - 29.91
   * - Delay into 5 fF, Y rising and falling (ns)
     - 0.708, 0.609
     - 0.908, 0.828
     - 0.685, 0.628
     - 0.693, 0.525
     - 0.620, 0.588
   * - Delay into 50 fF, Y rising and falling (ns)
     - 2.044, 1.575
     - 2.850, 2.471
     - 1.980, 1.684
     - 1.956, 1.253
     - 1.674, 1.457
   * - Energy of an input cycle into 5 fF (fJ)
     - 213.2
     - 162.2
     - 263.9
     - 222.6
     - 222.5
   * - Supply current, A low and A high (pA)
     - 0.1961, 0.2087
     - 32.41, 23.92
     - 71.09, 61.73
     - 0.02476, 0.02161
     - 0.01707, 0.01692

.. list-table:: hush__schmitt_inv_1 at 5.0 V
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt_025C_5v00
     - ss_125C_4v50
     - ff_125C_5v50
     - sf_n40C_5v00
     - fs_n40C_5v00
   * - Rising threshold of A (% of VDD)
     - 61.79
     - 62.60
     - 59.95
     - 60.78
     - 64.13
   * - Falling threshold of A (% of VDD)
     - 37.69
     - 38.87
     - 39.56
     - 34.97
     - 38.45
   * - Hysteresis (% of VDD)
     - 24.10
     - 23.73
     - 20.39
     - 25.81
     - 25.68
   * - Delay into 5 fF, Y rising and falling (ns)
     - 0.549, 0.511
     - 0.665, 0.646
     - 0.546, 0.528
     - 0.531, 0.457
     - 0.495, 0.495
   * - Delay into 50 fF, Y rising and falling (ns)
     - 1.427, 1.217
     - 1.912, 1.752
     - 1.436, 1.307
     - 1.322, 1.035
     - 1.212, 1.130
   * - Energy of an input cycle into 5 fF (fJ)
     - 640.9
     - 439.4
     - 776.6
     - 693.9
     - 694.0
   * - Supply current, A low and A high (pA)
     - 0.8059, 0.4648
     - 33.49, 25.73
     - 79.72, 81.07
     - 0.6187, 0.2375
     - 0.6100, 0.2332

.. list-table:: hush__schmitt_buf_1 at 3.3 V
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
     - ff_125C_3v60
     - sf_n40C_3v30
     - fs_n40C_3v30
   * - Rising threshold of A (% of VDD)
     - 63.26
     - 63.46
     - 60.28
     - 61.62
     - 66.95
   * - Falling threshold of A (% of VDD)
     - 38.38
     - 39.80
     - 39.49
     - 34.28
     - 40.59
   * - Hysteresis (% of VDD)
     - 24.88
     - 23.66
     - 20.79
     - 27.34
     - 26.36
   * - Delay into 5 fF, X rising and falling (ns)
     - 0.731, 0.913
     - 0.966, 1.228
     - 0.729, 0.888
     - 0.656, 0.857
     - 0.695, 0.810
   * - Delay into 50 fF, X rising and falling (ns)
     - 1.273, 1.381
     - 1.736, 1.935
     - 1.271, 1.378
     - 1.162, 1.246
     - 1.138, 1.225
   * - Energy of an input cycle into 5 fF (fJ)
     - 360.6
     - 275.0
     - 468.4
     - 372.3
     - 361.3
   * - Supply current, A low and A high (pA)
     - 0.7721, 0.8660
     - 59.70, 75.60
     - 275.2, 270.4
     - 0.08032, 0.05412
     - 0.02070, 0.02058

.. list-table:: hush__schmitt_buf_1 at 5.0 V
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt_025C_5v00
     - ss_125C_4v50
     - ff_125C_5v50
     - sf_n40C_5v00
     - fs_n40C_5v00
   * - Rising threshold of A (% of VDD)
     - 61.28
     - 61.51
     - 58.71
     - 60.69
     - 64.04
   * - Falling threshold of A (% of VDD)
     - 37.99
     - 39.41
     - 38.61
     - 35.01
     - 39.87
   * - Hysteresis (% of VDD)
     - 23.29
     - 22.10
     - 20.10
     - 25.68
     - 24.16
   * - Delay into 5 fF, X rising and falling (ns)
     - 0.593, 0.689
     - 0.741, 0.882
     - 0.604, 0.696
     - 0.542, 0.646
     - 0.568, 0.619
   * - Delay into 50 fF, X rising and falling (ns)
     - 0.952, 1.022
     - 1.237, 1.362
     - 0.974, 1.052
     - 0.867, 0.929
     - 0.872, 0.914
   * - Energy of an input cycle into 5 fF (fJ)
     - 1101
     - 779.5
     - 1406
     - 1163
     - 1143
   * - Supply current, A low and A high (pA)
     - 7.446, 1.313
     - 73.88, 89.30
     - 439.1, 414.8
     - 6.460, 0.1954
     - 6.372, 0.1482

The hysteresis of schmitt_buf_1 at ff_125C_5v50 fails the floor of 20% when
A moves more slowly than on the DC bench's ramps.

The supply current grows by more than three orders of magnitude from
fs_n40C_3v30 to ff_125C_5v50, where it is largest, and there schmitt_buf_1
draws 439.1 pA in its worse state, 4.4% of the 10 nA row. At 125 C the
corners of 5.0 V draw 1.03 to 1.6 times what the 3.3 V corner of the same
process draws. At 25 C and -40 C they draw 1.5 to 310 times as much, most of
all with A low, where schmitt_buf_1 draws 6.372 pA at fs_n40C_5v00 against
0.02070 pA at fs_n40C_3v30.

At tt_025C_3v30 schmitt_buf_1 draws 0.8660 pA with A high against 0.2087 pA
for the Schmitt inverter. The off devices of its Schmitt stage have gates of
0.6 um and 0.75 um, where the off nfets of schmitt_inv_1 have 1.03 um and
1.13 um. In a probe of its extracted
netlist from the run above, with the source of MP7 fed from a supply of its
own, the output inverter carried 0.3858 pA of that current with A high and
the Schmitt stage the rest. The probe's deck is not committed.

The slowest delay into 50 fF of each cell is at ss_125C_3v00, 2.850 ns for
the rising Y of schmitt_inv_1 against the 5.0 ns row and 1.935 ns for the
falling X of schmitt_buf_1 against the 2.0 ns row. The hysteresis is least
at ff_125C_5v50, 20.39% of VDD for schmitt_inv_1 and 20.10% for
schmitt_buf_1, on the DC bench's 20 us ramps, and on a slower ramp
schmitt_buf_1 fails the floor of 20% there.

The table below sets the figures of the chosen sizes beside those of the
sizes of commit f2625c3. The figures before are those of the run of
``signoff sim`` on commit 6d69c44 on the views of f2625c3, which gave this
page's tables at the five corners of 3.3 V until the sweep at ten corners,
and the hysteresis at ff_125C_5v50 before is that of the spec check of
``signoff run`` on commit 4bf44cb. The figures after are those of the run
above on commit 379be18. The supply current is that of the worse static
input state, and the delay the slower of rise and fall.

.. list-table:: Before and after the sweep at ten corners
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - schmitt_inv_1, before
     - schmitt_inv_1, after
     - schmitt_buf_1, before
     - schmitt_buf_1, after
   * - Rising threshold at tt_025C_3v30 (% of VDD)
     - 61.49
     - 63.72
     - 61.39
     - 63.26
   * - Falling threshold at tt_025C_3v30 (% of VDD)
     - 36.05
     - 36.05
     - 35.57
     - 38.38
   * - Hysteresis at tt_025C_3v30 (% of VDD)
     - 25.44
     - 27.68
     - 25.82
     - 24.88
   * - Rising threshold at ff_125C_3v60 (% of VDD)
     - 58.99
     - 61.39
     - 58.62
     - 60.28
   * - Falling threshold at ff_125C_3v60 (% of VDD)
     - 38.68
     - 38.68
     - 36.68
     - 39.49
   * - Hysteresis at ff_125C_3v60 (% of VDD)
     - 20.31
     - 22.71
     - 21.95
     - 20.79
   * - Hysteresis at ff_125C_5v50 (% of VDD)
     - 17.73
     - 20.39
     - 20.32
     - 20.10
   * - Supply current, worse state, at tt_025C_3v30 (pA)
     - 0.1962
     - 0.2087
     - 1.498
     - 0.8660
   * - Supply current, worse state, at ff_125C_3v60 (pA)
     - 68.8
     - 71.09
     - 494.8
     - 275.2
   * - Slower delay into 50 fF at ss_125C_3v00 (ns)
     - 2.837
     - 2.850
     - 1.837
     - 1.935

The wider M6 of schmitt_inv_1 lifts its hysteresis at ff_125C_5v50 over the
floor, from 17.73% to 20.39% of VDD. It raises the rising threshold by 2.0
to 2.4 points of VDD at the corners of 3.3 V and moves the falling one by no
more than 0.02 points, since M6 takes part only in the rising threshold. It
costs 6.4% more current in the worse state at tt_025C_3v30, 3.3% more at
ff_125C_3v60 and 0.5% more delay at ss_125C_3v00. schmitt_buf_1 draws 42%
less in its worse state at tt_025C_3v30 and 44% less at ff_125C_3v60 than
the sizes of f2625c3, for 5.3% more delay at ss_125C_3v00. The redrawn stick
left about 0.5 um more of its 11 sites to the gate columns, and the sweep
spent it on the columns of the off devices. Its hysteresis at ff_125C_5v50
reads 20.10% of VDD on the bench's ramps and fails the floor on a slower
ramp, because the loop minimises the leakage up to the edges of the
specification.

The figures of schmitt_inv_2 below come from the same run on commit 379be18,
and every bounded figure lies within its row, the project's own delay row of
2.5 ns included. Those of schmitt_nand2_1 come from ``signoff sim
signoff/hush.toml schmitt_inv_2_dc schmitt_nand2_1_dc schmitt_inv_2_tran
schmitt_nand2_1_tran -D views=.`` at the five corners of 3.3 V on commit
91d9e6d, on the netlists extracted from the committed layouts. Every row of
schmitt_nand2_1 was met at every corner in that run, the project's own delay
row included. The delays of schmitt_nand2_1 are those from A with B high,
and those from B with A high are given on a row of their own.

.. list-table:: hush__schmitt_inv_2 at 3.3 V
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
     - ff_125C_3v60
     - sf_n40C_3v30
     - fs_n40C_3v30
   * - Rising threshold of A (% of VDD)
     - 63.72
     - 64.22
     - 61.38
     - 61.79
     - 66.96
   * - Falling threshold of A (% of VDD)
     - 36.04
     - 37.11
     - 38.68
     - 32.52
     - 37.06
   * - Hysteresis (% of VDD)
     - 27.67
     - 27.11
     - 22.70
     - 29.27
     - 29.90
   * - Delay into 5 fF, Y rising and falling (ns)
     - 0.617, 0.537
     - 0.773, 0.709
     - 0.598, 0.553
     - 0.607, 0.466
     - 0.547, 0.523
   * - Delay into 50 fF, Y rising and falling (ns)
     - 1.298, 1.036
     - 1.764, 1.551
     - 1.258, 1.094
     - 1.250, 0.848
     - 1.086, 0.973
   * - Energy of an input cycle into 5 fF (fJ)
     - 346.1
     - 260.1
     - 435.5
     - 363.2
     - 361.7
   * - Supply current, A low and A high (pA)
     - 0.3915, 0.4175
     - 51.77, 39.66
     - 129.1, 115.3
     - 0.04942, 0.04360
     - 0.03401, 0.03432

.. list-table:: hush__schmitt_inv_2 at 5.0 V
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt_025C_5v00
     - ss_125C_4v50
     - ff_125C_5v50
     - sf_n40C_5v00
     - fs_n40C_5v00
   * - Rising threshold of A (% of VDD)
     - 61.79
     - 62.60
     - 59.95
     - 60.77
     - 64.12
   * - Falling threshold of A (% of VDD)
     - 37.69
     - 38.87
     - 39.56
     - 34.97
     - 38.45
   * - Hysteresis (% of VDD)
     - 24.10
     - 23.73
     - 20.39
     - 25.80
     - 25.66
   * - Delay into 5 fF, Y rising and falling (ns)
     - 0.488, 0.456
     - 0.581, 0.567
     - 0.485, 0.470
     - 0.475, 0.406
     - 0.438, 0.443
   * - Delay into 50 fF, Y rising and falling (ns)
     - 0.935, 0.824
     - 1.214, 1.133
     - 0.938, 0.873
     - 0.878, 0.717
     - 0.811, 0.777
   * - Energy of an input cycle into 5 fF (fJ)
     - 1088
     - 727.5
     - 1327
     - 1188
     - 1186
   * - Supply current, A low and A high (pA)
     - 1.611, 0.9299
     - 53.93, 43.29
     - 146.4, 154.0
     - 1.237, 0.4755
     - 1.220, 0.4667

.. list-table:: hush__schmitt_nand2_1
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
     - ff_125C_3v60
     - sf_n40C_3v30
     - fs_n40C_3v30
   * - Rising threshold of A, B high (% of VDD)
     - 63.51
     - 63.48
     - 60.93
     - 62.03
     - 66.62
   * - Falling threshold of A, B high (% of VDD)
     - 35.86
     - 36.81
     - 38.32
     - 32.44
     - 36.95
   * - Hysteresis of A (% of VDD)
     - 27.65
     - 26.68
     - 22.61
     - 29.59
     - 29.67
   * - Delay from A into 5 fF, Y rising and falling (ns)
     - 0.863, 0.743
     - 1.165, 1.078
     - 0.845, 0.785
     - 0.827, 0.621
     - 0.734, 0.693
   * - Delay from A into 50 fF, Y rising and falling (ns)
     - 2.503, 1.896
     - 3.579, 3.097
     - 2.444, 2.083
     - 2.370, 1.457
     - 2.015, 1.690
   * - Delay from B into 50 fF, Y rising and falling (ns)
     - 2.441, 1.617
     - 3.522, 2.798
     - 2.300, 1.779
     - 2.297, 1.174
     - 1.984, 1.418
   * - Energy of a cycle of A into 5 fF (fJ)
     - 209.9
     - 165.8
     - 256.0
     - 217.9
     - 214.4
   * - Supply current, A low with B low and high (pA)
     - 0.1085, 0.1962
     - 29.91, 33.25
     - 51.38, 70.50
     - 0.02090, 0.02526
     - 0.01757, 0.01758
   * - Supply current, A high with B low and high (pA)
     - 0.2433, 0.1923
     - 51.85, 19.50
     - 96.17, 55.27
     - 0.03052, 0.02598
     - 0.02297, 0.02043

The thresholds of schmitt_inv_2 equal those of schmitt_inv_1 to within 0.02
points of VDD at every corner, since every ratio is the same, and its delay
into 50 fF at ss_125C_3v00 is 1.764 ns against 2.850 ns. The NAND's
thresholds lie within 0.5 points of the latch's, whose halves have the same
sizes. Its largest delay is the rise of Y from A into 50 fF at ss_125C_3v00,
3.58 ns, under the 5.0 ns of the project's row.

The latch's figures below come from ``signoff sim signoff/hush.toml
srlatch_n_1_dc srlatch_n_1_tran -D views=.`` at each corner on commit
1c38269, on the netlist extracted from the committed layout. The
specification check of ``signoff run --only spec`` on the same commit judged
the same DC figures and met every row of the latch at every corner. The least set pulse is the shortest
low pulse on S_N that sets the latch, with both outputs at 0.1 pF.

.. list-table:: hush__srlatch_n_1
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
     - ff_125C_3v60
     - sf_n40C_3v30
     - fs_n40C_3v30
   * - Rising threshold of S_N and R_N (% of VDD)
     - 63.57, 63.57
     - 63.57, 63.57
     - 61.00, 61.00
     - 62.10, 62.10
     - 66.67, 66.67
   * - Falling threshold of S_N and R_N (% of VDD)
     - 35.80, 35.80
     - 36.71, 36.71
     - 38.25, 38.25
     - 32.39, 32.39
     - 36.90, 36.90
   * - Hysteresis of S_N and R_N (% of VDD)
     - 27.77, 27.77
     - 26.86, 26.86
     - 22.75, 22.75
     - 29.71, 29.71
     - 29.77, 29.77
   * - Delay into 5 fF, S_N to Q rising and to Q_N falling (ns)
     - 2.142, 1.412
     - 3.246, 2.069
     - 2.164, 1.406
     - 1.867, 1.258
     - 1.793, 1.206
   * - Delay into 5 fF, R_N to Q_N rising and to Q falling (ns)
     - 2.136, 1.414
     - 3.241, 2.069
     - 2.164, 1.408
     - 1.860, 1.260
     - 1.788, 1.208
   * - Delay into 50 fF, S_N to Q rising and to Q_N falling (ns)
     - 3.447, 2.452
     - 5.212, 3.809
     - 3.450, 2.492
     - 3.057, 2.082
     - 2.839, 2.109
   * - Delay into 50 fF, R_N to Q_N rising and to Q falling (ns)
     - 3.441, 2.453
     - 5.207, 3.808
     - 3.450, 2.494
     - 3.050, 2.082
     - 2.834, 2.111
   * - Energy of a set and a reset into 5 fF (fJ)
     - 633.3
     - 530.5
     - 802.2
     - 614.5
     - 628.1
   * - Least set pulse at a 0.02 ns and a 10 us transition (ns)
     - 1.129, 4713
     - 1.695, 4396
     - 1.102, 3891
     - 1.021, 5853
     - 0.907, 4347
   * - Supply current, stored states (pA)
     - 0.621, 0.6218
     - 86.78, 86.78
     - 207, 207
     - 0.07251, 0.07334
     - 0.04975, 0.05065
   * - Supply current, S_N low and R_N low (pA)
     - 0.4868, 0.4872
     - 64.84, 64.84
     - 162.2, 162.2
     - 0.06319, 0.06396
     - 0.04459, 0.04541

The latch holds its state on the leakage of the devices that are off in the
stored states, and those states draw the most at every corner: 0.622 pA at
tt_025C_3v30 and 207 pA at ff_125C_3v60, 2% of the 10 nA row. The delays
from S_N to Q and from R_N to Q_N pass through both halves and an output
inverter, and the slowest, 5.21 ns into 50 fF, is at ss_125C_3v00. The least
set pulse at a 10 us transition is largest at sf_n40C_3v30, 5853 ns, where
the falling threshold is lowest (design-review finding 13).

Timing and leakage
------------------

The figures below are entries of the committed Liberty files
``lib/hush__tt_025C_3v30.lib`` and ``lib/hush__ss_125C_3v00.lib``, which
``make views`` wrote for commit 3932a9c (``doc/characterisation.rst``). No
Liberty file of the 5.0 V corners is written yet. Delays, transitions and
energy are taken at an input transition of 0.2 ns unless a row names
another. The input transitions of 0.2 ns and 150 ns and the loads of 5 fF
and 40 fF are points of every table's indexes, so these figures are entries
as written, with no interpolation. Leakage is taken at gmin 1e-15 S, and a
leakage of 1 pW is 0.30 pA at 3.3 V.

.. list-table:: hush__inv_1
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
   * - Capacitance of A (fF)
     - 7.19
     - 7.13
   * - Rise and fall delay into 5 fF (ps)
     - 219.8, 176.5
     - 285.0, 251.7
   * - Rise and fall delay into 40 fF (ps)
     - 758.4, 561.4
     - 1049, 877.2
   * - Rise and fall transition into 40 fF (ps)
     - 901.3, 601.1
     - 1305, 1012
   * - Energy of a rise and a fall into 5 fF (fJ)
     - 34.20
     - 30.85
   * - Leakage with A low and A high (pW)
     - 0.7955, 0.01198
     - 70.27, 1.997

With A low the nfet blocks the supply, and it leaks about 66 times more
than the pfet does with A high at tt_025C_3v30. conb_1 has no device that
blocks the supply, and its simulated leakage is below 0.001 pW in magnitude
at both corners, negative at tt_025C_3v30 (``doc/characterisation.rst``).

.. list-table:: hush__schmitt_inv_1
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
   * - Capacitance of A (fF)
     - 9.53
     - 9.45
   * - Rise and fall delay into 5 fF (ps)
     - 525.7, 413.7
     - 739.9, 648.5
   * - Rise and fall delay into 40 fF (ps)
     - 1557, 1153
     - 2238, 1911
   * - Rise and fall transition into 40 fF (ps)
     - 1736, 1207
     - 2564, 2094
   * - Rise and fall delay into 5 fF at a 150 ns input (ns)
     - 39.69, 38.84
     - 38.83, 42.10
   * - Energy of a rise and a fall into 5 fF (fJ)
     - 130.7
     - 108.6
   * - Leakage with A low and A high (pW)
     - 0.6472, 0.6889
     - 97.23, 71.76

.. list-table:: hush__schmitt_buf_1
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
   * - Capacitance of A (fF)
     - 7.56
     - 7.48
   * - Rise and fall delay into 5 fF (ps)
     - 529.2, 733.5
     - 764.0, 1065
   * - Rise and fall delay into 40 fF (ps)
     - 956.8, 1113
     - 1373, 1637
   * - Rise and fall transition into 40 fF (ps)
     - 694.4, 522.8
     - 1000, 811.5
   * - Rise and fall delay into 5 fF at a 150 ns input (ns)
     - 37.25, 34.00
     - 39.50, 32.34
   * - Energy of a rise and a fall into 5 fF (fJ)
     - 251.7
     - 205.3
   * - Leakage with A low and A high (pW)
     - 2.548, 2.858
     - 179.1, 226.8

A rise or fall names the edge of the output. At a 150 ns input transition a
Schmitt cell's delay is almost all the input's travel from 50% of the supply
to the threshold. The plain inverter's threshold lies near half the supply,
so its delays at that transition are a few ns either way, and its fall delay
is negative: the output falls before the input reaches 50%.

.. list-table:: hush__buf_2
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
   * - Capacitance of A (fF)
     - 3.62
     - 3.59
   * - Rise and fall delay into 5 fF (ps)
     - 393.8, 457.2
     - 562.0, 639.0
   * - Rise and fall delay into 40 fF (ps)
     - 659.9, 686.8
     - 948.9, 991.8
   * - Rise and fall transition into 40 fF (ps)
     - 422.8, 318.4
     - 616.7, 504.0
   * - Energy of a rise and a fall into 5 fF (fJ)
     - 217.7
     - 180.9
   * - Leakage with A low and A high (pW)
     - 2.712, 2.247
     - 126.8, 163.6

buf_2 takes 1.8 to 2.6 times the delay of inv_1 into 5 fF, where its two
stages count, and 0.87 to 1.22 times into 40 fF, where the long gate of
inv_1 counts more. Its output transition into 40 fF is 0.47 to 0.53 times
that of inv_1, which is what the resizer buys a buffer for.
Its input threshold lies a little under half the supply, so at a 150 ns
input the rising output leads the input's 50% crossing by 7.1 ns.

.. list-table:: hush__schmitt_inv_2
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
   * - Capacitance of A (fF)
     - 18.8
     - 18.6
   * - Rise and fall delay into 5 fF (ps)
     - 435.4, 347.8
     - 607.0, 536.1
   * - Rise and fall delay into 40 fF (ps)
     - 963.1, 725.5
     - 1372, 1179
   * - Rise and fall transition into 40 fF (ps)
     - 952.1, 659.5
     - 1407, 1142
   * - Energy of a rise and a fall into 5 fF (fJ)
     - 241.7
     - 201.3
   * - Leakage with A low and A high (pW)
     - 1.292, 1.378
     - 155.3, 119.0

.. list-table:: hush__schmitt_nand2_1
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
   * - Capacitance of A and B (fF)
     - 11.03, 5.59
     - 10.92, 5.55
   * - Rise and fall delay from A into 5 fF (ps)
     - 705.4, 556.3
     - 1018, 922.4
   * - Rise and fall delay from A into 40 fF (ps)
     - 1971, 1441
     - 2886, 2473
   * - Rise and fall delay from B into 40 fF (ps)
     - 1946, 1348
     - 2861, 2347
   * - Rise and fall transition from A into 40 fF (ps)
     - 2226, 1599
     - 3329, 2821
   * - Energy of a rise and a fall into 5 fF, from A and from B (fJ)
     - 142.1, 122.0
     - 118.5, 104.5
   * - Leakage, A low with B low and high (pW)
     - 0.358, 0.648
     - 89.73, 99.73
   * - Leakage, A high with B low and high (pW)
     - 0.802, 0.635
     - 155.5, 58.51

The delays of schmitt_nand2_1 from A are taken with B high, and those from B
with A high, the only side states in which each input moves Y. The
capacitance of B is half that of A, since B takes only MNB and MPB.

.. list-table:: hush__srlatch_n_1
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
   * - Capacitance of S_N and R_N (fF)
     - 9.38, 9.35
     - 9.34, 9.32
   * - Set delay into 5 fF, S_N to Q rising and to Q_N falling (ps)
     - 1985, 1260
     - 3102, 1933
   * - Reset delay into 5 fF, R_N to Q_N rising and to Q falling (ps)
     - 1971, 1256
     - 3087, 1926
   * - Set delay into 40 fF, S_N to Q and to Q_N (ps)
     - 3024, 2106
     - 4674, 3340
   * - Transition into 40 fF, Q rising and Q_N falling after S_N (ps)
     - 1632, 1125
     - 2462, 1942
   * - Set delay into 5 fF at a 150 ns input, to Q and to Q_N (ns)
     - 43.28, 42.65
     - 44.21, 43.23
   * - Least low pulse on S_N or R_N at 0.2 ns and at 10 us (ns)
     - 1.195, 4816
     - 1.801, 4484
   * - Energy of a set into 5 fF, with the fall of S_N (fJ)
     - 327.4
     - 273.8
   * - Energy of a rise and a fall of S_N that move no output (fJ)
     - 7.25
     - 5.83
   * - Leakage, stored states (pW)
     - 2.051, 2.051
     - 260.3, 260.3
   * - Leakage, S_N low and R_N low (pW)
     - 1.607, 1.608
     - 194.5, 194.5

Each delay of the latch is taken with the other output at its
``max_capacitance`` of 0.1 pF, which moves it by less than 0.01%, since the
output inverters keep the load off the cross-coupled nodes. A set passes
through the set half and the output inverter of Q_N, and through the reset
half as well before Q rises, so the delay to Q is the longer. The least pulse
is the ``min_pulse_width`` entry, 2% above the shortest pulse that set the
latch in the characteriser's bisection. The energy of a set is the sum of the
output table and the fall entry of S_N, which the Liberty file keeps apart so
that an input edge that moves no output is counted too
(``doc/characterisation.rst``).

Comparison with the kit
-----------------------

The kit under PDK_ROOT holds no 3.3 V library, so the nearest cells are
those of sky130_fd_sc_hd, thin-oxide cells at 1.8 V, and the comparison is
given for scale only. That library has no Schmitt cell either, so each
Schmitt cell stands beside the plain cell of the same function.
``.venv/bin/python -m hush.compare`` on commit 3932a9c printed the figures
below, interpolated in each library's own typical tables at an input
transition of 0.2 ns. The hush figures are at 3.3 V and those of the kit at 1.8 V, both at tt and
25 C.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - hush__inv_1
     - hush__schmitt_inv_1
     - sky130_fd_sc_hd__inv_1
   * - Area (um2)
     - 7.814
     - 19.54
     - 3.754
   * - Capacitance of A (fF)
     - 7.186
     - 9.532
     - 2.302
   * - Rise and fall delay into 5 fF (ps)
     - 219.8, 176.5
     - 525.7, 413.7
     - 117.1, 77.71
   * - Rise and fall delay into 40 fF (ps)
     - 758.4, 561.4
     - 1557, 1153
     - 326.7, 219.8
   * - Energy of a rise and a fall into 5 fF (fJ)
     - 34.20
     - 130.7
     - 5.269
   * - Leakage, mean of the two states (pW)
     - 0.4037
     - 0.668
     - 5.327

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - hush__schmitt_buf_1
     - sky130_fd_sc_hd__buf_1
   * - Area (um2)
     - 21.49
     - 3.754
   * - Capacitance of A (fF)
     - 7.563
     - 2.103
   * - Rise and fall delay into 5 fF (ps)
     - 529.2, 733.5
     - 130.6, 158.0
   * - Rise and fall delay into 40 fF (ps)
     - 956.8, 1113
     - 408.1, 307.0
   * - Energy of a rise and a fall into 5 fF (fJ)
     - 251.7
     - 15.62
   * - Leakage, mean of the two states (pW)
     - 2.703
     - 1.181

The thick-oxide inverter is 2.1 times the area of the kit's, with 1.9 to
2.6 times its delay and 6.5 times the energy of an edge. The square of the
supply alone accounts for a factor of 3.4 of that energy. Its mean leakage
at 3.3 V is 0.076 times that of the thin-oxide inverter at 1.8 V.

The Schmitt inverter buys its hysteresis with area, speed and energy. It
takes 2.5 times the area of the thick-oxide inverter and twice its delay
into 40 fF, since its output is driven through two long devices in series.
The plain inverter, with its gate of 0.98 um, leaks 0.60 times as much as
the Schmitt inverter. The Schmitt buffer leaks 2.7 pW, 2.3 times the 1.2 pW
of the kit's thin-oxide buffer at 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - hush__buf_2
     - sky130_fd_sc_hd__buf_2
   * - Area (um2)
     - 15.63
     - 5.005
   * - Capacitance of A (fF)
     - 3.624
     - 1.727
   * - Rise and fall delay into 5 fF (ps)
     - 393.8, 457.2
     - 148.8, 189.3
   * - Rise and fall delay into 40 fF (ps)
     - 659.9, 686.8
     - 267.0, 260.0
   * - Energy of a rise and a fall into 5 fF (fJ)
     - 217.7
     - 25.71
   * - Leakage, mean of the two states (pW)
     - 2.479
     - 3.934

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - hush__schmitt_inv_2
     - sky130_fd_sc_hd__inv_2
   * - Area (um2)
     - 33.21
     - 3.754
   * - Capacitance of A (fF)
     - 18.82
     - 4.459
   * - Rise and fall delay into 5 fF (ps)
     - 435.4, 347.8
     - 97.39, 52.19
   * - Rise and fall delay into 40 fF (ps)
     - 963.1, 725.5
     - 227.3, 144.0
   * - Energy of a rise and a fall into 5 fF (fJ)
     - 241.7
     - 7.769
   * - Leakage, mean of the two states (pW)
     - 1.335
     - 4.248

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - hush__schmitt_nand2_1
     - sky130_fd_sc_hd__nand2_1
   * - Area (um2)
     - 29.30
     - 3.754
   * - Capacitance of A and B (fF)
     - 11.03, 5.594
     - 2.315, 2.324
   * - Rise and fall delay from A into 5 fF (ps)
     - 705.4, 556.3
     - 127.9, 93.07
   * - Rise and fall delay from A into 40 fF (ps)
     - 1971, 1441
     - 353.0, 287.6
   * - Rise and fall delay from B into 40 fF (ps)
     - 1946, 1348
     - 359.5, 286.6
   * - Energy of a rise and a fall from A into 5 fF (fJ)
     - 142.1
     - 5.101
   * - Leakage, mean of the four states (pW)
     - 0.6107
     - 2.118

The thick-oxide buffer takes 3.1 times the area of the kit's buf_2 and 2.4
to 2.6 times its delay, and it leaks 0.63 times as much, although its
supply is 1.8 times higher. The Schmitt cells of double drive and the
Schmitt NAND stand beside plain kit cells, as the Schmitt inverter does.
schmitt_inv_2 leaks 0.31 times as much as the kit's inv_2 and
schmitt_nand2_1 0.29 times as much as the kit's nand2_1, for about 9 and 8
times the area.
