restore: nvreg8 restore of a pattern and of its complement, one corner
* ------------------------------------------------------------------------------
* restore.sp : nvreg8 restore in both data orders
* ------------------------------------------------------------------------------
*
* The first transient starts every FG at 0 V and gives each cell's coupling
* ratio from the CG step. Each order then starts the FGs at the charge model's
* values of its pattern (register_start.ctl) and restores once through the
* ports alone. Order 1 stores the pattern, order 2 its complement, so every
* bit restores both a 0 and a 1.
*
* The differential is taken at each bit's bitlines where SAE crosses half the
* supply. The SAE edge is also printed after the start of the read, the last
* of PRE_B, RE_L and SG to cross half the supply, for the slice's window. Q must end within 10 % of the stored level after RE has fallen and
* the bitlines are precharged again. A wrong or unsettled Q leaves
* t_restore_ns and t_ratio unprinted, since no restore time holds then. The
* energy counts the supply from the rise of SET to the end and the charge
* that CG takes, at the supply voltage.
*
* SET waits 4.5 ns after power-up, because the precharge takes about 5 ns to
* charge the bitlines' gate capacitors and that charge is no part of a
* restore. RE stays high 14 ns, about 3 ns over the slowest restore (ss_cold,
* CG 1.3 V). The 4 ns after RE falls leave under 1 % of the restore energy
* uncounted, and the 100 ps maximum step moves every figure by under 1.2 %
* against a 10 ps step at tt.

.include $ROOT/benches/register_charge.inc
.include $ROOT/build/nvreg8/predicted.inc

* Restore sequence
.param t_set   = 4.5n
.param set_len = 2.5n
.param t_cg    = {t_set + set_len + 0.5n}
.param cg_edge = 0.2n
.param t_re    = {t_cg + cg_edge + 1n}
.param re_len  = 14n
.param t_hold  = 4n
.param t_edge  = 50p
.param t_end   = {t_re + re_len + t_edge + t_hold}
.param t_max   = 100p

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

* Times in s and the predicted delay in ns, for the control section
Vtset  tset  0 {t_set}
Rtset  tset  0 1
Vtcg   tcg   0 {t_cg}
Rtcg   tcg   0 1
Vtre   tre   0 {t_re + t_edge / 2}
Rtre   tre   0 1
Vtend  tend  0 {t_end}
Rtend  tend  0 1
Vtstop tstop 0 {t_end + 0.1n}
Rtstop tstop 0 1
Vtmax  tmax  0 {t_max}
Rtmax  tmax  0 1
Vtpred tpred 0 {t_restore_pred_ns}
Rtpred tpred 0 1

.control
set num_threads=1
set bits = ( 0 1 2 3 4 5 6 7 )
set dvth = 0.1
let t_now = @vtset[dc]
set t_set = $&t_now
let t_now = @vtcg[dc]
set t_cg = $&t_now
let t_now = @vtre[dc]
set t_re = $&t_now
let t_now = @vtend[dc]
set t_end = $&t_now
let t_now = @vtstop[dc]
set t_stop = $&t_now
let t_now = @vtmax[dc]
set t_max = $&t_now
let t_now = @vtpred[dc]
set t_pred_ns = $&t_now

* ------------------------------------------------------------------------------
* Coupling ratios, every FG at 0 V
* ------------------------------------------------------------------------------

let t_now = $t_cg - 0.05e-9
set t_cg0 = $&t_now
let t_now = $t_re - 0.1e-9
set t_cg1 = $&t_now
let t_now = $t_re - 0.05e-9
set t_alpha = $&t_now
tran $t_max $t_alpha 0 $t_max uic
.include $ROOT/benches/register_alpha.ctl

* ------------------------------------------------------------------------------
* The pattern, then its complement
* ------------------------------------------------------------------------------

