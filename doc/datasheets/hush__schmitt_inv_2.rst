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
     - 18.89 / 18.76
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
     - 0.4175
     - 51.77
     - 129.1
     - 0.0494
     - 0.03432
   * - in the state
     - A=1
     - A=0
     - A=0
     - A=0
     - A=1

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
     - 0.385/0.281
     - 0.534/0.424
     - 0.286/0.192
     - 0.471/0.334
   * - 0.02 ns, 50 fF
     - 1.04/1.14
     - 1.49/1.69
     - 0.749/0.791
     - 1.26/1.37
   * - 10 us, 5 fF
     - 2332/1.06
     - 2156/1.67
     - 2293/0.63
     - 2379/1.17
   * - 10 us, 50 fF
     - 2355/4.29
     - 2188/6.61
     - 2315/2.56
     - 2411/4.71
   * - Energy (fJ), 0.02 ns, 5 fF
     - 230
     - 182
     - 26.2
     - 18.1
   * - Energy (fJ), 10 us, 5 fF
     - 463308
     - 264990
     - 626983
     - 302739

Delay/output transition in ns, and the internal energy of the output edge. The 50 fF figures are interpolated linearly between the grid's loads, as a timer does. From lib/hush__tt_025C_3v30.lib and lib/hush__ss_125C_3v00.lib, written by make views.

Size
----

17 sites, 8.16 um by 4.07 um, 33.21 um2, 6 transistors of 12 fingers, from lef/hush__schmitt_inv_2.lef and cdl/hush__schmitt_inv_2.cdl.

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
     - 33.21
     - 1.335
     - 18.82
     - 435.4
     - 347.8
     - 241.7
   * - sky130_fd_sc_hd__inv_2, 1.8 V
     - 3.754
     - 4.248
     - 4.459
     - 97.39
     - 52.19
     - 7.769

For context only, the kit's cell of the same function from sky130_fd_sc_hd__tt_025C_1v80.lib, as python -m hush.compare prints it at a 0.2 ns slew.

.. list-table::
   :widths: 46 54

   * - .. image:: hush__schmitt_inv_2_vtc.svg
          :height: 1.90in

     - .. image:: hush__schmitt_inv_2_layout.svg
          :height: 1.78in

Left, output against input at five corners, up solid and down dashed, with the bounds of 30% and 70%, from the DC run of python -m hush.datasheet. Right, Magic's GDS of mag/hush__schmitt_inv_2.mag on the 0.48 um site grid.

Usage
-----

Drive A straight from a port or from another cell's output, never through a buffer, which would switch before the hysteresis acts. The platform keeps buffers off these nets with DONT_BUFFER_PORTS and set_dont_touch. Read lib/hush__tt_025C_3v30.lib, lib/hush__ss_125C_3v00.lib, lef/hushsite.lef and lef/hush__schmitt_inv_2.lef.
