.. Written by python -m hush.datasheet (make datasheets) from the committed views and its own DC run. Do not edit.

hush__tap_1
===========

Well and substrate tie. The flow places it between row cells, and it has no transistors.

Pins
----

Supply pins: VPWR (power), VGND (ground).

Figures at the five corners of the 3.3 V supply
-----------------------------------------------

The cell has no transistors, so it has no thresholds and draws no current.

Timing and energy
-----------------

The cell has no timing arcs.

Size
----

2 sites, 0.96 um by 4.07 um, 3.907 um2, 0 transistors, from lef/hush__tap_1.lef and cdl/hush__tap_1.cdl. python -m hush.compare pairs no kit cell with it.

.. figure:: hush__tap_1_layout.svg
   :height: 1.78in

   Magic's GDS of mag/hush__tap_1.mag on the 0.48 um site grid.

Usage
-----

Read lib/hush__tt_025C_3v30.lib, lib/hush__ss_125C_3v00.lib, lef/hushsite.lef and lef/hush__tap_1.lef.
