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

Circuits
--------

hush__inv_1 is a plain inverter. MN (0.75 um) pulls Y to VGND and MP
(1.5 um) pulls it to VPWR, both at L = 0.5 um.

hush__conb_1 drives its outputs from devices, so that no gate is tied to a
rail. MD is a diode-connected nfet from the inner net ``tie`` to VGND, which
pulls ``tie`` low from any starting voltage. MH, a pfet with its gate on
``tie``, then holds HI at VPWR, and ML, an nfet with its gate on HI, holds LO
at VGND. No state can hold with both output devices off, because MD always
discharges ``tie``. All three devices are 0.42 um wide with L = 0.5 um. The
test ``tests/test_conb.py`` starts the cell from all eight combinations of
0 V and 3.3 V on ``tie``, HI and LO at tt and 25 C, and requires HI within
10% of VPWR and LO within 10% of VGND after 2 us.

The tap cell holds a p tap that straddles the VGND line and an n tap under
VPWR, each with one contact to its rail. Its layout is described in
``doc/template.rst``.

Size
----

The areas below are the ``area_um2`` figures of ``signoff run`` on this
commit. The kit's figures are the sizes in the LEF of sky130_fd_sc_hd, the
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
     - 3
     - 1.44
     - 5.861
     - sky130_fd_sc_hd__inv_1
     - 3.754

Timing and leakage
------------------

The figures below are entries of the committed Liberty files, which
``make`` wrote on the commit that added the characteriser
(``doc/characterisation.rst``). Delays, transitions and energy are taken at
an input transition of 0.2 ns. Leakage is taken at gmin 1e-15 S.

.. list-table:: hush__inv_1
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
   * - Capacitance of A (fF)
     - 4.45
     - 4.38
   * - Rise and fall delay into 5 fF (ps)
     - 129.2, 102.9
     - 157.6, 141.1
   * - Rise and fall delay into 40 fF (ps)
     - 395.1, 342.2
     - 518.5, 471.3
   * - Rise and fall transition into 40 fF (ps)
     - 448.7, 355.9
     - 627.5, 528.1
   * - Energy of a rise and a fall into 5 fF (fJ)
     - 34.05
     - 26.21
   * - Leakage with A low and A high (pW)
     - 11.84, 0.0314
     - 429.3, 11.28

With A low the nfet blocks the supply, and it leaks about 380 times more
than the pfet does with A high at tt_025C_3v30. conb_1 has no device that
blocks the supply, and its simulated leakage is below 0.001 pW in magnitude
at both corners, negative at tt_025C_3v30 (``doc/characterisation.rst``).

Comparison with the kit
-----------------------

The kit under PDK_ROOT holds no 3.3 V library, so the nearest cells are those
of sky130_fd_sc_hd, thin-oxide cells at 1.8 V, and the comparison is given for
scale only. ``python -m hush.compare`` on that commit printed the figures
below, interpolated in each library's own typical tables at an input
transition of 0.2 ns. The hush figures are at 3.3 V and those of the kit at
1.8 V, both at tt and 25 C.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - hush__inv_1
     - sky130_fd_sc_hd__inv_1
   * - Area (um2)
     - 5.861
     - 3.754
   * - Capacitance of A (fF)
     - 4.453
     - 2.302
   * - Rise and fall delay into 5 fF (ps)
     - 129.2, 102.9
     - 117.1, 77.71
   * - Rise and fall delay into 40 fF (ps)
     - 395.1, 342.2
     - 326.7, 219.8
   * - Energy of a rise and a fall into 5 fF (fJ)
     - 34.05
     - 5.269
   * - Leakage, mean of the two states (pW)
     - 5.935
     - 5.327

The thick-oxide inverter is 1.6 times the area of the kit's and 10% to 56%
slower, and it takes 6.5 times the energy of an edge. The square of the
supply alone accounts for a factor of 3.4 of that. Its mean leakage at 3.3 V is close to
that of the thin-oxide inverter at 1.8 V.
