idle: nvreg8 supply current with restore disabled, one corner
* ------------------------------------------------------------------------------
* idle.sp : nvreg8 idle supply current over stored patterns
* ------------------------------------------------------------------------------
*
* Each pattern is stored by the charge model and restored through the ports,
* so that Q holds it. The idle current is then the operating point with SET,
* RE, WE and ERASE low and CG at 0 V, which the sources give as their DC
* values. The largest over the patterns is printed.
*
* The operating point is taken, not the end of the transient, because the CG
* ramp to 0 V pushes the floating drains and sources of the cells about
* 0.3 V under ground, and they return over microseconds. The FGs hold no
* charge in the operating point and sit at 0 V, which is the leakier state of
* a programmed cell.
*
* The operating point of a cold corner needs gmin stepping, which forgets the
* latch state, so each Q is tied through 10 kOhm to its restored level for
* the operating point alone (1 POhm in the transients). The current through
* the ties is added to the supply current, and a Q that is not kept voids the
* run.

.include $ROOT/benches/register_charge.inc

* The FGs float, and an operating point needs a path to ground from each
.options rshunt=1e15

* Ties that hold Q at its restored level in the operating point
.param rtie = 1e15
.param qset0 = 0
.param qset1 = 0
.param qset2 = 0
.param qset3 = 0
.param qset4 = 0
.param qset5 = 0
.param qset6 = 0
.param qset7 = 0
Rtie0 q0 tie0 {rtie}
Vtie0 tie0 0 {qset0}
Rtie1 q1 tie1 {rtie}
Vtie1 tie1 0 {qset1}
Rtie2 q2 tie2 {rtie}
Vtie2 tie2 0 {qset2}
Rtie3 q3 tie3 {rtie}
Vtie3 tie3 0 {qset3}
Rtie4 q4 tie4 {rtie}
Vtie4 tie4 0 {qset4}
Rtie5 q5 tie5 {rtie}
Vtie5 tie5 0 {qset5}
Rtie6 q6 tie6 {rtie}
Vtie6 tie6 0 {qset6}
Rtie7 q7 tie7 {rtie}
Vtie7 tie7 0 {qset7}

* The replica's restore latch has no port to tie; its state after the restore
* is given to the operating point as a nodeset, or the solver may stop at the
* latch's balance point, where both of its gates conduct (10 uA at ff_hot).
.param qrset = 0
.nodeset v(xdut.qr)={qrset} v(xdut.qnr)={vdd - qrset}

* Restore sequence
.param t_set   = 4.5n
.param set_len = 2.5n
.param t_cg    = {t_set + set_len + 0.5n}
.param cg_edge = 0.2n
.param t_re    = {t_cg + cg_edge + 1n}
.param re_len  = 14n
.param t_edge  = 50p
.param t_end   = {t_re + re_len + t_edge + 1n}
.param t_max   = 100p

Xdut d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 set re we erase cg sl vdd 0 nvreg8

* Supplies and ports, idle as the DC value
Vvdd vdd   0 dc {vdd} pwl(0 0 0.2n {vdd})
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
Vset set   0 dc 0 pwl(0 0 {t_set} 0 {t_set + t_edge} {vdd} {t_set + set_len} {vdd} {t_set + set_len + t_edge} 0)
Vcg  cg    0 dc 0 pwl(0 0 {t_cg} 0 {t_cg + cg_edge} {vcg})
Vre  re    0 dc 0 pwl(0 0 {t_re} 0 {t_re + t_edge} {vdd} {t_re + re_len} {vdd} {t_re + re_len + t_edge} 0)

* Times in s, for the control section
Vtcg  tcg  0 {t_cg}
Rtcg  tcg  0 1
Vtre  tre  0 {t_re}
Rtre  tre  0 1
Vtend tend 0 {t_end}
Rtend tend 0 1
Vtstop tstop 0 {t_end + 0.1n}
Rtstop tstop 0 1
Vtmax tmax 0 {t_max}
Rtmax tmax 0 1

.control
set num_threads=1
set bits = ( 0 1 2 3 4 5 6 7 )
set dvth = 0.1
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
* Every pattern: restore, then the idle operating point
* ------------------------------------------------------------------------------

set worst = 0
set voided = 0
set names = ( p00 pff p55 paa )
foreach count 1 2 3 4
  set name = $names[$count]
  if $count eq 1
    set pattern = ( 0 0 0 0 0 0 0 0 )
  end
  if $count eq 2
    set pattern = ( 1 1 1 1 1 1 1 1 )
  end
  if $count eq 3
    set pattern = ( 1 0 1 0 1 0 1 0 )
  end
  if $count eq 4
    set pattern = ( 0 1 0 1 0 1 0 1 )
  end
  alterparam rtie = 1e15
  .include $ROOT/benches/register_start.ctl
  tran $t_max $t_stop 0 $t_max uic
  meas tran vdd_now find v(vdd) at=$t_end
  let half = vdd_now / 2

  * Q as the restore left it
  set restored = ( )
  foreach bit $bits
    meas tran q_end find v(q$bit) at=$t_end
    let one = q_end gt half
    set restored = ( $restored $&one )
    let q_now = one * vdd_now
    alterparam qset$bit = $&q_now
  end
  echo "restored_$name = $restored"
  meas tran qr_end find v(xdut.qr) at=$t_end
  let qr_now = (qr_end gt half) * vdd_now
  alterparam qrset = $&qr_now
  alterparam rtie = 1e4
  reset
  op

  * Idle current, Q kept
  let kept = 1
  let entry = 0
  foreach bit $bits
    let entry = entry + 1
    set entry = $&entry
    let one = v(q$bit) gt (v(vdd) / 2)
    let kept = kept and (one eq $restored[$entry])
  end
  let i_tie = 0
  foreach bit $bits
    let i_tie = i_tie + abs(i(vtie$bit))
  end
  let i_tie_na = i_tie * 1e9
  echo "i_tie_na_$name = $&i_tie_na"
  if kept
    let i_na = -i(vvdd) * 1e9 + i_tie_na
    echo "i_idle_na_$name = $&i_na"
    let worst_now = max($worst, i_na)
    set worst = $&worst_now
  else
    echo "Error: the operating point of pattern $name does not keep the restored Q"
    let voided_now = $voided + 1
    set voided = $&voided_now
  end
end

* ------------------------------------------------------------------------------
* Worst pattern
* ------------------------------------------------------------------------------

echo "voided = $voided"
if $voided eq 0
  echo "i_idle_na = $worst"
end
.endc
.end
