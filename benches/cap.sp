* cap.sp : extracted C(FG,CG) of the memory element over the predicted value
*
* FG is driven with a 1 V AC source and the current into the CG source alone is
* read, so the FG transistor's own gate capacitance, which returns through D, S
* and VSS, stays out of the figure.

.include $ROOT/build/nvreg8/ficc.pred.spice

Xficc fg cg d s vss ficc
Vfg  fg  0 dc 0 ac 1
Vcg  cg  0 0
Vd   d   0 0
Vs   s   0 0
Vvss vss 0 0

* Carries the predicted C into the control section, in farads as volts.
Vpred pred 0 {c_pred_ficc}
Rpred pred 0 1

.control
ac lin 1 1e6 1e6
let w = 2 * 3.14159265358979 * 1e6
let c_fg_cg = imag(i(vcg)) / w
let c_fg_cg_ff = c_fg_cg * 1e15
let c_pred = @vpred[dc]
let c_pred_ff = c_pred * 1e15
let c_ratio = c_fg_cg / c_pred
echo "c_fg_cg_ff = $&c_fg_cg_ff"
echo "c_pred_ff = $&c_pred_ff"
echo "c_ratio = $&c_ratio"
.endc
.end
