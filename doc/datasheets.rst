Cell datasheets
===============

Each cell of the library has a one-page datasheet in ``doc/datasheets/``,
the page a chip team reads before it places the cell. ``make datasheets``
runs ``python -m hush.datasheet``, which writes for each cell ``CELL.rst``,
``CELL_vtc.svg`` and ``CELL_layout.svg``. The first line of each file names
the command. ``make rebuilt`` writes the same files into
``build/views/datasheets/``, and two ``[[rebuilt]]`` entries of
``signoff/hush.toml`` hold the committed files equal to those.

The page
--------

A page holds, in this order:

1. the cell's function in a line, its truth table (the statetable for
   srlatch_n_1, with the state that is not allowed) and its Schmitt pins;
2. the pins, with their direction, their rise and fall capacitance at
   tt_025C_3v30, the thresholds of a Schmitt pin and the largest load of an
   output;
3. Vth+, Vth- and the hysteresis of each Schmitt pin in volts and in percent
   of VDD, and the worst-state leakage with the state that gives it, at the
   five corners of the 3.3 V supply;
4. delay and output transition at the grid's smallest input slew and at
   10 us, into 5 fF and 50 fF, and the internal energy of each output edge,
   at tt_025C_3v30 and ss_125C_3v00, and for srlatch_n_1 the least set pulse
   at the same two slews at all five corners;
5. the width in sites, the area and the transistor count, and the kit's hd
   cell of the same function at 1.8 V for context where ``hush.compare``
   pairs one;
6. the transfer curve: output against input at the five corners for each
   Schmitt pin, both sweep directions, with the 30% and 70% bounds, and at
   tt_025C_3v30 alone for a plain cell;
7. the layout, drawn from Magic's GDS of the committed ``.mag`` in the kit's
   layer colours, with the pin names and the site grid;
8. the usage: a Schmitt pin is driven straight from a port or a cell output,
   and the files to read.

The corners of a page are those of the limits file whose supply lies within
10% of the supply of the typical Liberty corner, tt_025C_3v30, which are the
five corners of the 3.3 V supply. The five corners of the 5.0 V option are
not on the pages yet. They join them with the 5.0 V Liberty files, which
``brief:release:5v0_option`` in ``signoff/pending`` stands for.

A page names the file and the command of each figure and never a commit,
since it cannot hold its own commit and ``[[rebuilt]]`` would then differ on
every landing (design-review finding 16).

Sources
-------

No figure is typed in by hand. Each comes from one of the sources below.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figures
     - Source
   * - Capacitance, output load, delay, transition, energy
     - ``lib/hush__tt_025C_3v30.lib`` and ``lib/hush__ss_125C_3v00.lib``,
       written by ``make views``. The 50 fF figures are interpolated
       linearly between the grid's loads of 40 fF and 100 fF, as a timer
       interpolates them.
   * - Thresholds, leakage and transfer curves at five corners
     - The generator's DC run on the netlists of ``signoff extract`` of the
       committed layouts
   * - Least set pulse of srlatch_n_1
     - ``signoff sim signoff/hush.toml srlatch_n_1_tran`` at the five
       corners, the transient bench's ``set_pulse_fast_ns`` and
       ``set_pulse_slow_ns``
   * - Width, area, transistor count
     - ``lef/CELL.lef``, ``lef/hushsite.lef`` and ``cdl/CELL.cdl``
   * - The kit's cell for context
     - ``sky130_fd_sc_hd__tt_025C_1v80.lib`` of the kit, read by
       ``hush.compare``
   * - Layout figure
     - Magic's GDS of ``mag/CELL.mag`` and the kit's KLayout layer
       properties for the colours

The least set pulse of the latch is largest at sf_n40C_3v30, which has no
Liberty file, so the page takes it from the bench at every corner
(design-review finding 17). At a 10 us slew the typical Liberty entry is
4815.91 ns and the least pulse at sf_n40C_3v30 is 5853 ns.

The DC run
----------

For each cell and corner one ngspice process loads the corner's models,
instantiates the extracted cell and runs, at the characteriser's gmin of
1e-15:

