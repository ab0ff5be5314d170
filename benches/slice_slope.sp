slice slope: bitline differential slope of nvslice against read currents and bitline C
* ------------------------------------------------------------------------------
* slice_slope.sp : differential slope against (I_erased - I_programmed) / C
* ------------------------------------------------------------------------------
*
* Cell A is erased (0 V) and cell B programmed (+0.1 V). Xdut reads freely
* with SAE low, and the slope of RBL_B - RBL is taken while RBL falls from
* 0.2 to 0.5 V below VDD. Xforce holds the same charges with its bitlines on
* sources. At 0.35 V below VDD they give the two read currents, and a 0.3 V
* ramp of one bitline, the other held, gives that bitline's C. The predicted
* slope is I_erased / C_RBL - I_programmed / C_RBL_B, which is
* (I_erased - I_programmed) / C for equal bitlines.
*
* The two slopes should agree within 15 %. The currents are taken at one
* bitline level and C over a 0.3 V ramp, and the bitlines also couple to each
* other through the input pair of the sense amplifier, which a ramp of one
* bitline sees in part only. The sources reach Xforce's bitlines by their
* inner net names, which the extracted netlist keeps from the schematic.

.include $ROOT/benches/charge_model.inc
.include $ROOT/benches/slice_drive.inc

.ic v(xforce.fga)={v0a} v(xforce.fgb)={v0b}

.param t_1  = 3n
.param t_2  = 4n
.param fa_0 = 1.55
.param fa_1 = 1.55
.param fb_0 = 1.55
.param fb_1 = 1.55

Xforce d q_force we we_b sg sg_b re sl cg pre_b sae cap set vdd 0 nvslice

* Bitlines of Xforce, at VDD while PRE_B is low
Vfa xforce.rbl   0 pwl(0 0 0.2n {vdd} {t_pre} {vdd} {t_pre + 0.1n} {fa_0} {t_1} {fa_0} {t_2} {fa_1} 100n {fa_1})
Vfb xforce.rbl_b 0 pwl(0 0 0.2n {vdd} {t_pre} {vdd} {t_pre + 0.1n} {fb_0} {t_1} {fb_0} {t_2} {fb_1} 100n {fb_1})

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Coupling ratio, both FGs at 0 V
* ------------------------------------------------------------------------------

let t_cg_now = @vtcg[dc]
let t_pre_now = @vtpre[dc]
let t_cg0_now = t_cg_now - 0.05e-9
let t_cg1_now = t_pre_now - 0.05e-9
set t_pre = $&t_pre_now
set t_cg0 = $&t_cg0_now
set t_cg1 = $&t_cg1_now
let t_first = t_pre_now + 0.3e-9
set t_first = $&t_first
tran 5p $t_first 0 5p uic
.include $ROOT/benches/charge_alpha.ctl
meas tran vdd_now find v(vdd) at=$t_cg1
let level_1 = vdd_now - 0.2
let level_2 = vdd_now - 0.5
let level_mid = vdd_now - 0.35
let level_hi = level_mid + 0.15
let level_lo = level_mid - 0.15
set level_1 = $&level_1
set level_2 = $&level_2
set level_mid = $&level_mid
set level_hi = $&level_hi
set level_lo = $&level_lo

* ------------------------------------------------------------------------------
* Free read and read currents
* ------------------------------------------------------------------------------

set dvth_a = 0
set dvth_b = 0.1
alterparam fa_0 = $level_mid
alterparam fa_1 = $level_mid
alterparam fb_0 = $level_mid
alterparam fb_1 = $level_mid
.include $ROOT/benches/charge_start.ctl
let t_read = $t_pre + 10e-9
set t_read = $&t_read
tran 5p $t_read 0 5p uic
meas tran t_start when v(xdut.rbl)=$level_1 fall=1 from=$t_pre
meas tran t_end when v(xdut.rbl)=$level_2 fall=1 from=$t_pre
let diff = v(xdut.rbl_b) - v(xdut.rbl)
meas tran diff_start find diff at=$&t_start
meas tran diff_end find diff at=$&t_end
let slope_sim = (diff_end - diff_start) / (t_end - t_start)
set slope_sim = $&slope_sim

* Averages over the middle 80 % of the span, clear of the ramp corners
let span = t_end - t_start
let from_now = t_start + 0.1 * span
let to_now = t_end - 0.1 * span
set t_1 = $&t_start
set t_2 = $&t_end
set t_from = $&from_now
set t_to = $&to_now
set ramp = $&span
meas tran i_erased_avg avg i(vfa) from=$t_from to=$t_to
meas tran i_programmed_avg avg i(vfb) from=$t_from to=$t_to
let i_erased = -i_erased_avg
let i_programmed = -i_programmed_avg
set i_erased = $&i_erased
set i_programmed = $&i_programmed

* ------------------------------------------------------------------------------
* Bitline capacitances
* ------------------------------------------------------------------------------

alterparam t_1 = $t_1
alterparam t_2 = $t_2
alterparam fa_0 = $level_hi
alterparam fa_1 = $level_lo
.include $ROOT/benches/charge_start.ctl
tran 5p $t_to 0 5p uic
meas tran i_ramp_a avg i(vfa) from=$t_from to=$t_to
let c_rbl = (i_ramp_a + $i_erased) * $ramp / 0.3
set c_rbl = $&c_rbl

alterparam fa_0 = $level_mid
alterparam fa_1 = $level_mid
alterparam fb_0 = $level_hi
alterparam fb_1 = $level_lo
.include $ROOT/benches/charge_start.ctl
tran 5p $t_to 0 5p uic
meas tran i_ramp_b avg i(vfb) from=$t_from to=$t_to
let c_rbl_b = (i_ramp_b + $i_programmed) * $ramp / 0.3

* ------------------------------------------------------------------------------
* Slopes
* ------------------------------------------------------------------------------

let slope_pred = $i_erased / $c_rbl - $i_programmed / c_rbl_b
let i_erased_ua = $i_erased * 1e6
let i_programmed_ua = $i_programmed * 1e6
let c_rbl_ff = $c_rbl * 1e15
let c_rbl_b_ff = c_rbl_b * 1e15
let slope_sim_mv_ns = $slope_sim * 1e-6
let slope_pred_mv_ns = slope_pred * 1e-6
let slope_ratio = $slope_sim / slope_pred
echo "i_erased_ua = $&i_erased_ua"
echo "i_programmed_ua = $&i_programmed_ua"
echo "c_rbl_ff = $&c_rbl_ff"
echo "c_rbl_b_ff = $&c_rbl_b_ff"
echo "slope_sim_mv_ns = $&slope_sim_mv_ns"
echo "slope_pred_mv_ns = $&slope_pred_mv_ns"
echo "slope_ratio = $&slope_ratio"
.endc
.end
