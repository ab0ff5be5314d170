vth : constant-current threshold voltage, one corner
* ------------------------------------------------------------------------------
* vth.sp : constant-current threshold of the register's devices
* ------------------------------------------------------------------------------
*
* corner.spice, written into the run folder by scripts/characterise.py, holds
* the .lib section and the .temp of the run. One gate ramp drives every
* device: the NMOS gates sit on gate_n and the PMOS gates on gate_p = -gate_n,
* so the sweep value at the crossing is |Vth| for both. Each drain sits on its
* own 0.1 V source (-0.1 V for PMOS) with source and body at 0.

.include corner.spice

* Gate ramp
Vgate_n gate_n 0 0
Egate_p gate_p 0 gate_n 0 -1

* Thick-oxide NMOS
Xthick_a drain_thick_a gate_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1
Vthick_a drain_thick_a 0 0.1
Xthick_b drain_thick_b gate_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8 nf=1
Vthick_b drain_thick_b 0 0.1
Xthick_c drain_thick_c gate_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
Vthick_c drain_thick_c 0 0.1

* Thin-oxide NMOS
Xnmos_a drain_nmos_a gate_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
Vnmos_a drain_nmos_a 0 0.1
Xnmos_b drain_nmos_b gate_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
Vnmos_b drain_nmos_b 0 0.1

* Thin-oxide PMOS
Xpmos_a drain_pmos_a gate_p 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
Vpmos_a drain_pmos_a 0 -0.1
Xpmos_b drain_pmos_b gate_p 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
Vpmos_b drain_pmos_b 0 -0.1

.control
dc vgate_n 0 2 0.001

* Drain currents, positive
let current_thick_a = -i(vthick_a)
let current_thick_b = -i(vthick_b)
let current_thick_c = -i(vthick_c)
let current_nmos_a = -i(vnmos_a)
let current_nmos_b = -i(vnmos_b)
let current_pmos_a = i(vpmos_a)
let current_pmos_b = i(vpmos_b)

* Crossings of 100 nA x W/L
meas dc vth_thick_a when current_thick_a=125e-9
meas dc vth_thick_b when current_thick_b=105e-9
meas dc vth_thick_c when current_thick_c=100e-9
meas dc vth_nmos_a when current_nmos_a=666.6667e-9
meas dc vth_nmos_b when current_nmos_b=200e-9
meas dc vth_pmos_a when current_pmos_a=666.6667e-9
meas dc vth_pmos_b when current_pmos_b=200e-9

* Sizes as the models took them, in um
let w_thick_a = @m.xthick_a.msky130_fd_pr__nfet_g5v0d10v5[w] * 1e6
let l_thick_a = @m.xthick_a.msky130_fd_pr__nfet_g5v0d10v5[l] * 1e6
let w_thick_b = @m.xthick_b.msky130_fd_pr__nfet_g5v0d10v5[w] * 1e6
let l_thick_b = @m.xthick_b.msky130_fd_pr__nfet_g5v0d10v5[l] * 1e6
let w_thick_c = @m.xthick_c.msky130_fd_pr__nfet_g5v0d10v5[w] * 1e6
let l_thick_c = @m.xthick_c.msky130_fd_pr__nfet_g5v0d10v5[l] * 1e6
let w_nmos_a = @m.xnmos_a.msky130_fd_pr__nfet_01v8[w] * 1e6
let l_nmos_a = @m.xnmos_a.msky130_fd_pr__nfet_01v8[l] * 1e6
let w_nmos_b = @m.xnmos_b.msky130_fd_pr__nfet_01v8[w] * 1e6
let l_nmos_b = @m.xnmos_b.msky130_fd_pr__nfet_01v8[l] * 1e6
let w_pmos_a = @m.xpmos_a.msky130_fd_pr__pfet_01v8[w] * 1e6
let l_pmos_a = @m.xpmos_a.msky130_fd_pr__pfet_01v8[l] * 1e6
let w_pmos_b = @m.xpmos_b.msky130_fd_pr__pfet_01v8[w] * 1e6
let l_pmos_b = @m.xpmos_b.msky130_fd_pr__pfet_01v8[l] * 1e6

* Facts: quantity, device, W, L, value in V
echo "fact vth nfet_g5v0d10v5 $&w_thick_a $&l_thick_a $&vth_thick_a"
echo "fact vth nfet_g5v0d10v5 $&w_thick_b $&l_thick_b $&vth_thick_b"
echo "fact vth nfet_g5v0d10v5 $&w_thick_c $&l_thick_c $&vth_thick_c"
echo "fact vth nfet_01v8 $&w_nmos_a $&l_nmos_a $&vth_nmos_a"
echo "fact vth nfet_01v8 $&w_nmos_b $&l_nmos_b $&vth_nmos_b"
echo "fact vth pfet_01v8 $&w_pmos_a $&l_pmos_a $&vth_pmos_a"
echo "fact vth pfet_01v8 $&w_pmos_b $&l_pmos_b $&vth_pmos_b"
.endc
.end
