* charge_alpha.ctl : coupling ratio of each cell from a CG step
*
* Include inside .control after a transient in which both FGs started at 0 V
* and CG stepped from its level at t_cg0 to its level at t_cg1. The bench sets
* t_cg0 and t_cg1 with set. Leaves alpha_a and alpha_b as set variables,
* which outlive the plot of this transient.

meas tran fga_0 find v(xdut.fga) at=$t_cg0
meas tran fga_1 find v(xdut.fga) at=$t_cg1
meas tran fgb_0 find v(xdut.fgb) at=$t_cg0
meas tran fgb_1 find v(xdut.fgb) at=$t_cg1
meas tran cg_0 find v(cg) at=$t_cg0
meas tran cg_1 find v(cg) at=$t_cg1
let alpha_a_now = (fga_1 - fga_0) / (cg_1 - cg_0)
let alpha_b_now = (fgb_1 - fgb_0) / (cg_1 - cg_0)
set alpha_a = $&alpha_a_now
set alpha_b = $&alpha_b_now
echo "alpha_a = $alpha_a"
echo "alpha_b = $alpha_b"
