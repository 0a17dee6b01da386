Stick files
===========

Each cell's layout is described by a stick file, ``sticks/CELL.stick``, and
generated from it by ``hush/stick.py``. A stick file places devices in
columns and names the nets of their diffusion nodes and gates. It gives no
coordinates and no sizes: the generator reads the widths and lengths from
``cells/sizes.toml`` and every dimension from ``tech/template.toml``, so one
stick file serves every size that the sizing loop tries.

Running the generator
---------------------

The generator has four modules, so that both writers draw from one
placement.

.. list-table::
   :header-rows: 1

   * - Module
     - Part
   * - ``hush/stick.py``
     - the stick parser and the command line
   * - ``hush/geometry.py``
     - the placement: every shape and label of the cell, named by its Magic
       layer, and the mask hints of the template
   * - ``hush/magic.py``
     - the Magic writer: the Tcl script, the fixed timestamp and the
       ``MASKHINTS_`` lines of the .mag, and the LEF
   * - ``hush/gds.py``
     - the gdstk writer

Every drawn shape and label is placed in the geometry module, so a reader
who wants to know where a shape lies reads ``Geometry`` and neither writer.
The gdstk writer adds only the layers that Magic grows from the drawn ones,
as the next section describes.

``make`` runs ``.venv/bin/python -m hush.stick``, which writes
``mag/CELL.mag`` and ``lef/CELL.lef`` for every stick file, and
``lef/hushsite.lef`` for the site. For each cell the Magic writer writes a
Tcl script into ``build/stick/``, and Magic runs it in batch with the kit's
magicrc. The script paints the layers, labels every port on metal in the top
cell, sets ``FIXED_BBOX`` and the LEF properties, saves the .mag and writes
the LEF with ``lef write``. The writer then sets the ``timestamp`` line to 0
and writes the ``MASKHINTS_`` lines of the template into the saved .mag.
Magic 8.3.629 writes back an empty value for a mask hint that was set with
its ``property`` command, although it reads such a value from a .mag file
correctly, so the hints cannot be set in the script. Each ``port`` command of
the script names its label. A bare ``port`` command takes a label inside the
cursor box, and the box of the VPB label covers the whole nwell, in which
the output pins of buf_2 and schmitt_inv_2 lie entirely, so the well's port
was once given to an output pin. Magic writes no cut layer into the LEF,
so the writer adds every mcon of the cell under ``OBS``, as the kit's own
cells list theirs. A router that does not know of a cell's mcon can drop its
own partly over it, and the cut that the two make is no rectangle (ct.1), as
it was once in the routed central block. A Magic failure stops
the build with the name of the cell and its log.

The fallback writer
-------------------

``.venv/bin/python -m hush.stick --writer gdstk --gds FOLDER`` writes
``FOLDER/CELL.gds`` for every stick file with gdstk, and ``make fallback``
writes them into ``build/views/gds/``. Magic stays the default writer. The
fallback runs only when it is named, so a failure of Magic stops the build
and never switches writers.

Each GDS holds one top cell, named as the .mag is, in units of 1 nm with
every coordinate on the 5 nm grid. The writer reads the kit's layer and
datatype numbers at run time from the KLayout layer properties of sky130A
under ``PDK_ROOT``, by their names there (``poly.drawing``, ``li1.pin`` and
so on), and stops if a name is missing or its numbers cannot be read.

The writer emits every layer that Magic writes for the same cell.

.. list-table::
   :header-rows: 1

   * - Layers
     - Drawn from
   * - diff, tap, poly, li1, met1, nwell
     - the shapes of the geometry; a contact paints the layers above and
       below its cut, as Magic's contact types do
   * - licon1, mcon
     - the contact cuts of the geometry, each 0.17 um square
   * - hvi, hvntm, nsdm, psdm
     - the mask hints of the template, joined with what Magic grows around
       the diffusion: implants 0.125 um around n and p diffusion and taps,
       hvi 0.185 um around thick-oxide diffusion and taps and at least
       0.84 um across, hvntm 0.185 um around n diffusion and kept 0.185 um
       from a p tap
   * - npc
     - 0.1 um around each poly contact, with gaps under 0.27 um filled
   * - prBoundary
     - the cell's box, as Magic writes it from ``FIXED_BBOX``
   * - pin and label layers of li1, met1, nwell and pwell
     - a pin rectangle and a text for each port, in port order

