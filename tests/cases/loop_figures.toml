# Figures of a feasible point at the ten corners, for the tests of the
# loop's judgement. They are those of the library point in loop runs,
# rounded: the 3.3 V corners from a run at five corners, and the 5.0 V
# corners from a later run at ten.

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

[tt_025C_5v00]
vth_rise_pct = 61.13
vth_fall_pct = 35.02
hysteresis_pct = 26.11
tpd_5f_ns = 0.6266
tpd_50f_ns = 0.9917
energy_fj = 967.3
idd_low_pa = 2.5
idd_high_pa = 2.652
idd_low_bench_pa = 2.532
idd_high_bench_pa = 2.683

[ss_125C_4v50]
vth_rise_pct = 61.57
vth_fall_pct = 36.25
hysteresis_pct = 25.32
tpd_5f_ns = 0.7835
tpd_50f_ns = 1.295
energy_fj = 679.7
idd_low_pa = 99.87
idd_high_pa = 136.1
idd_low_bench_pa = 99.89
idd_high_bench_pa = 136.2

[ff_125C_5v50]
vth_rise_pct = 58.89
vth_fall_pct = 35.34
hysteresis_pct = 23.55
tpd_5f_ns = 0.6295
tpd_50f_ns = 1.004
energy_fj = 1247
idd_low_pa = 707.1
idd_high_pa = 944.8
idd_low_bench_pa = 707.1
idd_high_bench_pa = 944.8

[sf_n40C_5v00]
vth_rise_pct = 60.31
vth_fall_pct = 32.41
hysteresis_pct = 27.9
tpd_5f_ns = 0.59
tpd_50f_ns = 0.907
energy_fj = 1013
idd_low_pa = 0.7042
idd_high_pa = 0.2743
idd_low_bench_pa = 0.7363
idd_high_bench_pa = 0.3052

[fs_n40C_5v00]
vth_rise_pct = 63.62
vth_fall_pct = 36.91
hysteresis_pct = 26.71
tpd_5f_ns = 0.5692
tpd_50f_ns = 0.9066
energy_fj = 993.5
idd_low_pa = 0.4982
idd_high_pa = 0.1101
idd_low_bench_pa = 0.5297
idd_high_bench_pa = 0.1414
