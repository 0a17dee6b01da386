.. Written by python -m hush.datasheet (make datasheets) from the committed views and its own DC run. Do not edit.

hush__schmitt_buf_1
===================

Schmitt-trigger buffer for slow or noisy inputs. X = A. Schmitt pin: A.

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
     - 7.341 / 7.29
     - Schmitt, Vth+ 2.024 V, Vth- 1.176 V
   * - X
     - output
     -
     - at most 100 fF

Supply pins: VPWR (power), VGND (ground), VPB (n-well), VNB (p-well). Figures at tt_025C_3v30, from lib/hush__tt_025C_3v30.lib and the DC run of python -m hush.datasheet on the netlist of signoff extract.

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
   * - A Vth+
     - 2.024 V, 61.33%
     - 1.855 V, 61.85%
     - 2.109 V, 58.57%
     - 1.964 V, 59.53%
     - 2.139 V, 64.81%
   * - A Vth-
     - 1.176 V, 35.63%
     - 1.109 V, 36.95%
     - 1.323 V, 36.75%
     - 1.052 V, 31.89%
     - 1.241 V, 37.61%
   * - A hysteresis
     - 0.8481 V, 25.70%
     - 0.747 V, 24.90%
     - 0.7855 V, 21.82%
     - 0.9121 V, 27.64%
     - 0.8976 V, 27.20%
   * - Leakage (pA)
     - 1.498
     - 89.52
     - 494.8
     - 0.1541
     - 0.0213
   * - in the state
     - A=1
     - A=1
     - A=1
     - A=0
     - A=1

Thresholds are where the output crosses VDD/2 in a DC sweep up and down. Leakage is the supply current in the worst static state, at gmin 1e-15. From the DC run of python -m hush.datasheet on the netlist of signoff extract.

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
     - 0.363/0.164
     - 0.549/0.245
     - 0.526/0.146
     - 0.769/0.226
   * - 0.02 ns, 50 fF
     - 1.08/1.18
     - 1.56/1.7
     - 1.07/0.777
     - 1.59/1.2
   * - 10 us, 5 fF
     - 1901/0.204
     - 1994/0.323
     - 2409/0.246
     - 2195/0.38
   * - 10 us, 50 fF
     - 1902/1.19
     - 1995/1.73
     - 2409/0.836
     - 2196/1.3
   * - Energy (fJ), 0.02 ns, 5 fF
     - 51.2
     - 41.9
     - 140
     - 113
   * - Energy (fJ), 10 us, 5 fF
     - 564872
     - 285873
     - 393627
     - 222246

Delay/output transition in ns, and the internal energy of the output edge. The 50 fF figures are interpolated linearly between the grid's loads, as a timer does. From lib/hush__tt_025C_3v30.lib and lib/hush__ss_125C_3v00.lib, written by make views.

Size
----

11 sites, 5.28 um by 4.07 um, 21.49 um2, 8 transistors, from lef/hush__schmitt_buf_1.lef and cdl/hush__schmitt_buf_1.cdl.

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
   * - hush__schmitt_buf_1
     - 21.49
     - 4.71
     - 7.316
     - 439.5
     - 572.7
     - 195.5
   * - sky130_fd_sc_hd__buf_1, 1.8 V
     - 3.754
     - 1.181
     - 2.103
     - 130.6
     - 158
     - 15.62

For context only, the kit's cell of the same function from sky130_fd_sc_hd__tt_025C_1v80.lib, as python -m hush.compare prints it at a 0.2 ns slew.

.. list-table::
   :widths: 52 48

   * - .. image:: hush__schmitt_buf_1_vtc.svg
          :height: 1.90in

     - .. image:: hush__schmitt_buf_1_layout.svg
          :height: 1.78in

Left, output against input at five corners, up solid and down dashed, with the bounds of 30% and 70%, from the DC run of python -m hush.datasheet. Right, Magic's GDS of mag/hush__schmitt_buf_1.mag on the 0.48 um site grid.

Usage
-----

Drive A straight from a port or from another cell's output, never through a buffer, which would switch before the hysteresis acts. The platform keeps buffers off these nets with DONT_BUFFER_PORTS and set_dont_touch. Read lib/hush__tt_025C_3v30.lib, lib/hush__ss_125C_3v00.lib, lef/hushsite.lef and lef/hush__schmitt_buf_1.lef.
