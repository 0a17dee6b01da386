.. Written by python -m hush.datasheet (make datasheets) from the committed views and its own DC run. Do not edit.

hush__srlatch_n_1
=================

SR latch of two Schmitt NAND gates, with active-low set and reset inputs and buffered outputs. Schmitt pins: S_N and R_N.

.. list-table::
   :widths: 16 21 21 21 21

   * - S_N
     - 0
     - 1
     - 0
     - 1
   * - R_N
     - 1
     - 0
     - 0
     - 1
   * - Q
     - 1
     - 0
     - 0
     - held
   * - Q_N
     - 0
     - 1
     - 0
     - held
   * - Action
     - set
     - reset
     - not allowed
     - hold

S_N = R_N = 0 is not allowed. It gives Q = Q_N = 0, and the state after both inputs rise is not defined.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 30 48

   * - Pin
     - Direction
     - Capacitance rise / fall (fF)
     - Thresholds or load
   * - S_N
     - input
     - 7.652 / 11.1
     - Schmitt, Vth+ 2.093 V, Vth- 1.186 V
   * - R_N
     - input
     - 7.66 / 11.05
     - Schmitt, Vth+ 2.093 V, Vth- 1.186 V
   * - Q
     - output
     -
     - at most 100 fF
   * - Q_N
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
   * - S_N Vth+
     - 2.093 V, 63.41%
     - 1.901 V, 63.35%
     - 2.191 V, 60.85%
     - 2.043 V, 61.91%
     - 2.195 V, 66.51%
   * - S_N Vth-
     - 1.186 V, 35.95%
     - 1.108 V, 36.93%
     - 1.383 V, 38.41%
     - 1.073 V, 32.51%
     - 1.222 V, 37.03%
   * - S_N hysteresis
     - 0.9062 V, 27.46%
     - 0.7926 V, 26.42%
     - 0.8078 V, 22.44%
     - 0.9702 V, 29.40%
     - 0.9728 V, 29.48%
   * - R_N Vth+
     - 2.093 V, 63.41%
     - 1.901 V, 63.35%
     - 2.191 V, 60.85%
     - 2.043 V, 61.91%
     - 2.195 V, 66.51%
   * - R_N Vth-
     - 1.186 V, 35.95%
     - 1.108 V, 36.93%
     - 1.383 V, 38.41%
     - 1.073 V, 32.51%
     - 1.222 V, 37.03%
   * - R_N hysteresis
     - 0.9062 V, 27.46%
     - 0.7926 V, 26.42%
     - 0.8078 V, 22.44%
     - 0.9702 V, 29.40%
     - 0.9728 V, 29.48%
   * - Leakage (pA)
     - 0.6216
     - 86.63
     - 207.4
     - 0.07292
     - 0.0505
   * - in the state
     - S_N=1 R_N=1 Q=0
     - S_N=1 R_N=1 Q=1
     - S_N=1 R_N=1 Q=1
     - S_N=1 R_N=1 Q=0
     - S_N=1 R_N=1 Q=0

Thresholds are where the output crosses VDD/2 in a DC sweep up and down. Leakage is the supply current in the worst static state, at gmin 1e-15. From the DC run of python -m hush.datasheet on the netlist of signoff extract.

Timing and energy
-----------------

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10

   * - Input slew, load
     - S_N to Q rise, tt_025C_3v30
     - S_N to Q rise, ss_125C_3v00
     - S_N to Q_N fall, tt_025C_3v30
     - S_N to Q_N fall, ss_125C_3v00
     - R_N to Q fall, tt_025C_3v30
     - R_N to Q fall, ss_125C_3v00
     - R_N to Q_N rise, tt_025C_3v30
     - R_N to Q_N rise, ss_125C_3v00
   * - 0.02 ns, 5 fF
     - 1.92/0.366
     - 3/0.59
     - 1.2/0.312
     - 1.83/0.518
     - 1.19/0.312
     - 1.83/0.517
     - 1.91/0.366
     - 2.99/0.59
   * - 0.02 ns, 50 fF
     - 3.23/2.01
     - 4.97/3.03
     - 2.23/1.36
     - 3.57/2.36
     - 2.23/1.36
     - 3.56/2.36
     - 3.22/2.01
     - 4.96/3.03
   * - 10 us, 5 fF
     - 2372/0.391
     - 2222/0.633
     - 2371/0.569
     - 2221/0.902
     - 2372/0.565
     - 2221/0.903
     - 2372/0.391
     - 2222/0.633
   * - 10 us, 50 fF
     - 2373/2.03
     - 2224/3.05
     - 2373/1.44
     - 2223/2.47
     - 2373/1.44
     - 2223/2.47
     - 2373/2.03
     - 2224/3.05
   * - Energy (fJ), 0.02 ns, 5 fF
     - 260
     - 214
     - 260
     - 212
     - 260
     - 213
     - 260
     - 214
   * - Energy (fJ), 10 us, 5 fF
     - 149580
     - 85955
     - 149591
     - 85966
     - 149599
     - 85958
     - 149577
     - 85947

Delay/output transition in ns, and the internal energy of the output edge. The 50 fF figures are interpolated linearly between the grid's loads, as a timer does. From lib/hush__tt_025C_3v30.lib and lib/hush__ss_125C_3v00.lib, written by make views.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 17

   * - Least set pulse (ns)
     - tt_025C_3v30
     - ss_125C_3v00
     - ff_125C_3v60
     - sf_n40C_3v30
     - fs_n40C_3v30
   * - 0.02 ns
     - 1.129
     - 1.695
     - 1.102
     - 1.021
     - 0.9069
   * - 10 us
     - 4713
     - 4396
     - 3891
     - 5853
     - 4347

The least low pulse on S_N that sets the latch with 0.1 pF on each output, from signoff sim signoff/hush.toml srlatch_n_1_tran. A set pulse must outlast the entry of the coldest corner in use.

Size
----

36 sites, 17.28 um by 4.07 um, 70.33 um2, 20 transistors, from lef/hush__srlatch_n_1.lef and cdl/hush__srlatch_n_1.cdl. python -m hush.compare pairs no kit cell with it.

.. list-table::
   :widths: 46 54

   * - .. image:: hush__srlatch_n_1_vtc.svg
          :height: 1.11in

     - .. image:: hush__srlatch_n_1_layout.svg
          :height: 1.04in

Left, output against input at five corners, up solid and down dashed, with the bounds of 30% and 70%, from the DC run of python -m hush.datasheet. Right, Magic's GDS of mag/hush__srlatch_n_1.mag on the 0.48 um site grid.

Usage
-----

Drive S_N and R_N straight from a port or from another cell's output, never through a buffer, which would switch before the hysteresis acts. The platform keeps buffers off these nets with DONT_BUFFER_PORTS and set_dont_touch. Read lib/hush__tt_025C_3v30.lib, lib/hush__ss_125C_3v00.lib, lef/hushsite.lef and lef/hush__srlatch_n_1.lef.
