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
     - 3.606 / 3.605
     - plain input
   * - X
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
     - 2.138
     - 120.6
     - 698.3
     - 0.1458
     - 0.01071
   * - in the state
     - A=1
     - A=1
     - A=1
     - A=1
     - A=1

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
     - 0.263/0.0868
     - 0.386/0.132
     - 0.306/0.0857
     - 0.437/0.127
   * - 0.02 ns, 50 fF
     - 0.499/0.369
     - 0.725/0.535
     - 0.525/0.298
     - 0.755/0.445
   * - 10 us, 5 fF
     - -708/33.4
     - -409/40.5
     - 725/35.3
     - 430/42.5
   * - 10 us, 50 fF
     - -706/34.6
     - -405/42.3
     - 727/36.9
     - 433/44.7
   * - Energy (fJ), 0.02 ns, 5 fF
     - 76.4
     - 64.2
     - 114
     - 93.9
   * - Energy (fJ), 10 us, 5 fF
     - 290976
     - 163568
     - 290760
     - 163439

Delay/output transition in ns, and the internal energy of the output edge. The 50 fF figures are interpolated linearly between the grid's loads, as a timer does. From lib/hush__tt_025C_3v30.lib and lib/hush__ss_125C_3v00.lib, written by make views.

Size
----

7 sites, 3.36 um by 4.07 um, 13.68 um2, 4 transistors of 6 fingers, from lef/hush__buf_2.lef and cdl/hush__buf_2.cdl.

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
     - 13.68
     - 4.934
     - 3.606
     - 310.7
     - 364.1
     - 186.8
   * - sky130_fd_sc_hd__buf_2, 1.8 V
     - 5.005
     - 3.934
     - 1.727
     - 148.8
     - 189.3
     - 25.71

For context only, the kit's cell of the same function from sky130_fd_sc_hd__tt_025C_1v80.lib, as python -m hush.compare prints it at a 0.2 ns slew.

.. list-table::
   :widths: 58 42

   * - .. image:: hush__buf_2_vtc.svg
          :height: 1.90in

     - .. image:: hush__buf_2_layout.svg
          :height: 1.78in

Left, the transfer curve at tt_025C_3v30, up and down, from the DC run of python -m hush.datasheet. Right, Magic's GDS of mag/hush__buf_2.mag on the 0.48 um site grid.

Usage
-----

Read lib/hush__tt_025C_3v30.lib, lib/hush__ss_125C_3v00.lib, lef/hushsite.lef and lef/hush__buf_2.lef.
