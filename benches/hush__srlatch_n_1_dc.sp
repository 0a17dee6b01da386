srlatch_n_1 DC bench: thresholds of S_N and R_N and supply current in the four static states
.option gmin=1e-15

* each input is a share of the supply, so its level reads in percent of VDD
Vdd vpwr 0 {vdd}
Vshare share 0 dc 0 pwl(0 0 20u 1 22u 1 42u 0)
Bpct pct 0 v=100*v(share)

* R_N held low, so the set half inverts S_N into sq and Q_N follows S_N
Es s_n_ramp 0 share 0 {vdd}
Xset vpwr 0 vpwr 0 s_n_ramp 0 set_q set_q_n hush__srlatch_n_1
Bset set_half 0 v=v(set_q_n)/v(vpwr)

* S_N held low, so the reset half inverts R_N into sqn and Q follows R_N
Er r_n_ramp 0 share 0 {vdd}
Xreset vpwr 0 vpwr 0 0 r_n_ramp reset_q reset_q_n hush__srlatch_n_1
Breset reset_half 0 v=v(reset_q)/v(vpwr)

* Two leakage copies, each with a supply and inputs of its own, store Q high
* and Q low. The copy that stores Q high later takes S_N low, and the other R_N low.
Vhigh high 0 {vdd}
Vhigh_s_n high_s_n_share 0 dc 1
Ehigh_s_n high_s_n 0 high_s_n_share 0 {vdd}
Ehigh_r_n high_r_n 0 high 0 1
Xhigh high 0 high 0 high_s_n high_r_n high_q high_q_n hush__srlatch_n_1
Vlow low 0 {vdd}
Elow_s_n low_s_n 0 low 0 1
Vlow_r_n low_r_n_share 0 dc 1
Elow_r_n low_r_n 0 low_r_n_share 0 {vdd}
Xlow low 0 low 0 low_s_n low_r_n low_q low_q_n hush__srlatch_n_1

* With both inputs high a plain operating point may land on the metastable
* point, and a .nodeset on sq and sqn alone failed at ss_125C_3v00, so each
* state is set in two steps. A short transient starts from a bias point in
* which .ic holds sq and sqn at opposite rails. The last levels of sq, sqn
* and the inner nodes of both halves then seed the .nodeset of the operating
* point, through the parameters seed_COPY_NODE.
.ic v(xhigh.sq)={vdd} v(xhigh.sqn)=0 v(xlow.sq)=0 v(xlow.sqn)={vdd}
.param seed_high_sq=0 seed_high_sqn=0 seed_high_set_sy=0 seed_high_set_sz=0 seed_high_set_sb=0
+ seed_high_reset_sy=0 seed_high_reset_sz=0 seed_high_reset_sb=0
.param seed_low_sq=0 seed_low_sqn=0 seed_low_set_sy=0 seed_low_set_sz=0 seed_low_set_sb=0
+ seed_low_reset_sy=0 seed_low_reset_sz=0 seed_low_reset_sb=0
.nodeset v(xhigh.sq)={seed_high_sq} v(xhigh.sqn)={seed_high_sqn} v(xhigh.set_sy)={seed_high_set_sy}
+ v(xhigh.set_sz)={seed_high_set_sz} v(xhigh.set_sb)={seed_high_set_sb} v(xhigh.reset_sy)={seed_high_reset_sy}
+ v(xhigh.reset_sz)={seed_high_reset_sz} v(xhigh.reset_sb)={seed_high_reset_sb}
.nodeset v(xlow.sq)={seed_low_sq} v(xlow.sqn)={seed_low_sqn} v(xlow.set_sy)={seed_low_set_sy}
+ v(xlow.set_sz)={seed_low_set_sz} v(xlow.set_sb)={seed_low_set_sb} v(xlow.reset_sy)={seed_low_reset_sy}
+ v(xlow.reset_sz)={seed_low_reset_sz} v(xlow.reset_sb)={seed_low_reset_sb}

.control
* A function's arguments must not share a name with a vector of the plot, and
* the deck has a node pct.
define stray(percent, rail) abs(percent - rail) gt 10

* stored states
tran 1n 1u
foreach copy high low
  foreach node sq sqn set_sy set_sz set_sb reset_sy reset_sz reset_sb
    let level = v(x{$copy}.{$node})[length(time) - 1]
    alterparam seed_{$copy}_{$node} = $&level
  end