* Kept as set variables, which outlive each transient's plot
set errors = 0
set unsettled = 0
set margin = 10
set t_restore = 0
set e_bit_most = 0
foreach order 1 2
  if $order eq 1
    set pattern = ( 1 0 1 0 0 1 0 1 )
  else
    set pattern = ( 0 1 0 1 1 0 1 0 )
  end
  .include $ROOT/benches/register_start.ctl
  tran $t_max $t_stop 0 $t_max uic
  meas tran vdd_now find v(vdd) at=$t_end
  let half = vdd_now / 2
  let q_low = vdd_now * 0.1
  let q_high = vdd_now * 0.9

  * SAE edge
  let sae_top = vecmax(v(xdut.sae))
  let fired = sae_top gt half
  if fired
    meas tran t_sae when v(xdut.sae)=$&half rise=1 from=$t_re
    let t_sae_ns = (t_sae - $t_re) * 1e9
    echo "t_sae_ns_$order = $&t_sae_ns"

    * Read start, the last of PRE_B, RE_L and SG to cross half the supply
    meas tran t_pre when v(xdut.pre_b)=$&half rise=1 from=$t_re
    meas tran t_read when v(xdut.re_l)=$&half rise=1 from=$t_re
    meas tran t_sg when v(xdut.sg)=$&half rise=1 from=$t_re
    let t_read = max(t_read, max(t_pre, t_sg))
    let t_sae_read_ns = (t_sae - t_read) * 1e9
    echo "t_sae_read_ns_$order = $&t_sae_read_ns"
    let cap_top = vecmax(v(xdut.cap))
    if cap_top gt half
      meas tran t_cap when v(xdut.cap)=$&half rise=1 from=$t_re
      let t_cap_ns = (t_cap - $t_re) * 1e9
      echo "t_cap_ns_$order = $&t_cap_ns"
    end
  else
    echo "SAE never fired in order $order"
    set margin = -10
  end

  * Every bit: differential at SAE, Q at the end and its last entry into the
  * 10 % band of its final level
  let errors_now = $errors
  let unsettled_now = $unsettled
  let margin_now = $margin
  let t_restore_now = $t_restore
  let entry = 0
  foreach bit $bits
    let entry = entry + 1
    set entry = $&entry
    let expect = $pattern[$entry]
    if fired
      if expect eq 1
        let diff = v(xdut.rbl_b$bit) - v(xdut.rbl$bit)
      else
        let diff = v(xdut.rbl$bit) - v(xdut.rbl_b$bit)
      end
      meas tran diff_sae find diff at=$&t_sae
      let margin_now = min(margin_now, diff_sae)
    end
    meas tran q_end find v(q$bit) at=$t_end
    let settled = (q_end lt q_low) or (q_end gt q_high)
    let wrong = (not settled) or ((q_end gt half) ne expect)
    let errors_now = errors_now + wrong
    let unsettled_now = unsettled_now + (not settled)
    if settled
      if q_end gt half
        meas tran q_least min v(q$bit) from=$t_re to=$t_end
        if q_least lt q_high
          meas tran t_q when v(q$bit)=$&q_high rise=last from=$t_re
          let t_restore_now = max(t_restore_now, t_q - $t_re)
        end
      else
        meas tran t_q when v(q$bit)=$&q_low fall=last from=$t_re
        let t_restore_now = max(t_restore_now, t_q - $t_re)
      end
    end
  end
  set errors = $&errors_now
  set unsettled = $&unsettled_now
  set margin = $&margin_now
  set t_restore = $&t_restore_now

  * Supply energy and CG charge at the supply voltage, per bit
  meas tran q_vdd integ i(vvdd) from=$t_set to=$t_end
  meas tran q_cg integ i(vcg) from=$t_cg to=$t_end
  let e_bit = -(q_vdd + q_cg) * vdd_now / 8 * 1e12
  let e_bit_most = max($e_bit_most, e_bit)
  set e_bit_most = $&e_bit_most
  echo "e_bit_pj_$order = $&e_bit"

  * Waveforms of the pattern's restore for the datasheet, about 50 kB at the
  * 100 ps step, into the run folder
  if $order eq 1
    set wr_singlescale
    set wr_vecnames
    wrdata restore_wave.txt v(re) v(xdut.pre_b) v(xdut.re_l) v(xdut.sae) v(xdut.cap) v(cg) v(xdut.rbl0) v(xdut.rbl_b0) v(q0)
  end
end

* ------------------------------------------------------------------------------
* Figures over both orders
* ------------------------------------------------------------------------------

let margin_mv = $margin * 1e3
let t_restore_ns = $t_restore * 1e9
echo "errors = $errors"
echo "unsettled = $unsettled"
echo "margin_mv = $&margin_mv"
if $errors eq 0
  let t_ratio = t_restore_ns / $t_pred_ns
  echo "t_restore_ns = $&t_restore_ns"
  echo "t_ratio = $&t_ratio"
end
echo "e_bit_pj = $e_bit_most"
.endc
.end
