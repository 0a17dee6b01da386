# A grid of four points of hush__schmitt_buf_1 for the resume test. Only the
# first fits 11 sites. The stick file refuses the next two, whose M5 and M1
# share a gate at unequal lengths, and the last is one site over the cap.

[settings]
ranked_gmin = 1e-18
bench_gmin = 1e-15

[cells]
hush__schmitt_buf_1 = "signoff/hush.limits.toml"

[limits."signoff/hush.limits.toml"]
objective_corner = "tt_025C_3v30"
delay_corner = "ss_125C_3v00"
threshold_ramp_s = 20e-6
screening_corners = ["ff_125C_5v50", "sf_n40C_3v30", "ss_125C_3v00"]
report_corners = []

[grid.hush__schmitt_buf_1]
M1 = { w = [1.07], l = [0.65, 1.2] }
M2 = { w = [0.64], length_of = "M4" }
M3 = { w = [0.64], length_of = "M6" }
M4 = { w = [0.55], l = [0.5] }
M5 = { w = [0.55], length_of = "M1" }
M6 = { w = [0.78], l = [0.65] }
MN7 = { w = [0.6, 0.72], l = [0.62] }
MP7 = { like = "MN7", ratio = 1.78 }
