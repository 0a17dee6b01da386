.. Written by python -m hush.datasheet (make datasheets) from the committed views and its own DC run. Do not edit.

hush__schmitt_nand2_1
=====================

Two-input NAND with a Schmitt input A and a plain input B. Y = !(A & B). Schmitt pin: A.

.. list-table::
   :widths: 16 12 12 12 12

   * - A
     - 0
     - 0
     - 1
     - 1
   * - B
     - 0
     - 1
     - 0
     - 1
   * - Y
     - 1
     - 1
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
     - 11.06 / 10.99
     - Schmitt, Vth+ 2.093 V, Vth- 1.186 V
   * - B
     - input
     - 5.613 / 5.575
     - plain input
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
     - 2.093 V, 63.41%
     - 1.9 V, 63.35%
     - 2.191 V, 60.85%
     - 2.043 V, 61.91%
     - 2.195 V, 66.51%
   * - A Vth-
     - 1.186 V, 35.95%
     - 1.108 V, 36.93%
     - 1.383 V, 38.41%
     - 1.073 V, 32.51%
     - 1.222 V, 37.03%
   * - A hysteresis
     - 0.9062 V, 27.46%
     - 0.7926 V, 26.42%
     - 0.8078 V, 22.44%
     - 0.9702 V, 29.40%
     - 0.9728 V, 29.48%
   * - Leakage (pA)
     - 0.2431
     - 51.78
     - 96.24
     - 0.03041
     - 0.02297
   * - in the state
     - A=1 B=0
     - A=1 B=0
     - A=1 B=0
     - A=1 B=0
     - A=1 B=0

Thresholds are where the output crosses VDD/2 in a DC sweep up and down. Leakage is the supply current in the worst static state, at gmin 1e-15. From the DC run of python -m hush.datasheet on the netlist of signoff extract.

Timing and energy
-----------------

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10

   * - Input slew, load
     - A to Y rise, tt_025C_3v30
     - A to Y rise, ss_125C_3v00
     - A to Y fall, tt_025C_3v30
     - A to Y fall, ss_125C_3v00
     - B to Y rise, tt_025C_3v30
     - B to Y rise, ss_125C_3v00
     - B to Y fall, tt_025C_3v30
     - B to Y fall, ss_125C_3v00
   * - 0.02 ns, 5 fF
     - 0.651/0.558
     - 0.928/0.847
     - 0.483/0.403
     - 0.825/0.718
     - 0.658/0.707
     - 0.97/1.07
     - 0.425/0.418
     - 0.744/0.74
   * - 0.02 ns, 50 fF
     - 2.23/2.7
     - 3.28/4.04
     - 1.61/1.94
     - 2.8/3.42
     - 2.25/2.96
     - 3.32/4.44
     - 1.56/1.95
     - 2.74/3.44
   * - 10 us, 5 fF
     - 2366/2.06
     - 2213/3.23
     - 2261/1.11
     - 2261/2.11
     - 1657/385
     - 1457/441
     - -1635/388
     - -1423/445
   * - 10 us, 50 fF
     - 2407/9.84
     - 2270/15.2
     - 2302/5.37
     - 2320/9.98
     - 1686/384
     - 1498/441
     - -1605/394
     - -1381/456
   * - Energy (fJ), 0.02 ns, 5 fF
     - 137
     - 109
     - 5.91
     - 3.16
     - 106
     - 88.1
     - 21.2
     - 18.6
   * - Energy (fJ), 10 us, 5 fF
     - 159242
     - 91791
     - 244787
     - 114358
     - 127739
     - 70203
     - 127622
     - 70112

Delay/output transition in ns, and the internal energy of the output edge. The 50 fF figures are interpolated linearly between the grid's loads, as a timer does. From lib/hush__tt_025C_3v30.lib and lib/hush__ss_125C_3v00.lib, written by make views.

Size
----

15 sites, 7.2 um by 4.07 um, 29.3 um2, 8 transistors, from lef/hush__schmitt_nand2_1.lef and cdl/hush__schmitt_nand2_1.cdl.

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
   * - hush__schmitt_nand2_1
     - 29.3
     - 0.6107
     - 11.03
     - 705.4
     - 556.3
     - 142.1
   * - sky130_fd_sc_hd__nand2_1, 1.8 V
     - 3.754
     - 2.118
     - 2.315
     - 127.9
     - 93.07
     - 5.101

For context only, the kit's cell of the same function from sky130_fd_sc_hd__tt_025C_1v80.lib, as python -m hush.compare prints it at a 0.2 ns slew.

.. list-table::
   :widths: 48 52

   * - .. image:: hush__schmitt_nand2_1_vtc.svg
          :height: 1.90in

     - .. image:: hush__schmitt_nand2_1_layout.svg
          :height: 1.78in

Left, output against input at five corners, up solid and down dashed, with the bounds of 30% and 70%, from the DC run of python -m hush.datasheet. Right, Magic's GDS of mag/hush__schmitt_nand2_1.mag on the 0.48 um site grid.

Usage
-----

Drive A straight from a port or from another cell's output, never through a buffer, which would switch before the hysteresis acts. The platform keeps buffers off these nets with DONT_BUFFER_PORTS and set_dont_touch. Read lib/hush__tt_025C_3v30.lib, lib/hush__ss_125C_3v00.lib, lef/hushsite.lef and lef/hush__schmitt_nand2_1.lef.
