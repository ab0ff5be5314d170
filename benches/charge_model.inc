* charge_model.inc : stated charge model, floating-gate start values
*
* The FG of each cell starts at v0a and v0b with every terminal at 0 V, so a
* bench must run with uic and bring every source up from 0 V. The values are
* set by charge_start.ctl from the coupling ratio that charge_alpha.ctl
* measures in the same ngspice run.

.param v0a = 0
.param v0b = 0
.ic v(xdut.fga)={v0a} v(xdut.fgb)={v0b}