The grown parts follow Magic's output rules for these cells, not all of its
rules. Only tap_1 needs one of them, for the hvi around its p tap, which
reaches 0.05 um past both side edges and 0.11 um below the hint. In the other
cells the hints already cover what Magic grows.

Comparing the writers
---------------------

Magic adds layers that a plain drawn-shape writer lacks (design-review
finding 8), so the two GDS files are compared after a round trip through
Magic. ``make fallback`` runs ``.venv/bin/python -m hush.xor``, which, for
every cell,

1. writes Magic's own GDS of the committed ``mag/CELL.mag``;
2. checks that the gdstk GDS holds the same layers as Magic's GDS, since
   Magic draws npc and the implants again on the way back, where a layer
   missing from the gdstk GDS would not show;
3. reads the gdstk GDS into Magic with ``gds maskhints yes``, which keeps
   its hvi, hvntm and implant layers as mask hints, as the generated .mag
   keeps them, and writes it back to GDS and to a .mag;
4. XORs the round trip's GDS with Magic's own in KLayout, layer by layer,
   with no tolerance, and compares the texts of each label layer by name and
   place;
5. compares the port order of the round trip's .mag with the committed
   .mag.

A layer that is present in one file and missing in the other is a
difference. The command prints ``CELL: XOR empty on N layers, ports in
order`` for each cell that passes, and otherwise each difference with its
layer, the number of shapes, their area and their box, and exits with 1. A
missing or unreadable GDS, a GDS whose top cell is not the cell, a missing
.mag or a failed Magic run stops it with an error.

``signoff`` also judges the fallback's GDS itself. ``signoff/hush_gdstk.toml``
includes the same limits and points ``layout`` at ``build/views/gds/``, and
``make test`` runs it with ``--only drc,abutment,lvs,pex,lef,original``. The
routed check does not apply, because the flow merges Magic's GDS.

The planted fault ``tests/faults/gdstk_poly_shift.patch`` moves the first
poly gate of each cell one grid step to the right in the gdstk writer. Its
``[[fault]]`` entry in ``signoff/hush.toml`` runs ``make fallback``, which
must fail and print the poly XOR.

Format
------

A stick file holds one statement per line. ``#`` starts a comment. The
statements are the following.

.. list-table::
   :header-rows: 1

   * - Statement
     - Meaning
   * - ``cell NAME``
     - the cell's name, which must match the file's name
   * - ``sites N``
     - the least width in sites; the generator otherwise takes the fewest
       sites that hold the devices with the template's side margins
   * - ``n SLOT ...`` and ``p SLOT ...``
     - the slots of the n and p diffusion rows, from left to right
   * - ``gate COLUMN TRACK``
     - a poly contact on the gate of column COLUMN, centred on met1 track
       TRACK (``t0`` to ``t10``); ``COLUMN.n`` or ``COLUMN.p`` contacts the
       gate of one row where the two rows' gates carry different nets
   * - ``strap LAYER NET POINT POINT ...``
     - a wire on ``li1`` or ``met1`` through the given points
   * - ``align left``
     - the devices start at the left side margin, where they are otherwise
       centred in the cell
   * - ``column COLUMN WIDTH``
     - the least width in um of gate column COLUMN, which is odd; the column
       is otherwise as wide as its longest gate
   * - ``input NET SITE LEVEL LEVEL`` and ``output ...``
     - a pin strip on li1, centred on site column SITE and running between
       the two levels; a negative SITE counts from the right edge, so ``-1``
       is the last site, a node contact such as ``n4l`` takes the site
       nearest that contact, and two node or gate contacts such as
       ``n4..g7`` take the site nearest the middle of the two; pins become
       ports in the order written, after VPWR, VGND, VPB and VNB
   * - ``ptap NET`` and ``ntap NET``
     - the tap cell's substrate and well ties, placed by the template
   * - ``label NET POINT``
     - a label on an inner net, at the node or gate contact POINT, which
       must lie on NET

Slots
~~~~~

The two rows have the same number of slots. Even slots are diffusion nodes
and odd slots are gate columns, so the rows line up column by column. A
slot is one of the following.

