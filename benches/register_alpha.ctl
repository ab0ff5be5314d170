* ------------------------------------------------------------------------------
* register_alpha.ctl : coupling ratio of every cell of nvreg8 from a CG step
* ------------------------------------------------------------------------------
*
* Include inside .control after a transient in which every FG started at 0 V
* and CG stepped between t_cg0 and t_cg1, with bits, t_cg0 and t_cg1 set by
* set. Leaves alpha_a and alpha_b, lists in the order of bits, and
* alpha_least and alpha_most, as set variables, which outlive the plot.

meas tran cg_0 find v(cg) at=$t_cg0
meas tran cg_1 find v(cg) at=$t_cg1
set alpha_a = ( )
set alpha_b = ( )
let alpha_least_now = 1
let alpha_most_now = 0
foreach bit $bits
  meas tran fga_0 find v(xdut.fga$bit) at=$t_cg0
  meas tran fga_1 find v(xdut.fga$bit) at=$t_cg1
  meas tran fgb_0 find v(xdut.fgb$bit) at=$t_cg0
  meas tran fgb_1 find v(xdut.fgb$bit) at=$t_cg1
  let alpha_a_now = (fga_1 - fga_0) / (cg_1 - cg_0)
  let alpha_b_now = (fgb_1 - fgb_0) / (cg_1 - cg_0)
  set alpha_a = ( $alpha_a $&alpha_a_now )
  set alpha_b = ( $alpha_b $&alpha_b_now )
  let alpha_least_now = min(alpha_least_now, min(alpha_a_now, alpha_b_now))
  let alpha_most_now = max(alpha_most_now, max(alpha_a_now, alpha_b_now))
end
set alpha_least = $&alpha_least_now
set alpha_most = $&alpha_most_now
echo "alpha_least = $alpha_least"
echo "alpha_most = $alpha_most"
