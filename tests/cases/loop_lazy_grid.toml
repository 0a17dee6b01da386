# Made-up points of hush__schmitt_buf_1 for the tests of the screening and
# the front rounds. Each point takes the figures of tests/cases/loop_figures.toml
# at every corner, with the figures of its `set` table in their place.
# Leakage is changed in the worse state (A high, above the 1.33 pA of A low)
# at tt_025C_3v30, at both gmins, so each point's gmin share is 0.02 pA.

# the least leakage, failing only at fs_n40C_5v00, which no screening runs
[[point]]
name = "least_fails_late"
[point.set]
"tt_025C_3v30.idd_high_pa" = 1.40
"tt_025C_3v30.idd_high_bench_pa" = 1.42
"fs_n40C_5v00.vth_rise_pct" = 70.4

# within the share of the next, and slower at ss_125C_3v00
[[point]]
name = "second"
[point.set]
"tt_025C_3v30.idd_high_pa" = 1.50
"tt_025C_3v30.idd_high_bench_pa" = 1.52
"ss_125C_3v00.tpd_50f_ns" = 1.9

[[point]]
name = "second_tie"
[point.set]
"tt_025C_3v30.idd_high_pa" = 1.51
"tt_025C_3v30.idd_high_bench_pa" = 1.53
"ss_125C_3v00.tpd_50f_ns" = 1.7

# fast at the screening corners and slow at ss_125C_4v50, which no screening runs
[[point]]
name = "fast_until_4v50"
[point.set]
"tt_025C_3v30.idd_high_pa" = 3.0
"tt_025C_3v30.idd_high_bench_pa" = 3.02
"tt_025C_3v30.tpd_50f_ns" = 1.0
"ff_125C_5v50.tpd_50f_ns" = 1.0
"sf_n40C_3v30.tpd_50f_ns" = 1.0
"ss_125C_3v00.tpd_50f_ns" = 1.0
"ss_125C_4v50.tpd_50f_ns" = 1.9

# kept off the first front by the lower bound of the point above
[[point]]
name = "hidden"
[point.set]
"tt_025C_3v30.idd_high_pa" = 3.0
"tt_025C_3v30.idd_high_bench_pa" = 3.02
"ss_125C_3v00.tpd_50f_ns" = 1.5

# failing hysteresis at the first screening corner
[[point]]
name = "fails_screening"
[point.set]
"ff_125C_5v50.hysteresis_pct" = 19.5

# dominated by second_tie
[[point]]
name = "dominated"
[point.set]
"tt_025C_3v30.idd_high_pa" = 2.5
"tt_025C_3v30.idd_high_bench_pa" = 2.52

# one site over the cap of 11 sites
[[point]]
name = "over_cap"
sites = 12
[point.set]
