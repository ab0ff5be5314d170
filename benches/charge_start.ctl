* charge_start.ctl : FG start values for the next transient
*
* Include inside .control after charge_alpha.ctl, with dvth_a and dvth_b set
* by set to each cell's CG-referred threshold shift in V. A written cell
* holds Q = -C(FG,CG) dVth, so with every terminal at 0 V its FG sits at
* -alpha dVth. The circuit is reset so that the next transient starts there.

let v0a_start = -$alpha_a * $dvth_a
let v0b_start = -$alpha_b * $dvth_b
alterparam v0a = $&v0a_start
alterparam v0b = $&v0b_start
reset
echo "v0a = $&v0a_start"
echo "v0b = $&v0b_start"