.. list-table::
   :header-rows: 1

   * - Slot
     - Meaning
   * - ``DEVICE:NET``
     - a gate of DEVICE on the gate net NET; a device with several fingers
       takes one gate column for each finger
   * - ``NET``
     - a diffusion node with a column of contacts, joined to NET
   * - ``~NET``
     - a diffusion node with no contact, such as the inner node of a series
       stack or the end of a strip that needs no contact
   * - ``A|B``
     - a diffusion break: node A ends one strip and node B starts the next
   * - ``.``
     - no diffusion in this row

The width of each slot is the larger of the two rows' needs. A gate column
is as wide as its gate length. A contacted node between two gates of equal
width takes two licon-to-gate spacings and a contact, 0.28 um, and one at
the end of a strip also takes the licon enclosure of the diffusion. An
uncontacted node between two gates of equal width takes the poly spacing,
and one at the end of a strip takes the diffusion overhang of poly.7. The n
devices stand on the template's n diffusion base and the p devices hang
from its p diffusion top, so the gap between the rows grows as the devices
shrink.

A node between two devices of different widths takes at least 0.325 um,
contacted or not. This is the diffusion overhang of poly.7 (0.25) and the
poly-to-diffusion spacing of poly.4 (0.075). The diffusion of the wider
device stops 0.075 short of the narrower device's gate, while the diffusion
of the narrower device crosses the node to the wider device's gate. The
contacts of the node thus sit in the band that both devices share. Carried
on to the narrower gate, the wider diffusion would touch that gate's poly
outside its channel, as it did at (1.612, 3.23) in schmitt_inv_1 (poly.4).
Stopped short within a 0.28 um node, it would leave the wider device a
drain overhang of 0.205 (poly.7). ``tests/test_stick.py`` checks the step
with the wider device on either side, and the equal case.

The planted fault ``tests/faults/m6_drain_contact.patch`` uses an
uncontacted end node. It writes the drain of M6 in schmitt_inv_1 as
``~VPWR`` and drops the strap that named that contact, which takes away
M6's only drain contact. The lvs check of ``signoff`` must catch it.

A gate column whose n and p gates carry the same net gets one poly line
from the n row to the p row. Otherwise each gate's poly runs from its device
to its own poly contact.

Points and levels
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Point
     - Place
   * - ``nK``, ``pK``
     - the contact column of node K in the n or p row; ``nKl`` and ``nKr``
       pick the left or right node of a break
   * - ``gK``
     - the poly contact of gate column K (``gKn`` or ``gKp`` where split)
   * - ``vgnd``, ``vpwr``
     - the rail, straight above or below the previous point
   * - ``tJ``
     - met1 track J, straight above or below the previous point

A strap joins each pair of points with a vertical run from the first point
and a horizontal run into the second. After a track point the order is the
other way round, so a strap can rise to a track, run along it and drop to
its end. A met1 strap puts an mcon on every contact that it names. The
levels of a pin strip are tracks, node contacts or gate contacts. A track
level covers the track with the pin's half width on each side. A strip is
widened over each node or gate contact that it names, so that the two merge
where the contact does not lie under the strip's site column. A gate of an
odd number of 5 nm grid steps has its centre between two grid points, and
its contact takes the grid point to the left.

The p devices beside a p contact that a met1 strap names must be at least
0.5 um wide, so that the contact lies far enough into the p band. In a
narrower band the met1 around the contact's mcon comes within 0.14 um of
the VPWR rail (met1.2). For this reason every pfet of the Schmitt cells is
at least 0.64 um wide.

Errors
------

The generator stops with the file and line on any line it cannot read, an
unknown keyword, a slot that is neither a node nor a gate where one is
expected, rows of different lengths, a point or level that names nothing,
and a strap that touches a contact of another net. It stops with the cell
and device when ``cells/sizes.toml`` lacks a device of the stick file or
holds one that the stick file does not draw, when a device is narrower than
0.42 um or shorter than 0.5 um, when a device does not fit its row's band,
and when the number of gate columns of a device differs from its fingers.

Labels
------

A label is a point on li1 at the centre of its contact. It is no port, so
it gives no pin in the LEF, but Magic's extraction and the extracted netlist
keep the net's name, which a bench or a layout fault can then probe. A
label of a port, of a track or of a contact on another net is an error.
Magic writes the area of a label as a shape of the label layer, so the label
is a point and both writers give a text alone.

Diffusion breaks
----------------

