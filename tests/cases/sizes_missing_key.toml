# Sizes of hush__inv_1 whose pull-up pfet MP lacks its gate length.

[hush__inv_1.MN]
w = 0.75
l = 0.5
fingers = 1

[hush__inv_1.MP]
w = 1.5
fingers = 1
