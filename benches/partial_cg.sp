partial_cg: nvreg8 restores of 55 with CG at the read level for part of RE, for the model replay, one corner
* ------------------------------------------------------------------------------
* partial_cg.sp : nvreg8 restores in which CG misses part of RE
* ------------------------------------------------------------------------------
*
* The first transient runs the sequence of restore.sp with every FG at 0 V
* and gives each cell's coupling ratio from the CG step. Each case then starts
* the FGs at the charge model's values of 55 (register_start.ctl) and
* restores once through the ports alone, with SET high 10 ns and RE high 20 ns
* from 5 ns after SET falls:
*   late:  CG ramps to the read level in 1 ns, reaching it 17 ns after RE
*          rises, and starts to fall 5 ns after RE starts to fall;
*   early: CG reaches the read level 10 ns before RE rises (during SET) and
*          starts to fall 2 ns after RE rises.
* Times of CG are taken from the start of RE's rise, those of SAE and CAP
* from where RE crosses half the supply.
*
* Each Q is taken 4 ns after the later of RE and CG has fallen and must lie
* within 10 % of a rail. The times of SAE and CAP after RE rises are printed
* where they rise. The deck then writes partial_cg_steps.txt into the run
* folder: a store of 55 and both restores, with their widths and CG times in
* ns and the Q that the register gave, for scripts/verilog_check.py to replay
* on the Verilog model. CG is not at the read level for the whole of RE, so
* each line lets the model read x; a 0 or 1 of the model must equal the
* register's Q. A Q that has not settled writes no file, and the replay then
* fails for want of it.

.include $ROOT/benches/register_charge.inc

* Restore sequence, as restore.sp until a case alters it. CG is at the read
* level from cg_from to cg_to after RE starts to rise.
.param t_set   = 4.5n
.param set_len = 2.5n
.param re_gap  = 1.7n
.param re_len  = 14n
.param cg_from = -1n
.param cg_rise = 0.2n
.param cg_to   = 40n
.param cg_fall = 0.2n
.param t_edge  = 50p
.param t_hold  = 4n
.param t_max   = 100p
.param t_re    = {t_set + set_len + re_gap}
.param t_end   = {t_re + max(re_len + t_edge, cg_to + cg_fall) + t_hold}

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
Vcg  cg    0 pwl(0 0 {t_re + cg_from - cg_rise} 0 {t_re + cg_from} {vcg} {t_re + cg_to} {vcg} {t_re + cg_to + cg_fall} 0)
Vre  re    0 pwl(0 0 {t_re} 0 {t_re + t_edge} {vdd} {t_re + re_len} {vdd} {t_re + re_len + t_edge} 0)

* Times in s, which the control section reads after each reset; RE's is
* where it crosses half the supply
Vtcg   tcg   0 {t_re + cg_from - cg_rise}
Rtcg   tcg   0 1
Vtre   tre   0 {t_re + t_edge / 2}
Rtre   tre   0 1
Vtend  tend  0 {t_end}
Rtend  tend  0 1
Vtmax  tmax  0 {t_max}
Rtmax  tmax  0 1

.control
set num_threads=1
set bits = ( 0 1 2 3 4 5 6 7 )
set dvth = 0.1
set pattern = ( 1 0 1 0 1 0 1 0 )
let t_now = @vtmax[dc]
set t_max = $&t_now

* ------------------------------------------------------------------------------
* Coupling ratios, every FG at 0 V
* ------------------------------------------------------------------------------

let t_now = @vtcg[dc] - 0.05e-9
set t_cg0 = $&t_now
let t_now = @vtre[dc] - 0.1e-9
set t_cg1 = $&t_now
let t_now = @vtre[dc] - 0.05e-9
set t_alpha = $&t_now
tran $t_max $t_alpha 0 $t_max uic
.include $ROOT/benches/register_alpha.ctl

* ------------------------------------------------------------------------------
* The cases, as lists in one order: SET, SET low to RE, RE, CG at the level
* from and to, and CG's rise and fall, in ns
* ------------------------------------------------------------------------------

set cases   = ( late early )
set set_ns  = ( 10 10 )
set gap_ns  = ( 5 5 )
set re_ns   = ( 20 20 )
set from_ns = ( 17 -10 )
set to_ns   = ( 25 2 )
set rise_ns = ( 1 0.2 )
set fall_ns = ( 0.2 0.2 )

* Kept as set variables, which outlive each transient's plot; lines holds
* one restore line for each case
set unsettled = 0
set index = 0
set lines = ( )
foreach case $cases
  let index = $index + 1
  set index = $&index
  let value = $set_ns[$index] * 1e-9
  alterparam set_len = $&value
  let value = $gap_ns[$index] * 1e-9
  alterparam re_gap = $&value
  let value = $re_ns[$index] * 1e-9
  alterparam re_len = $&value
  let value = $from_ns[$index] * 1e-9
  alterparam cg_from = $&value
  let value = $to_ns[$index] * 1e-9
  alterparam cg_to = $&value
  let value = $rise_ns[$index] * 1e-9
  alterparam cg_rise = $&value
  let value = $fall_ns[$index] * 1e-9
  alterparam cg_fall = $&value
  .include $ROOT/benches/register_start.ctl
  let t_now = @vtre[dc]
  set t_re = $&t_now
  let t_now = @vtend[dc]
  set t_end = $&t_now
  let t_now = @vtend[dc] + 0.1e-9
  set t_stop = $&t_now
  tran $t_max $t_stop 0 $t_max uic
  meas tran vdd_now find v(vdd) at=$t_end
  let half = vdd_now / 2
  let q_low = vdd_now * 0.1
  let q_high = vdd_now * 0.9

  * SAE and CAP, where they rise
  let top = vecmax(v(xdut.sae))
  if top gt half
    meas tran t_sae when v(xdut.sae)=$&half rise=1 from=$t_re
    let t_sae_ns = (t_sae - $t_re) * 1e9
    echo "t_sae_ns_$case = $&t_sae_ns"
  else
    echo "$case: SAE does not rise"
  end
  let top = vecmax(v(xdut.cap))
  if top gt half
    meas tran t_cap when v(xdut.cap)=$&half rise=1 from=$t_re
    let t_cap_ns = (t_cap - $t_re) * 1e9
    echo "t_cap_ns_$case = $&t_cap_ns"
  else
    echo "$case: CAP does not rise"
  end

  * Q of every bit, MSB first
  set word = b
  let unsettled_now = $unsettled
  foreach bit 7 6 5 4 3 2 1 0
    meas tran q_end find v(q$bit) at=$t_end
    let settled = (q_end lt q_low) or (q_end gt q_high)
    let unsettled_now = unsettled_now + (not settled)
    let one = q_end gt half
    set word = "$word$&one"
  end
  set unsettled = $&unsettled_now
  echo "$case: Q is $word"
  set line = "restore $word set=$set_ns[$index] gap=$gap_ns[$index] re=$re_ns[$index] cg=$from_ns[$index],$to_ns[$index] x-allowed"
  set lines = ( $lines "$line" )
end

echo "unsettled = $unsettled"
if $unsettled eq 0
  echo "# Port sequence of benches/partial_cg.sp, written by the deck from its run at this corner" > partial_cg_steps.txt
  echo "# the register holds 55 by the stated charge model; Q is the register's, 4 ns after RE and CG fall" >> partial_cg_steps.txt
  echo "store 55" >> partial_cg_steps.txt
  foreach line $lines
    echo "$line" >> partial_cg_steps.txt
  end
else
  echo "partial_cg: $unsettled Q unsettled, no sequence written"
end
.endc
.end