A break between two strips costs two contact ends and the diffusion spacing,
0.87 um, where a contacted node shared by two devices takes 0.28 um. The
Schmitt cells are therefore drawn with the fewest breaks that their straps
allow. The least count follows from the circuit: a row can run as one strip
only when at most two of its nets join an odd number of device ends.

.. list-table:: Widths at the sizes of ``cells/sizes.toml`` before the redraw
   :header-rows: 1

   * - Cell
     - Breaks in each row, before and after
     - Devices and spaces before (um)
     - After (um)
     - Width before (sites)
     - After (sites)
   * - schmitt_inv_1
     - 1 and 1
     - 4.425
     - 4.425
     - 10
     - 10
   * - schmitt_buf_1
     - 2 and 1 in the n row, 1 and 1 in the p row
     - 4.91
     - 4.41
     - 11
     - 10
   * - schmitt_inv_2
     - 2 and 0
     - 8.56
     - 7.38
     - 19
     - 17

The widths were taken from the geometry of ``hush/geometry.py`` on the old
and new stick files. schmitt_buf_1 was measured with M3 at 0.65 um, the
length of M6, because the two now share one gate column. In the single
finger cells, four nets (sz, the output and both rails in schmitt_inv_1, and
sz, sx, X and VPWR in the n row of schmitt_buf_1) join an odd number of
device ends, so each row needs one break. schmitt_inv_1 already had one and
is unchanged. schmitt_buf_1 had a second break in its n row, between the
drain of M6 and the output inverter. With two fingers every net of
schmitt_inv_2 joins an even number of ends, and its rows have no break.

Examples
--------

Inverter
~~~~~~~~

The inverter is the simplest cell with devices::

   cell hush__inv_1

   n  VGND  MN:A  Y
   p  VPWR  MP:A  Y

   gate 1 t4

   strap li1 VGND n0 vgnd
   strap li1 VPWR p0 vpwr
   strap li1 Y n2 p2

   input  A 1 t3 g1
   output Y n2 n2 p2

The gate of column 1 is shared by MN and MP, so one poly line runs between
the rows with its contact on track 4. The source contacts are strapped to
the rails on li1, and the drains are joined by a vertical li1 strap. The
gate is 0.98 um long, which puts its contact between site columns 1 and 2,
so the pin A runs from track 3 to the gate contact and is widened over it.
The pin Y takes the site nearest the n drain. The cell is 4 sites wide.

Schmitt inverter
~~~~~~~~~~~~~~~~

The Schmitt inverter has split gates, straps across the cell and a
diffusion break::

   cell hush__schmitt_inv_1
   align left

   n  VGND  M5:A  sz  M4:A  Y|sz  M6:Y  VPWR
   p  VGND  M3:Y  sy  M2:A  Y|sy  M1:A  VPWR

   gate 1.n t4
   gate 1.p t6
   gate 3 t4
   gate 5.n t4
   gate 5.p t6

   strap li1 VGND p0 n0 vgnd
   strap li1 VPWR n6 p6 vpwr
   strap li1 Y n4l p4l
   strap li1 Y n4l t4 g5n
   strap li1 Y p4l t6 g1p
   strap li1 A g1n g3
   strap met1 A g3 t6 g5p
   strap met1 sz n2 t1 n4r
   strap met1 sy p2 t9 p4r

   input  A 3 t3 t5
   output Y n4l n4l p4l

Gate columns 1 and 5 carry split gates. In column 1, M5 takes A in the n
row and M3 takes Y in the p row. In column 5, M6 takes Y in the n row and
M1 takes A in the p row. Each of these columns has its n gate contact on
track 4 and its p gate contact on track 6. Column 3 is a shared gate of M4
and M2 on A, with one contact on track 4. The gate contacts of A on track 4
are joined on li1, and a met1 strap carries A from column 3 up to M1's gate
on track 6, over the li1 straps of Y.

The break in slot 4 separates the output Y, the drains of M4 and M2, from
the other side of the nodes sz and sy, where M6 and M1 join them. The met1
straps of sz on track 1 and of sy on track 9 hop over the contact column of
Y to join the two sides.

The sizing loop draws this stick at many sizes (``doc/loop.rst``). The cell
is aligned left, so the pin of A on site 3 stays over the li1 strap of A
when the gates of column 5 change length. The pin of Y is given by the
contact ``n4l`` in place of a site number, and the generator puts it on the
site nearest that contact, so it follows the drains of M4 and M2. With the
first column at 0.8 um that nearest site lies left of the contact, where
the pin came within li1 spacing of the strap of A in trial runs, so the
loop's grid keeps that column at 1.03 um or more.

