* slice_read.ctl : one restore of the slice and the Q it leaves
*
* Include inside .control after charge_start.ctl, with t_read (after CAP),
* t_hold (after the second precharge), t_stop, q_low, q_level, q_high and
* changes set by set. Leaves reads_one, 1 where Q stands above q_level at
* t_hold, and adds one to changes where Q had settled at t_read (under q_low
* or over q_high) and reads otherwise at t_hold.
*
* Q still between q_low and q_high at t_read is no change: the slice was
* read within microvolts of its offset and the latch was still deciding.

tran 5p $t_stop 0 5p uic
meas tran q_read find v(q) at=$t_read
meas tran q_hold find v(q) at=$t_hold
let one_now = q_hold gt $q_level
let was_one = q_read gt $q_level
let settled = (q_read lt $q_low) or (q_read gt $q_high)
let changes_now = $changes + (settled and (was_one ne one_now))
set reads_one = $&one_now
set changes = $&changes_now
