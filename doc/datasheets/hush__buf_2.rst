.. Written by python -m hush.datasheet (make datasheets) from the committed views and its own DC run. Do not edit.

hush__buf_2
===========

Plain buffer of double drive, the buffer that the resizer of the flow inserts. X = A.

.. list-table::
   :widths: 16 12 12

   * - A
     - 0
     - 1
   * - X
     - 0
     - 1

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
     - 3.625 / 3.624
     - plain input
   * - X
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
     - 0.8217
     - 53.31
     - 278.4
     - 0.09391
     - 0.01041
   * - in the state
     - A=0
     - A=1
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
     - A to X rise, tt_025C_3v30
     - A to X rise, ss_125C_3v00
     - A to X fall, tt_025C_3v30
     - A to X fall, ss_125C_3v00
   * - 0.02 ns, 5 fF
     - 0.345/0.116
     - 0.511/0.177
     - 0.399/0.106
     - 0.581/0.164
   * - 0.02 ns, 50 fF
     - 0.679/0.515
     - 0.992/0.748
     - 0.679/0.379
     - 1.01/0.602
   * - 10 us, 5 fF
     - -704/26
     - -403/31.6
     - 725/28
     - 431/34
   * - 10 us, 50 fF
     - -700/28.5
     - -398/35.4
     - 729/30.9
     - 436/37.9
   * - Energy (fJ), 0.02 ns, 5 fF
     - 94.4
     - 79.2
     - 127
     - 104
   * - Energy (fJ), 10 us, 5 fF
     - 269524
     - 149895
     - 269333
     - 149788

Delay/output transition in ns, and the internal energy of the output edge. The 50 fF figures are interpolated linearly between the grid's loads, as a timer does. From lib/hush__tt_025C_3v30.lib and lib/hush__ss_125C_3v00.lib, written by make views.

Size
----

8 sites, 3.84 um by 4.07 um, 15.63 um2, 4 transistors of 6 fingers, from lef/hush__buf_2.lef and cdl/hush__buf_2.cdl.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Cell
     - Area (um2)
     - Leakage, mean (pW)
     - A capacitance (fF)
     - A to X rise, 5 fF (ps)
     - A to X fall, 5 fF (ps)
     - A to X energy, rise + fall (fJ)
   * - hush__buf_2
     - 15.63
     - 2.479
     - 3.624
     - 393.8
     - 457.2
     - 217.7
   * - sky130_fd_sc_hd__buf_2, 1.8 V
     - 5.005
     - 3.934
     - 1.727
     - 148.8
     - 189.3
     - 25.71

For context only, the kit's cell of the same function from sky130_fd_sc_hd__tt_025C_1v80.lib, as python -m hush.compare prints it at a 0.2 ns slew.

.. list-table::
   :widths: 56 44

   * - .. image:: hush__buf_2_vtc.svg
          :height: 1.90in

     - .. image:: hush__buf_2_layout.svg
          :height: 1.78in

Left, the transfer curve at tt_025C_3v30, up and down, from the DC run of python -m hush.datasheet. Right, Magic's GDS of mag/hush__buf_2.mag on the 0.48 um site grid.

Usage
-----

Read lib/hush__tt_025C_3v30.lib, lib/hush__ss_125C_3v00.lib, lef/hushsite.lef and lef/hush__buf_2.lef.