The drain of M6 is VPWR on n diffusion. The strap
``strap li1 VPWR n6 p6 vpwr`` takes it up through the gap and through the p
contact of M1's source to the VPWR rail. In the same way the drain of M3 is
VGND on p diffusion, and ``strap li1 VGND p0 n0 vgnd`` takes it down to the
VGND rail. The columns are ordered so that each of these contacts lies
straight above or below a contact of the same rail.

Schmitt buffer
~~~~~~~~~~~~~~

The Schmitt buffer is the Schmitt core followed by an output inverter, drawn
with one diffusion break in each row::

   cell hush__schmitt_buf_1
   align left

   n  sz    M6:sx  VPWR|sx  M4:A  sz  M5:A  VGND  MN7:sx  X
   p  VGND  M3:sx  sy|sx    M2:A  sy  M1:A  VPWR  MP7:sx  X

   gate 1 t4
   gate 3 t4
   gate 5 t4
   gate 7 t4

   strap met1 VGND p0 vgnd
   strap met1 VPWR n2l vpwr
   strap li1 VGND n6 vgnd
   strap li1 VPWR p6 vpwr
   strap li1 sz n0 t6 n4
   strap li1 sy p2l t7 p4
   strap li1 sx n2r t4 g1
   strap met1 sx n2r t2 g7
   strap met1 sx p2r t6 g7
   strap met1 A g3 g5
   strap li1 X n8 p8

   input  A n4..g7 g5 t5
   output X -1 n8 p8

The feedback pair M6 and M3 stands alone left of the break, and every other
device lies on one strip from the drains of M4 and M2 to the output X. All
four gate columns are shared, so the two devices of a column have one poly
line and must have the same length (M6 and M3, M4 and M2, M5 and M1, MN7 and
MP7). The generator refuses a size table that gives them different lengths.

Two contacts of the feedback pair lie across a contact of another net. The
drain of M3 on VGND lies over the source of M6 on sz, and the drain of M6 on
VPWR lies under the source of M3 on sy. Each drain reaches its rail on met1
over the other row's contact, and sz and sy leave those contacts on li1
into the space between the rows, sz on track 6 to the node between M4 and
M5 and sy on track 7 to the node between M2 and M1. The Schmitt output sx
joins the drains of M4 and M2 to the output inverter's gate on two met1
straps, on tracks 2 and 6, and to the feedback gate on li1 along track 4.
A's two gate contacts are joined on met1 along track 4, over the li1 drops
of sz and sy.

The pin of A is written ``n4..g7``. It takes the site nearest the middle of
the sz contact between M4 and M5 and the output inverter's gate contact,
which keeps the strip at least the li1 spacing from the sz strap on one side
and from that gate contact on the other at every size of the loop's grid.
The strip covers tracks 4 and 5 and is widened over A's gate contact in
column 5. The output pin is on site ``-1``, the last site, so it follows the
cell's width, and ``align left`` keeps the left devices in place when the
sizes change.

sx reaches the output inverter on two met1 straps, on track 2 from the n
contact and on track 6 from the p contact, rather than one met1 strap
between the two contacts. A single strap would run past A's met1 landing on
the gate of M4, 0.13 um away when M4 is 0.5 um long.

A met1 strap that lands on the contact of a device as narrow as 0.42 um
would put its met1 within 0.14 um of the rail, because the contact sits at
the middle of the diffusion, close to the rail. The generator moves such a
landing toward the middle of the cell, to the nearest place that keeps the met1
spacing, and lengthens the contact's li1 to hold the mcon. Landings that
already keep the spacing do not move.

SR latch
~~~~~~~~

``sticks/hush__srlatch_n_1.stick`` places 20 devices in one pair of rows,
36 sites wide. From left to right it holds the output inverter of Q_N, the
set half, the reset half and the output inverter of Q. The set half is the
Schmitt inverter turned round, with M6 and M1 on the left and M5 and M3 on
the right, followed by the B devices set_MNB and set_MPB. The reset half is
its mirror image, so the B devices of both halves meet in the middle, where
each takes the other half's output.

