* ------------------------------------------------------------------------------
* register_start.ctl : FG start values of a stored pattern
* ------------------------------------------------------------------------------
*
* Include inside .control after register_alpha.ctl, with bits, pattern (0 or 1
* for each entry of bits) and dvth set by set. A stored 1 programs cell B and
* a stored 0 cell A, by dvth, as charge_start.ctl does for one pair. The
* circuit is reset so that the next transient starts there.

let entry = 0
foreach bit $bits
  let entry = entry + 1
  set entry = $&entry
  let one = $pattern[$entry] eq 1
  if one
    let v0a_now = 0
    let v0b_now = -$alpha_b[$entry] * $dvth
  else
    let v0a_now = -$alpha_a[$entry] * $dvth
    let v0b_now = 0
  end
  alterparam v0a$bit = $&v0a_now
  alterparam v0b$bit = $&v0b_now
end
reset
