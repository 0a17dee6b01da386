# Sizes of hush__inv_1 with a pull-down nfet MN under the 0.5 um minimum length.

[hush__inv_1.MN]
w = 0.75
l = 0.35
fingers = 1

[hush__inv_1.MP]
w = 1.5
l = 0.5
fingers = 1
