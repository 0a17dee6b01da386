# Figures of a feasible point at the five corners, for the tests of the
# loop's judgement. They are those of the library point in a loop run,
# rounded.

width_um = 5.28

[tt_025C_3v30]
vth_rise_pct = 63.29
vth_fall_pct = 35.05
hysteresis_pct = 28.24
tpd_5f_ns = 0.8116
tpd_50f_ns = 1.301
energy_fj = 327.4
idd_low_pa = 1.33
idd_high_pa = 1.596
idd_low_bench_pa = 1.35
idd_high_bench_pa = 1.616

[ss_125C_3v00]
vth_rise_pct = 63.58
vth_fall_pct = 36.25
hysteresis_pct = 27.33
tpd_5f_ns = 1.065
tpd_50f_ns = 1.786
energy_fj = 244.1
idd_low_pa = 77.03
idd_high_pa = 103.1
idd_low_bench_pa = 77.05
idd_high_bench_pa = 103.1

[ff_125C_3v60]
vth_rise_pct = 60.57
vth_fall_pct = 35.87
hysteresis_pct = 24.69
tpd_5f_ns = 0.7879
tpd_50f_ns = 1.282
energy_fj = 425.9
idd_low_pa = 462.1
idd_high_pa = 515
idd_low_bench_pa = 462.1
idd_high_bench_pa = 515

[sf_n40C_3v30]
vth_rise_pct = 61.55
vth_fall_pct = 31.47
hysteresis_pct = 30.08
tpd_5f_ns = 0.7643
tpd_50f_ns = 1.179
energy_fj = 339.7
idd_low_pa = 0.1334
idd_high_pa = 0.1017
idd_low_bench_pa = 0.154
idd_high_bench_pa = 0.1213

[fs_n40C_3v30]
vth_rise_pct = 66.75
vth_fall_pct = 37.06
hysteresis_pct = 29.69
tpd_5f_ns = 0.7342
tpd_50f_ns = 1.19
energy_fj = 327.9
idd_low_pa = 0.000798
idd_high_pa = 0.0009298
idd_low_bench_pa = 0.02122
idd_high_bench_pa = 0.02117
