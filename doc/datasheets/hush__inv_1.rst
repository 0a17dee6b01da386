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
     - 7.187 / 7.185
     - plain input
   * - Y
     - output
     -
     - at most 100 fF

Supply pins: VPWR (power), VGND (ground), VPB (n-well), VNB (p-well). Figures at tt_025C_3v30, from lib/hush__tt_025C_3v30.lib.

Figures at the five corners of the 3.3 V supply
-----------------------------------------------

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
     - 0.2411
     - 23.24
     - 70.4
     - 0.01153
     - 0.003487
   * - in the state
     - A=0
     - A=0
     - A=0
     - A=0
     - A=1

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
     - 0.163/0.155
     - 0.222/0.227
     - 0.126/0.101
     - 0.203/0.171
   * - 0.02 ns, 50 fF
     - 0.846/1.11
     - 1.2/1.61
     - 0.611/0.744
     - 0.992/1.25
   * - 10 us, 5 fF
     - 698/399
     - 375/452
     - -692/399
     - -367/453
   * - 10 us, 50 fF
     - 716/397
     - 401/451
     - -675/403
     - -342/458
   * - Energy (fJ), 0.02 ns, 5 fF
     - 64
     - 51.1
     - -19.2
     - -14.8
   * - Energy (fJ), 10 us, 5 fF
     - 195429
     - 110182
     - 195338
     - 110108

Delay/output transition in ns, and the internal energy of the output edge. The 50 fF figures are interpolated linearly between the grid's loads, as a timer does. From lib/hush__tt_025C_3v30.lib and lib/hush__ss_125C_3v00.lib, written by make views.

Size
----

4 sites, 1.92 um by 4.07 um, 7.814 um2, 2 transistors, from lef/hush__inv_1.lef and cdl/hush__inv_1.cdl.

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
     - 7.814
     - 0.4037
     - 7.186
     - 219.8
     - 176.5
     - 34.2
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