* for each Schmitt pin, a DC sweep of the pin from VGND to VPWR and back in
  5,000 steps, with the other inputs held as the DC bench holds them (B high
  for schmitt_nand2_1, the other input low for srlatch_n_1);
* for a plain cell at tt_025C_3v30, the same sweep of its input, and for
  conb_1 a sweep of the supply with HI and LO recorded;
* an operating point in every static input state, and for srlatch_n_1 in
  each stored state, set by a ``.nodeset`` inside the rails as the
  characteriser sets it and refused unless the stored nodes lie near
  opposite rails.

A threshold is the input level at which the output crosses VDD/2, read
between the two sweep points around the jump. A sweep whose output never
crosses VDD/2, or crosses it more than once, is refused. The deck sets
``itl1=5000`` and ``itl2=1000``. With ngspice's default limits some
operating points and the jump of a Schmitt output fell back to gmin or
source stepping, whose warnings the strict reader refuses, and at
fs_n40C_3v30 source stepping gave schmitt_nand2_1 six times the leakage
that Newton reaches directly and that the DC bench prints.

tap_1 and fill_1 have no transistors, so their pages give neither
thresholds nor leakage, and they have the layout figure alone.

Checks
------

The generator refuses the whole run, and writes no page, when:

* a threshold of a VTC lies more than 0.5% of VDD from the figure that
  ``signoff sim`` prints for the cell's DC bench, at any corner;
* a Liberty file lacks the cell, a corner of the Liberty files is missing
  from the limits file, or a DC run or a bench fails;
* a sweep file is garbled, or its output does not cross VDD/2 once;
* the latch's transient bench searches its least pulse at slews other than
  the grid's smallest and 10 us.

Pages are written into the run folder first and copied only when every page
and figure has been written. The SVGs carry no date, a fixed creator and
matplotlib's ``svg.hashsalt`` fixed, so a rebuild gives the same bytes.

``tests/test_datasheet.py`` holds the following checks in CI.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Test
     - What it checks
   * - Page and figures per cell
     - Every cell has its page, the layout figure, and the transfer curve
       unless it has no transistors, each naming its command in its first
       line.
   * - One A4 page
     - rst2pdf prints each page with ``doc/datasheets/print.yaml`` on one A4
       page, with no image shrunk to fit.
   * - Built twice
     - The page of inv_1 and its two figures, built twice, are the same
       bytes.
   * - Read back
     - For inv_1, schmitt_inv_1 and srlatch_n_1 each delay, transition and
       energy of the page is the Liberty entry at its slew and load, each pin
       capacitance the Liberty figure, and the size that of the LEF and CDL.
       The 50 fF delay of inv_1 is compared with a hand interpolation.
   * - Leakage
     - The worst-state leakage at tt_025C_3v30 and ss_125C_3v00 lies within
       2% of the largest Liberty leakage state over VDD, a second simulation
       by the characteriser.
   * - Thresholds
     - The page's thresholds of schmitt_inv_1 and srlatch_n_1 lie within
       0.5% of VDD of a fresh ``signoff sim`` of their DC benches at five
       corners.
   * - Least set pulse
     - The latch's pulse table holds five corners, and its sf_n40C_3v30
       figures equal a fresh run of the transient bench.
   * - Refusals
     - The cases listed above, each with a clear message and no page.

The print style ``doc/datasheets/print.yaml`` sets an A4 page with margins
of 1.2 cm and 1.5 cm, 8 pt text on a 9.2 pt leading, and table cells with
1 pt and 3 pt of padding. The figures are drawn at the size they print at,
with 6 pt lettering. Where the transfer curve and the layout are wider
together than the page, both are shrunk alike, which prints the pair of
srlatch_n_1 at 58% of its drawn size.

Results
-------

``make datasheets`` took 77 s on this machine's 8 cores on the work tree
that became commit 099fa03. The largest difference between a page's threshold and the DC
bench's was 0.22% of VDD, Vth- of S_N of srlatch_n_1 at ss_125C_3v00. The
tests of ``tests/test_datasheet.py`` took 99 s.
