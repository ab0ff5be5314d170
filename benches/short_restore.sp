short_restore: nvreg8 restore of 55 with a 5 ns RE, for the model replay, one corner
* ------------------------------------------------------------------------------
* short_restore.sp : nvreg8 restore with RE shorter than the datasheet's
* ------------------------------------------------------------------------------
*
* The restore of restore.sp, with RE high for 5 ns in place of 14 ns. The
* first transient starts every FG at 0 V and gives each cell's coupling ratio
* from the CG step; the second starts the FGs at the charge model's values of
* 55 (register_start.ctl) and restores once through the ports alone.
*
* Each Q is taken 4 ns after RE falls and must lie within 10 % of a rail. The
* deck then writes short_restore_steps.txt into the run folder: a store of 55
* and this restore, with the widths of SET and RE in ns and the Q that the
* register gave, for scripts/verilog_check.py to replay on the Verilog model.
* The restore's RE is shorter than the minimum that the datasheet states, so
* the line lets the model read x; a 0 or 1 of the model must equal the
* register's Q. A Q that has not settled writes no file, and the replay
* then fails for want of it.

.include $ROOT/benches/register_charge.inc

* Restore sequence, as restore.sp but for re_len
.param t_set   = 4.5n
.param set_len = 2.5n
.param t_cg    = {t_set + set_len + 0.5n}
.param cg_edge = 0.2n
.param t_re    = {t_cg + cg_edge + 1n}
.param re_len  = 5n
.param t_hold  = 4n
.param t_edge  = 50p
.param t_end   = {t_re + re_len + t_edge + t_hold}
.param t_max   = 100p

* Times for the control section
.csparam t_cg_on   = {t_cg}
.csparam t_re_on   = {t_re + t_edge / 2}
.csparam t_read    = {t_end}
.csparam t_stop    = {t_end + 0.1n}
.csparam t_step    = {t_max}
.csparam set_ns    = {set_len * 1e9}
.csparam re_ns     = {re_len * 1e9}

Xdut d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 set re we erase cg sl vdd 0 nvreg8

* Supplies and ports
Vvdd vdd   0 pwl(0 0 0.2n {vdd})
Vd0  d0    0 0
Vd1  d1    0 0
Vd2  d2    0 0
Vd3  d3    0 0
Vd4  d4    0 0
Vd5  d5    0 0
Vd6  d6    0 0
Vd7  d7    0 0
Vwe  we    0 0
Ver  erase 0 0
Vsl  sl    0 0
Vset set   0 pwl(0 0 {t_set} 0 {t_set + t_edge} {vdd} {t_set + set_len} {vdd} {t_set + set_len + t_edge} 0)
Vcg  cg    0 pwl(0 0 {t_cg} 0 {t_cg + cg_edge} {vcg})
Vre  re    0 pwl(0 0 {t_re} 0 {t_re + t_edge} {vdd} {t_re + re_len} {vdd} {t_re + re_len + t_edge} 0)

.control
set num_threads=1
set bits = ( 0 1 2 3 4 5 6 7 )
set dvth = 0.1

* ------------------------------------------------------------------------------
* Coupling ratios, every FG at 0 V
* ------------------------------------------------------------------------------

let t_now = t_cg_on - 0.05e-9
set t_cg0 = $&t_now
let t_now = t_re_on - 0.1e-9
set t_cg1 = $&t_now
let t_now = t_re_on - 0.05e-9
set t_alpha = $&t_now
tran $&t_step $t_alpha 0 $&t_step uic
.include $ROOT/benches/register_alpha.ctl

* ------------------------------------------------------------------------------
* The restore of 55, bit 0 first
* ------------------------------------------------------------------------------

set pattern = ( 1 0 1 0 1 0 1 0 )
.include $ROOT/benches/register_start.ctl
tran $&t_step $&t_stop 0 $&t_step uic
meas tran vdd_now find v(vdd) at=$&t_read
let half = vdd_now / 2
let q_low = vdd_now * 0.1
let q_high = vdd_now * 0.9

* Q of every bit, MSB first
set word = b
let unsettled_now = 0
foreach bit 7 6 5 4 3 2 1 0
  meas tran q_end find v(q$bit) at=$&t_read
  let settled = (q_end lt q_low) or (q_end gt q_high)
  let unsettled_now = unsettled_now + (not settled)
  let one = q_end gt half
  echo "q_$bit = $&one"
  set word = "$word$&one"
end
echo "unsettled = $&unsettled_now"
if unsettled_now eq 0
  echo "# Port sequence of benches/short_restore.sp, written by the deck from its run at this corner" > short_restore_steps.txt
  echo "# the register holds 55 by the stated charge model; Q is the register's, 4 ns after RE falls" >> short_restore_steps.txt
  echo "store 55" >> short_restore_steps.txt
  echo "restore $word set=$&set_ns re=$&re_ns x-allowed" >> short_restore_steps.txt
else
  echo "short_restore: $&unsettled_now Q unsettled, no sequence written"
end
.endc
.end
