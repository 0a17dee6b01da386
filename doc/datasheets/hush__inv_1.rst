.. Written by python -m hush.datasheet (make datasheets) from the committed views and its own DC run. Do not edit.

hush__inv_1
===========

Plain inverter, the inverter that synthesis maps onto. Y = !A.

.. list-table::
   :widths: 16 12 12

   * - A
     - 0
     - 1
   * - Y
     - 1
     - 0

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 30 48

   * - Pin
     - Direction
     - Capacitance rise / fall (fF)
     - Thresholds or load
   * - A
     - input
     - 4.45 / 4.451
     - plain input
   * - Y
     - output
     -
     - at most 100 fF

Supply pins: VPWR (power), VGND (ground), VPB (n-well), VNB (p-well). Figures at tt_025C_3v30, from lib/hush__tt_025C_3v30.lib.

Figures at the five corners
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 17

   * - Figure
     - tt_025C_3v30
     - ss_125C_3v00
     - ff_125C_3v60
     - sf_n40C_3v30
     - fs_n40C_3v30
   * - Leakage (pA)
     - 3.587
     - 143.1
     - 1051
     - 0.358
     - 0.004483
   * - in the state
     - A=0
     - A=0
     - A=0
     - A=0
     - A=0

Leakage is the supply current in the worst static state, at gmin 1e-15. From the DC run of python -m hush.datasheet on the netlist of signoff extract.

Timing and energy
-----------------

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Input slew, load
     - A to Y rise, tt_025C_3v30
     - A to Y rise, ss_125C_3v00
     - A to Y fall, tt_025C_3v30
     - A to Y fall, ss_125C_3v00
   * - 0.02 ns, 5 fF
     - 0.0729/0.0745
     - 0.0991/0.105
     - 0.066/0.0585
     - 0.0934/0.0876
   * - 0.02 ns, 50 fF
     - 0.41/0.556
     - 0.561/0.777
     - 0.36/0.441
     - 0.512/0.654
   * - 10 us, 5 fF
     - 688/772
     - 397/814
     - -686/772
     - -395/814
   * - 10 us, 50 fF
     - 692/771
     - 403/814
     - -682/772
     - -389/815
   * - Energy (fJ), 0.02 ns, 5 fF
     - 41.2
     - 34.6
     - -8.25
     - -5.79
   * - Energy (fJ), 10 us, 5 fF
     - 578854
     - 318173
     - 578803
     - 318134

Delay/output transition in ns, and the internal energy of the output edge. The 50 fF figures are interpolated linearly between the grid's loads, as a timer does. From lib/hush__tt_025C_3v30.lib and lib/hush__ss_125C_3v00.lib, written by make views.

Size
----

3 sites, 1.44 um by 4.07 um, 5.861 um2, 2 transistors, from lef/hush__inv_1.lef and cdl/hush__inv_1.cdl.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Cell
     - Area (um2)
     - Leakage, mean (pW)
     - A capacitance (fF)
     - A to Y rise, 5 fF (ps)
     - A to Y fall, 5 fF (ps)
     - A to Y energy, rise + fall (fJ)
   * - hush__inv_1
     - 5.861
     - 5.935
     - 4.45
     - 129.2
     - 102.8
     - 34.04
   * - sky130_fd_sc_hd__inv_1, 1.8 V
     - 3.754
     - 5.327
     - 2.302
     - 117.1
     - 77.71
     - 5.269

For context only, the kit's cell of the same function from sky130_fd_sc_hd__tt_025C_1v80.lib, as python -m hush.compare prints it at a 0.2 ns slew.

.. list-table::
   :widths: 60 40

   * - .. image:: hush__inv_1_vtc.svg
          :height: 1.90in

     - .. image:: hush__inv_1_layout.svg
          :height: 1.78in

Left, the transfer curve at tt_025C_3v30, up and down, from the DC run of python -m hush.datasheet. Right, Magic's GDS of mag/hush__inv_1.mag on the 0.48 um site grid.

Usage
-----

Read lib/hush__tt_025C_3v30.lib, lib/hush__ss_125C_3v00.lib, lef/hushsite.lef and lef/hush__inv_1.lef.
