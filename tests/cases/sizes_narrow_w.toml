# Sizes of hush__inv_1 with MN just under the 0.42 um smallest width and MP
# exactly at it.

[hush__inv_1.MN]
w = 0.415
l = 0.5
fingers = 1

[hush__inv_1.MP]
w = 0.42
l = 0.5
fingers = 1
