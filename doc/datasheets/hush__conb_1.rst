.. Written by python -m hush.datasheet (make datasheets) from the committed views and its own DC run. Do not edit.

hush__conb_1
============

Constant tie. HI is held at VPWR and LO at VGND by devices, so that no gate of the block is tied to a rail. HI = 1, LO = 0.

.. list-table::
   :widths: 16 12

   * - HI
     - 1
   * - LO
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
   * - HI
     - output
     -
     - tie output
   * - LO
     - output
     -
     - tie output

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
     - -1.648e-05
     - 5.334e-05
     - -1.301e-05
     - 1.041e-05
     - 1.041e-05
   * - in the state
     - no inputs
     - no inputs
     - no inputs
     - no inputs
     - no inputs

Leakage is the supply current in the worst static state, at gmin 1e-15. From the DC run of python -m hush.datasheet on the netlist of signoff extract.

Timing and energy
-----------------

The cell has no timing arcs.

Size
----

5 sites, 2.4 um by 4.07 um, 9.768 um2, 3 transistors, from lef/hush__conb_1.lef and cdl/hush__conb_1.cdl.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Cell
     - Area (um2)
     - Leakage, mean (pW)
   * - hush__conb_1
     - 9.768
     - -0.0001488
   * - sky130_fd_sc_hd__conb_1, 1.8 V
     - 3.754
     - 3.24

For context only, the kit's cell of the same function from sky130_fd_sc_hd__tt_025C_1v80.lib, as python -m hush.compare prints it at a 0.2 ns slew.

.. list-table::
   :widths: 60 40

   * - .. image:: hush__conb_1_vtc.svg
          :height: 1.90in

     - .. image:: hush__conb_1_layout.svg
          :height: 1.78in

Left, the outputs against the supply as it ramps at tt_025C_3v30, from the DC run of python -m hush.datasheet. Right, Magic's GDS of mag/hush__conb_1.mag on the 0.48 um site grid.

Usage
-----

Read lib/hush__tt_025C_3v30.lib, lib/hush__ss_125C_3v00.lib, lef/hushsite.lef and lef/hush__conb_1.lef.
