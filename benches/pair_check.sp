pair check: alpha, read in both orders and erase field of nvpair
* ------------------------------------------------------------------------------
* pair_check.sp : alpha, read order and erase field of nvpair
* ------------------------------------------------------------------------------
*
* libcage pair-check writes the corner's models, temperature and supply above
* this deck, and the extracted nvpair. Every source starts at 0 V, because the
* FG start values of the charge model hold with every terminal at 0 V.

.include charge_model.inc

.param vcg = 1.4
.param sl_level = 0
.param re_level = 1
.param bl_level = 0.3

Xdut d d_b we we_b sg sg_b re sl cg rbl rbl_b da db sa sb vdd 0 nvpair

Vvdd vdd 0 pwl(0 0 0.2n {vdd})
Vd   d   0 0
Vdb  d_b 0 0
Vwe  we  0 0
Vweb we_b 0 pwl(0 0 0.2n {vdd})
Vsg  sg  0 pwl(0 0 0.2n {vdd})
Vsgb sg_b 0 0
Vre  re  0 pwl(0 0 0.2n {re_level * vdd})
Vsl  sl  0 pwl(0 0 0.2n {sl_level * vdd})
Vrbl rbl 0 pwl(0 0 0.4n {bl_level})
Vrbb rbl_b 0 pwl(0 0 0.4n {bl_level})
Vcg  cg  0 pwl(0 0 1n 0 1.2n {vcg})

.control
set num_threads=1

* CG coupling ratio alpha, both FGs from 0 V
tran 10p 3n uic
set t_cg0 = 0.9n
set t_cg1 = 1.6n
.include charge_alpha.ctl

* Order 1: A erased, B programmed
set dvth_a = 0
set dvth_b = 0.1
.include charge_start.ctl
tran 10p 3n uic
meas tran i_a_1 find i(vrbl) at=2.8n
meas tran i_b_1 find i(vrbb) at=2.8n
echo "i_a_1 = $&i_a_1"
echo "i_b_1 = $&i_b_1"

* Order 2: A programmed, B erased
set dvth_a = 0.1
set dvth_b = 0
.include charge_start.ctl
tran 10p 3n uic
meas tran i_a_2 find i(vrbl) at=2.8n
meas tran i_b_2 find i(vrbb) at=2.8n
echo "i_a_2 = $&i_a_2"
echo "i_b_2 = $&i_b_2"

* Erase mode at the pair's ports: CG at 0 V, SG on, SL at VDD, read and write gates off
alterparam vcg = 0
alterparam sl_level = 1
alterparam re_level = 0
alterparam bl_level = 0
set dvth_a = 0.1
set dvth_b = 0.1
.include charge_start.ctl
tran 10p 3n uic
let field_a = v(sa) - v(xdut.fga)
let field_b = v(sb) - v(xdut.fgb)
meas tran erase_a find field_a at=2.8n
meas tran erase_b find field_b at=2.8n
meas tran vdd_now find v(vdd) at=2.8n
echo "erase_a = $&erase_a"
echo "erase_b = $&erase_b"
echo "vdd_now = $&vdd_now"
.endc
.end
