.. Written by python -m hush.datasheet (make datasheets) from the committed views and its own DC run. Do not edit.

hush__schmitt_inv_2
===================

Schmitt-trigger inverter of double drive. Y = !A. Schmitt pin: A.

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
     - 19.41 / 19.27
     - Schmitt, Vth+ 2.027 V, Vth- 1.192 V
   * - Y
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
     - 2.027 V, 61.41%
     - 1.856 V, 61.87%
     - 2.121 V, 58.91%
     - 1.97 V, 59.69%
     - 2.136 V, 64.73%
   * - A Vth-
     - 1.192 V, 36.11%
     - 1.116 V, 37.21%
     - 1.395 V, 38.75%
     - 1.075 V, 32.57%
     - 1.225 V, 37.11%
   * - A hysteresis
     - 0.8349 V, 25.30%
     - 0.7398 V, 24.66%
     - 0.7257 V, 20.16%
     - 0.8949 V, 27.12%
     - 0.9114 V, 27.62%
   * - Leakage (pA)
     - 0.392
     - 59.87
     - 137.2
     - 0.04971
     - 0.03439
   * - in the state
     - A=0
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
     - 0.389/0.291
     - 0.534/0.44
     - 0.291/0.198
     - 0.48/0.345
   * - 0.02 ns, 50 fF
     - 1.04/1.15
     - 1.5/1.71
     - 0.747/0.796
     - 1.26/1.38
   * - 10 us, 5 fF
     - 2332/1.1
     - 2156/1.73
     - 1919/0.736
     - 2002/1.38
   * - 10 us, 50 fF
     - 2355/4.34
     - 2189/6.71
     - 1941/2.92
     - 2033/5.44
   * - Energy (fJ), 0.02 ns, 5 fF
     - 232
     - 182
     - 25.1
     - 17.2
   * - Energy (fJ), 10 us, 5 fF
     - 463305
     - 265212
     - 542560
     - 263560

Delay/output transition in ns, and the internal energy of the output edge. The 50 fF figures are interpolated linearly between the grid's loads, as a timer does. From lib/hush__tt_025C_3v30.lib and lib/hush__ss_125C_3v00.lib, written by make views.

Size
----

19 sites, 9.12 um by 4.07 um, 37.12 um2, 6 transistors of 12 fingers, from lef/hush__schmitt_inv_2.lef and cdl/hush__schmitt_inv_2.cdl.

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
   * - hush__schmitt_inv_2
     - 37.12
     - 1.269
     - 19.34
     - 441.2
     - 353.4
     - 244.5
   * - sky130_fd_sc_hd__inv_2, 1.8 V
     - 3.754
     - 4.248
     - 4.459
     - 97.39
     - 52.19
     - 7.769

For context only, the kit's cell of the same function from sky130_fd_sc_hd__tt_025C_1v80.lib, as python -m hush.compare prints it at a 0.2 ns slew.

.. list-table::
   :widths: 44 56

   * - .. image:: hush__schmitt_inv_2_vtc.svg
          :height: 1.84in

     - .. image:: hush__schmitt_inv_2_layout.svg
          :height: 1.72in

Left, output against input at five corners, up solid and down dashed, with the bounds of 30% and 70%, from the DC run of python -m hush.datasheet. Right, Magic's GDS of mag/hush__schmitt_inv_2.mag on the 0.48 um site grid.

Usage
-----

Drive A straight from a port or from another cell's output, never through a buffer, which would switch before the hysteresis acts. The platform keeps buffers off these nets with DONT_BUFFER_PORTS and set_dont_touch. Read lib/hush__tt_025C_3v30.lib, lib/hush__ss_125C_3v00.lib, lef/hushsite.lef and lef/hush__schmitt_inv_2.lef.
