* register_charge.inc : stated charge model of nvreg8, FG start values
*
* The charge model of charge_model.inc for the 16 cells of the register. The
* FG of cell A and B of bit i starts at v0a<i> and v0b<i> with every terminal
* at 0 V, so a bench must run with uic and bring every source up from 0 V.
* register_start.ctl sets them. The replica's FGs start at v0ar and v0br,
* 0 V unless a bench sets them. Its D is tied to VDD, so every program
* writes its cell B as a stored 1.

.param v0a0 = 0 v0b0 = 0
.param v0a1 = 0 v0b1 = 0
.param v0a2 = 0 v0b2 = 0
.param v0a3 = 0 v0b3 = 0
.param v0a4 = 0 v0b4 = 0
.param v0a5 = 0 v0b5 = 0
.param v0a6 = 0 v0b6 = 0
.param v0a7 = 0 v0b7 = 0
.param v0ar = 0 v0br = 0

.ic v(xdut.fga0)={v0a0} v(xdut.fgb0)={v0b0}
.ic v(xdut.fga1)={v0a1} v(xdut.fgb1)={v0b1}
.ic v(xdut.fga2)={v0a2} v(xdut.fgb2)={v0b2}
.ic v(xdut.fga3)={v0a3} v(xdut.fgb3)={v0b3}
.ic v(xdut.fga4)={v0a4} v(xdut.fgb4)={v0b4}
.ic v(xdut.fga5)={v0a5} v(xdut.fgb5)={v0b5}
.ic v(xdut.fga6)={v0a6} v(xdut.fgb6)={v0b6}
.ic v(xdut.fga7)={v0a7} v(xdut.fgb7)={v0b7}
.ic v(xdut.fgar)={v0ar} v(xdut.fgbr)={v0br}
