schmitt_inv_2 DC bench: thresholds of A and supply current in both static input states
.option gmin=1e-15

* the input is a share of the supply, so its level reads in percent of VDD
Vdd vpwr 0 {vdd}
Vshare share 0 dc 0 pwl(0 0 20u 1 22u 1 42u 0)
Ea a 0 share 0 {vdd}
Xdut vpwr 0 vpwr 0 a y hush__schmitt_inv_2
Bpct pct 0 v=100*v(share)
Bhalf half 0 v=v(y)/v(vpwr)

.control
* The thresholds come from a ramp of 20 us each way. Near each threshold the
* output lags the ramp, so each threshold reads a little past its DC level. A
* DC sweep of this bistable cell left the stable branch in ngspice's HSPICE
* compatibility mode, in which signoff runs the bench.
tran 2n 42u
meas tran a_vth_rise_pct find v(pct) when v(half)=0.5 fall=1
meas tran a_vth_fall_pct find v(pct) when v(half)=0.5 rise=1
let a_hysteresis_pct = a_vth_rise_pct - a_vth_fall_pct
print a_hysteresis_pct

* supply current with A held at each rail
alter Vshare dc=0
op
let idd_a_low_pa = -1e12 * i(Vdd)
print idd_a_low_pa

* each analysis makes a new current plot, so the first current is kept as a variable
set low_pa = $&idd_a_low_pa
alter Vshare dc=1
op
let idd_a_high_pa = -1e12 * i(Vdd)
let idd_max_pa = ($low_pa ge idd_a_high_pa) * $low_pa + ($low_pa lt idd_a_high_pa) * idd_a_high_pa
print idd_a_high_pa idd_max_pa
.endc
.end
