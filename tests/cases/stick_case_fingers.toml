[hush__case_1.MA]
w = 0.42
l = 0.5
fingers = 2

[hush__case_1.MB]
w = 0.42
l = 0.5
fingers = 1

[hush__case_1.MC]
w = 0.84
l = 0.5
fingers = 1

[hush__case_1.MD]
w = 0.84
l = 0.5
fingers = 1
