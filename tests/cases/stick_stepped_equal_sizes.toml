[hush__case_2.MA]
w = 0.42
l = 0.5
fingers = 1

[hush__case_2.MB]
w = 0.42
l = 0.5
fingers = 1

[hush__case_2.MC]
w = 0.42
l = 0.5
fingers = 1

[hush__case_2.MD]
w = 0.42
l = 0.5
fingers = 1