.. list-table::
   :header-rows: 1

   * - Columns
     - Devices
   * - 1
     - MNQN and MPQN, gate sq
   * - 3 to 7
     - set_M6, set_M1, set_M4, set_M2, set_M5 and set_M3, as in
       schmitt_inv_1
   * - 9 and 11
     - set_MNB and set_MPB on sqn, reset_MNB and reset_MPB on sq
   * - 13 to 17
     - the reset half's core, mirrored
   * - 19
     - MNQ and MPQ, gate sqn

The n row of the middle shares one VGND contact between the sources of
set_MNB and reset_MNB. Each B pfet has its source on VPWR beside the
feedback pfet's drain on VGND, with a break between them, and its drain in
the middle, where a break separates sq from sqn. The cross-coupling takes
two layers. A met1 strap on track 7 carries sq from the gate of set_M3 to
the drain of set_MPB, and li1 carries it on down to the gate of reset_MNB
on track 4. sqn comes from the gate of reset_M3 on track 7 to the drain of
reset_MPB, and a met1 strap on track 5 crosses over the li1 of sq to the
gate of set_MNB. Each output inverter has the Schmitt half's VPWR contact
and its own output on the two sides of a break, so both reach their rail and
pin on straight li1 straps, and a met1 strap on track 4 joins its gate to
the gate of M6 in its half.

The stick file labels sq at the drain of set_M4 and sqn at the drain of
reset_M4, so that the extracted netlist keeps both names for the state
setting of the characteriser and the benches.

Schmitt NAND
~~~~~~~~~~~~

``sticks/hush__schmitt_nand2_1.stick`` is the set half of the latch drawn as
a cell of its own, 15 sites wide. M6 and M1 stand on the left, M4 and M2 in
the middle, M5 and M3 next, and MNB and MPB on the right. MNB takes the
source of M5, an uncontacted node sb, as its drain, so the B nfet lies below
M5 as the circuit requires. The p row breaks between the drain of M3 on VGND
and the source of MPB on VPWR, and the li1 strap that takes M3's drain down
to VGND crosses the n row over sb, where there is no contact. A met1 strap on
track 7 joins the drain of MPB to the output. The pin A lies on the li1 that
joins the gates of A on track 4, B on the gate contact of MNB and MPB, and Y
runs from track 4 up to the drain of MPB.

Double drive
~~~~~~~~~~~~

``sticks/hush__schmitt_inv_2.stick`` gives each device of the Schmitt
inverter two fingers and draws each row as one unbroken strip::

   n  sz  M5:A  VGND  M5:A  sz  M4:A  Y  M4:A  sz  M6:Y  VPWR  M6:Y  sz
   p  sy  M3:Y  VGND  M3:Y  sy  M2:A  Y  M2:A  sy  M1:A  VPWR  M1:A  sy

With two fingers every node of the circuit joins an even number of device
ends, so one strip can pass through every device. The fingers of M5 and M3
share their rail contacts in column 2 and those of M6 and M1 in column 10,
where li1 straps run from one row through the other to the rail, and the
output Y lies in the middle between the two fingers of M4 and M2. Columns 1,
3, 9 and 11 are split gates, with the n contact on track 4 and the p contact
on track 6, and the split columns on each side of the middle carry their
nets the same way round, so no two straps have to cross between them.

The nodes sz and sy are joined on met1 along tracks 1 and 9, through the four
contacts of each. Y runs on li1 from the middle to the gates of M3 on track 6
and of M6 on track 4, and crosses the rail straps of columns 2 and 10 on
met1. A runs on li1 and met1 through every gate of A, with met1 wherever it
crosses a rail strap or the middle. The pin A takes the site nearest the
middle of the output's contact and the n gate of M6 in column 9, covers track
5 and is widened over the gate contact of column 7, which it touches. A strip
beside that contact would leave a notch under 0.17 um below A's li1 on track
6 (li.3). The pin Y runs from track 8 up to the output's p contact.

``sticks/hush__buf_2.stick`` has the input inverter on the left, its drain
mid at the cell's edge, and the two fingers of the output inverter sharing
the output node X to the right. mid reaches the gates of MN2 and MP2 on a met1
strap along track 4, over the pin A. The pin X runs from track 6 up to its
p contact, clear of the gate contacts on either side of it. The cell is 8
sites wide, with L = 0.605 um on the input inverter and 0.845 um on the
output inverter.
