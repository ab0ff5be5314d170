offset: CG-referred offset of the nvslice read path, one mismatch sample
* ------------------------------------------------------------------------------
* offset.sp : CG-referred read-path offset of nvslice by bisection
* ------------------------------------------------------------------------------
*
* Cell A stays at 0 V and the CG-referred shift of cell B is searched from
* -120 to +120 mV in 8 halvings, a resolution of 0.94 mV. Each step restores
* the slice once and reads Q: B shifted up reads 1, B shifted down reads 0.
* Q is read after the bitlines are precharged once more, and a step in which
* the settled Q after CAP changes there leaves the offset unprinted.
* The offset is the midpoint of the last interval, in mV. The search takes Q
* to change once over the range.
*
* SAE fires when the faster bitline has fallen sae_fall (slice_drive.inc), as
* in the slice restore bench. That time comes from the first transient of the
* same run, in which both FGs start at 0 V, and holds for every step.

.include $ROOT/benches/charge_model.inc
.include $ROOT/build/nvreg8/predicted.inc
.include $ROOT/benches/slice_drive.inc

* Predicted sigma in mV, read in the control section
Vsigma sigma 0 {sigma_offset_mv}
Rsigma sigma 0 1

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Coupling ratio and SAE time, both FGs at 0 V
* ------------------------------------------------------------------------------

* SAE stays low in this transient.
let t_cg_now = @vtcg[dc]
let t_pre_now = @vtpre[dc]
let t_cg0_now = t_cg_now - 0.05e-9
let t_cg1_now = t_pre_now - 0.05e-9
set t_pre = $&t_pre_now
set t_cg0 = $&t_cg0_now
set t_cg1 = $&t_cg1_now
let t_first = t_pre_now + 6e-9
set t_first = $&t_first
tran 5p $t_first 0 5p uic
.include $ROOT/benches/charge_alpha.ctl

meas tran vdd_now find v(vdd) at=$t_cg1
let fall_level = vdd_now - @vfall[dc]
meas tran t_fall_a when v(xdut.rbl)=$&fall_level fall=1 from=$t_pre
meas tran t_fall_b when v(xdut.rbl_b)=$&fall_level fall=1 from=$t_pre
let t_sae_now = t_fall_a
if t_fall_b < t_fall_a
  let t_sae_now = t_fall_b
end
let t_sae_ns = (t_sae_now - $t_pre) * 1e9
let t_idle_now = t_sae_now + @vtend[dc]
let t_hold_now = t_idle_now + 1e-9
let t_stop_now = t_hold_now + 0.1e-9
let q_low = vdd_now * 0.1
let q_level = vdd_now / 2
let q_high = vdd_now * 0.9
echo "t_sae_ns = $&t_sae_ns"
let sigma_now = @vsigma[dc]
set sigma_mv = $&sigma_now
set q_low = $&q_low
set q_level = $&q_level
set q_high = $&q_high
set t_read = $&t_idle_now
set t_hold = $&t_hold_now
set t_stop = $&t_stop_now
alterparam t_sae = $&t_sae_now

* ------------------------------------------------------------------------------
* Bisection on the shift of cell B
* ------------------------------------------------------------------------------

* Loop state is kept in set variables, because each transient makes a new
* plot and vectors made by let stay behind in the old one.
set low = -0.12
set high = 0.12
set low_seen = 0
set high_seen = 0
set dvth_a = 0
set changes = 0
repeat 8
  let middle = ($low + $high) / 2
  set dvth_b = $&middle
  .include $ROOT/benches/charge_start.ctl
  .include $ROOT/benches/slice_read.ctl
  if $reads_one
    set high = $dvth_b
    set high_seen = 1
  else
    set low = $dvth_b
    set low_seen = 1
  end
end

* Range ends that the halvings never read are read now.
let unread_low = $low_seen eq 0
if unread_low
  set dvth_b = $low
  .include $ROOT/benches/charge_start.ctl
  .include $ROOT/benches/slice_read.ctl
  if $reads_one
    set low_seen = 0
  else
    set low_seen = 1
  end
end
let unread_high = $high_seen eq 0
if unread_high
  set dvth_b = $high
  .include $ROOT/benches/charge_start.ctl
  .include $ROOT/benches/slice_read.ctl
  if $reads_one
    set high_seen = 1
  else
    set high_seen = 0
  end
end

* ------------------------------------------------------------------------------
* Offset
* ------------------------------------------------------------------------------

* An offset outside the range, or found while Q changed in a second
* precharge, is left unprinted, so the sample fails.
let bracketed = $low_seen * $high_seen
let held = $changes eq 0
let found = bracketed and held
if found
  let offset = ($low + $high) / 2 * 1e3
  let norm = offset / $sigma_mv
  echo "offset = $&offset"
  echo "norm = $&norm"
else
  if held
    echo "offset outside $low to $high V: Q is the same at both ends"
  else
    echo "Q changed in the second precharge in $changes steps"
  end
end
echo "sigma_mv = $sigma_mv"
.endc
.end
