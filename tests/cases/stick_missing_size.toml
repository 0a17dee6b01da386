[hush__inv_1.MN]
w = 0.75
l = 0.5
fingers = 1