end

* The seeds take effect when reset parses the deck again. reset keeps gmin,
* which is set on a netlist line.
reset
op
let idd_q_high_pa = -1e12 * i(Vhigh)
let sq_q_high_pct = 100 * v(xhigh.sq) / v(high)
let sqn_q_high_pct = 100 * v(xhigh.sqn) / v(high)
let idd_q_low_pa = -1e12 * i(Vlow)
let sq_q_low_pct = 100 * v(xlow.sq) / v(low)
let sqn_q_low_pct = 100 * v(xlow.sqn) / v(low)
print idd_q_high_pa sq_q_high_pct sqn_q_high_pct idd_q_low_pa sq_q_low_pct sqn_q_low_pct

* An operating point is kept only with sq and sqn within 10% of the rails that
* the state gives them and the supply current under 1 uA. Otherwise an error
* line is printed, which voids the run.
let rejected = stray(sq_q_high_pct, 100) + stray(sqn_q_high_pct, 0) + (idd_q_high_pa ge 1e6)
if rejected
  echo "Error: operating point rejected, stored state with Q high: sq $&sq_q_high_pct %, sqn $&sqn_q_high_pct %, $&idd_q_high_pa pA"
end
let rejected = stray(sq_q_low_pct, 0) + stray(sqn_q_low_pct, 100) + (idd_q_low_pa ge 1e6)
if rejected
  echo "Error: operating point rejected, stored state with Q low: sq $&sq_q_low_pct %, sqn $&sqn_q_low_pct %, $&idd_q_low_pa pA"
end

* each analysis makes a new current plot, so the earlier currents are kept as variables
set q_high_pa = $&idd_q_high_pa
set q_low_pa = $&idd_q_low_pa

* one input low
alter Vhigh_s_n dc=0
alter Vlow_r_n dc=0
op
let idd_s_n_low_pa = -1e12 * i(Vhigh)
let sq_s_n_low_pct = 100 * v(xhigh.sq) / v(high)
let sqn_s_n_low_pct = 100 * v(xhigh.sqn) / v(high)
let idd_r_n_low_pa = -1e12 * i(Vlow)
let sq_r_n_low_pct = 100 * v(xlow.sq) / v(low)
let sqn_r_n_low_pct = 100 * v(xlow.sqn) / v(low)
print idd_s_n_low_pa sq_s_n_low_pct sqn_s_n_low_pct idd_r_n_low_pa sq_r_n_low_pct sqn_r_n_low_pct
let rejected = stray(sq_s_n_low_pct, 100) + stray(sqn_s_n_low_pct, 0) + (idd_s_n_low_pa ge 1e6)
if rejected
  echo "Error: operating point rejected, S_N low: sq $&sq_s_n_low_pct %, sqn $&sqn_s_n_low_pct %, $&idd_s_n_low_pa pA"
end
let rejected = stray(sq_r_n_low_pct, 0) + stray(sqn_r_n_low_pct, 100) + (idd_r_n_low_pa ge 1e6)
if rejected
  echo "Error: operating point rejected, R_N low: sq $&sq_r_n_low_pct %, sqn $&sqn_r_n_low_pct %, $&idd_r_n_low_pa pA"
end

compose idd_states values $q_high_pa $q_low_pa $&idd_s_n_low_pa $&idd_r_n_low_pa
let idd_max_pa = vecmax(idd_states)
print idd_max_pa

* The thresholds come from a ramp of 20 us each way. Near each threshold the
* outputs lag the ramp, so each threshold reads a little past its DC level. A
* DC sweep of a Schmitt cell left the stable branch in ngspice's HSPICE
* compatibility mode, in which signoff runs the bench.
tran 2n 42u
meas tran s_n_vth_rise_pct find v(pct) when v(set_half)=0.5 rise=1
meas tran s_n_vth_fall_pct find v(pct) when v(set_half)=0.5 fall=1
meas tran r_n_vth_rise_pct find v(pct) when v(reset_half)=0.5 rise=1
meas tran r_n_vth_fall_pct find v(pct) when v(reset_half)=0.5 fall=1
let s_n_hysteresis_pct = s_n_vth_rise_pct - s_n_vth_fall_pct
let r_n_hysteresis_pct = r_n_vth_rise_pct - r_n_vth_fall_pct
print s_n_hysteresis_pct r_n_hysteresis_pct
.endc
.end
