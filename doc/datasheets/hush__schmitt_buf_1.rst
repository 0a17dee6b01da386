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
     - 7.6 / 7.527
     - Schmitt, Vth+ 2.085 V, Vth- 1.27 V
   * - X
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
     - 2.085 V, 63.17%
     - 1.9 V, 63.33%
     - 2.167 V, 60.19%
     - 2.03 V, 61.51%
     - 2.207 V, 66.87%
   * - A Vth-
     - 1.27 V, 38.49%
     - 1.198 V, 39.93%
     - 1.427 V, 39.63%
     - 1.134 V, 34.35%
     - 1.342 V, 40.67%
   * - A hysteresis
     - 0.8144 V, 24.68%
     - 0.702 V, 23.40%
     - 0.7402 V, 20.56%
     - 0.8963 V, 27.16%
     - 0.8646 V, 26.20%
   * - Leakage (pA)
     - 0.866
     - 75.73
     - 279.7
     - 0.08032
     - 0.02071
   * - in the state
     - A=1
     - A=1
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
     - A to X rise, tt_025C_3v30
     - A to X rise, ss_125C_3v00
     - A to X fall, tt_025C_3v30
     - A to X fall, ss_125C_3v00
   * - 0.02 ns, 5 fF
     - 0.455/0.156
     - 0.693/0.237
     - 0.683/0.16
     - 1.01/0.248
   * - 0.02 ns, 50 fF
     - 0.998/0.855
     - 1.46/1.23
     - 1.15/0.628
     - 1.71/0.975
   * - 10 us, 5 fF
     - 2213/0.214
     - 2248/0.344
     - 1939/0.331
     - 1704/0.52
   * - 10 us, 50 fF
     - 2214/0.886
     - 2248/1.3
     - 1940/0.795
     - 1705/1.24
   * - Energy (fJ), 0.02 ns, 5 fF
     - 87.7
     - 71.7
     - 163
     - 133
   * - Energy (fJ), 10 us, 5 fF
     - 555154
     - 279514
     - 293794
     - 166263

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
     - 2.703
     - 7.563
     - 529.2
     - 733.5
     - 251.7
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
