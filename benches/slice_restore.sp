slice restore: differential at SAE, restored Q and read window of nvslice
* ------------------------------------------------------------------------------
* slice_restore.sp : nvslice restore in both data orders
* ------------------------------------------------------------------------------
*
* Order 1 stores 1 (cell B at +0.1 V, RBL falls first) and order 2 stores 0
* (cell A at +0.1 V, RBL_B falls first). Each order is read twice. The first
* read keeps SAE low and RE on, and gives the window, the span after PRE_B
* rises in which the correct-sign bitline differential is at least 50 mV,
* the highest bitline voltage after PRE_B rises, and the time at which the
* faster bitline has fallen sae_fall below VDD. The second read fires SAE
* then and gives the differential at SAE, the largest drop of a bitline from
* SAE to CAP, the time from SAE to the latch's decision, Q after CAP and Q
* after the second precharge. Other times are printed in ns after PRE_B
* starts to rise.

.include $ROOT/benches/charge_model.inc
.include $ROOT/benches/slice_drive.inc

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
let sae_level = vdd_now - @vfall[dc]
let q_low = vdd_now * 0.1
let q_level = vdd_now / 2
let q_high = vdd_now * 0.9
let t_cap_now = @vtcap[dc]
let t_end_now = @vtend[dc]
set sae_level = $&sae_level
set q_low = $&q_low
set q_level = $&q_level
set q_high = $&q_high
set t_cap = $&t_cap_now
set t_end = $&t_end_now
set errors = 0

* ------------------------------------------------------------------------------
* Both data orders
* ------------------------------------------------------------------------------

* Order 1 reads RBL_B - RBL, order 2 RBL - RBL_B; Q must end at 1, then 0.
set orders = ( 1 2 )
foreach order $orders
  let first = $order eq 1
  if first
    set expect = 1
    set dvth_a = 0
    set dvth_b = 0.1
    set fast = rbl
    set slow = rbl_b
  else
    set expect = 0
    set dvth_a = 0.1
    set dvth_b = 0
    set fast = rbl_b
    set slow = rbl
  end

  * Read with SAE low
  alterparam t_sae = 100n
  .include $ROOT/benches/charge_start.ctl
  let t_window = $t_pre + 40e-9
  set t_window = $&t_window
  tran 5p $t_window 0 5p uic
  let diff = v(xdut.$slow) - v(xdut.$fast)
  let peak = vecmax(diff)
  let last = diff[length(diff) - 1]
  meas tran diff_pre find diff at=$t_pre
  let opens = (peak ge 0.05) and (last lt 0.05)
  if (peak ge 0.05) and (last ge 0.05)
    echo "Error: the window of order $order is still open 40 ns after PRE_B"
  end
  if opens
    if diff_pre ge 0.05
      let t_open_now = 0
    else
      meas tran t_rise when diff=0.05 rise=1 from=$t_pre
      let t_open_now = (t_rise - $t_pre) * 1e9
    end
    meas tran t_drop when diff=0.05 fall=last from=$t_pre
    let t_close_now = (t_drop - $t_pre) * 1e9
    echo "open_$order = 1"
    echo "t_open_ns_$order = $&t_open_now"
    echo "t_close_ns_$order = $&t_close_now"
  else
    echo "open_$order = 0"
  end
  meas tran top_fast max v(xdut.$fast) from=$t_pre to=$t_window
  meas tran top_slow max v(xdut.$slow) from=$t_pre to=$t_window
  let v_pre_peak = max(top_fast, top_slow)
  echo "v_pre_peak_$order = $&v_pre_peak"
  meas tran t_sae_fast when v(xdut.$fast)=$sae_level fall=1 from=$t_pre
  meas tran t_sae_slow when v(xdut.$slow)=$sae_level fall=1 from=$t_pre
  let t_sae_now = t_sae_fast
  if t_sae_slow lt t_sae_fast
    let t_sae_now = t_sae_slow
  end
  let t_sae_ns = (t_sae_now - $t_pre) * 1e9
  echo "t_sae_ns_$order = $&t_sae_ns"
  let t_cap_rise = t_sae_now + $t_cap
  let t_read_now = t_sae_now + $t_end
  let t_hold_now = t_read_now + 1e-9
  let t_stop_now = t_hold_now + 0.1e-9
  set t_sae = $&t_sae_now
  set t_cap_rise = $&t_cap_rise
  set t_read = $&t_read_now
  set t_hold = $&t_hold_now
  set t_stop = $&t_stop_now

  * Read with SAE
  alterparam t_sae = $t_sae
  .include $ROOT/benches/charge_start.ctl
  set changes = 0
  .include $ROOT/benches/slice_read.ctl
  let diff = v(xdut.$slow) - v(xdut.$fast)
  meas tran diff_sae find diff at=$t_sae
  meas tran fast_sae find v(xdut.$fast) at=$t_sae
  meas tran slow_sae find v(xdut.$slow) at=$t_sae
  meas tran fast_low min v(xdut.$fast) from=$t_sae to=$t_cap_rise
  meas tran slow_low min v(xdut.$slow) from=$t_sae to=$t_cap_rise
  let kick = max(fast_sae - fast_low, slow_sae - slow_low)
  let diff_sae_mv = diff_sae * 1e3
  let kick_sae_mv = kick * 1e3
  echo "diff_sae_mv_$order = $&diff_sae_mv"
  echo "kick_sae_mv_$order = $&kick_sae_mv"

  * Latch decision: the outputs of the sense amplifier half a VDD apart
  let split = abs(v(xdut.outa) - v(xdut.outb))
  let split_top = vecmax(split)
  let decides = split_top ge $q_level
  if decides
    meas tran t_split when split=$q_level rise=1 from=$t_sae
    let t_decide_ns = (t_split - $t_sae) * 1e9
    echo "decided_$order = 1"
    echo "t_decide_ns_$order = $&t_decide_ns"
  else
    echo "decided_$order = 0"
  end
  echo "q_$order = $&q_read"
  echo "q_hold_$order = $&q_hold"

  * Q must settle to the stored bit after CAP and keep it
  let settled = (q_read lt $q_low) or (q_read gt $q_high)
  let wrong = (not settled) or (was_one ne $expect) or (one_now ne $expect)
  let errors_now = $errors + wrong
  set errors = $&errors_now
end
echo "errors = $errors"
.endc
.end
