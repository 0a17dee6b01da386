.. Written by python -m hush.datasheet (make datasheets) from the committed views and its own DC run. Do not edit.

hush__schmitt_inv_1
===================

Schmitt-trigger inverter for slow or noisy inputs. Y = !A. Schmitt pin: A.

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
     - 9.566 / 9.498
     - Schmitt, Vth+ 2.1 V, Vth- 1.192 V
   * - Y
     - output
     -
     - at most 100 fF

Supply pins: VPWR (power), VGND (ground), VPB (n-well), VNB (p-well). Figures at tt_025C_3v30, from lib/hush__tt_025C_3v30.lib and the DC run of python -m hush.datasheet on the netlist of signoff extract.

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
   * - A Vth+
     - 2.1 V, 63.65%
     - 1.924 V, 64.13%
     - 2.208 V, 61.33%
     - 2.036 V, 61.71%
     - 2.207 V, 66.89%
   * - A Vth-
     - 1.192 V, 36.11%
     - 1.116 V, 37.21%
     - 1.395 V, 38.75%
     - 1.075 V, 32.57%
     - 1.225 V, 37.11%
   * - A hysteresis
     - 0.9088 V, 27.54%
     - 0.8076 V, 26.92%
     - 0.8128 V, 22.58%
     - 0.9616 V, 29.14%
     - 0.9827 V, 29.78%
   * - Leakage (pA)
     - 0.2088
     - 32.41
     - 71.08
     - 0.02477
     - 0.01706
   * - in the state
     - A=1
     - A=0
     - A=0
     - A=0
     - A=0

Thresholds are where the output crosses VDD/2 in a DC sweep up and down. Leakage is the supply current in the worst static state, at gmin 1e-15. From the DC run of python -m hush.datasheet on the netlist of signoff extract.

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
     - 0.47/0.393
     - 0.665/0.59
     - 0.344/0.268
     - 0.572/0.468
   * - 0.02 ns, 50 fF
     - 1.77/2.12
     - 2.56/3.13
     - 1.28/1.47
     - 2.17/2.56
   * - 10 us, 5 fF
     - 2335/1.5
     - 2161/2.34
     - 2296/0.887
     - 2384/1.65
   * - 10 us, 50 fF
     - 2374/7.83
     - 2216/12
     - 2334/4.72
     - 2439/8.65
   * - Energy (fJ), 0.02 ns, 5 fF
     - 118
     - 94.7
     - 16.4
     - 11.6
   * - Energy (fJ), 10 us, 5 fF
     - 231907
     - 132695
     - 313895
     - 151631

Delay/output transition in ns, and the internal energy of the output edge. The 50 fF figures are interpolated linearly between the grid's loads, as a timer does. From lib/hush__tt_025C_3v30.lib and lib/hush__ss_125C_3v00.lib, written by make views.

Size
----

10 sites, 4.8 um by 4.07 um, 19.54 um2, 6 transistors, from lef/hush__schmitt_inv_1.lef and cdl/hush__schmitt_inv_1.cdl.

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
   * - hush__schmitt_inv_1
     - 19.54
     - 0.668
     - 9.532
     - 525.7
     - 413.7
     - 130.7
   * - sky130_fd_sc_hd__inv_1, 1.8 V
     - 3.754
     - 5.327
     - 2.302
     - 117.1
     - 77.71
     - 5.269

For context only, the kit's cell of the same function from sky130_fd_sc_hd__tt_025C_1v80.lib, as python -m hush.compare prints it at a 0.2 ns slew.

.. list-table::
   :widths: 54 46

   * - .. image:: hush__schmitt_inv_1_vtc.svg
          :height: 1.90in

     - .. image:: hush__schmitt_inv_1_layout.svg
          :height: 1.78in

Left, output against input at five corners, up solid and down dashed, with the bounds of 30% and 70%, from the DC run of python -m hush.datasheet. Right, Magic's GDS of mag/hush__schmitt_inv_1.mag on the 0.48 um site grid.

Usage
-----

Drive A straight from a port or from another cell's output, never through a buffer, which would switch before the hysteresis acts. The platform keeps buffers off these nets with DONT_BUFFER_PORTS and set_dont_touch. Read lib/hush__tt_025C_3v30.lib, lib/hush__ss_125C_3v00.lib, lef/hushsite.lef and lef/hush__schmitt_inv_1.lef.
