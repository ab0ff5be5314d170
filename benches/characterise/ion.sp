ion : on current of the thick-oxide NMOS at the read bias
* ------------------------------------------------------------------------------
* ion.sp : read current of nfet_g5v0d10v5, one corner
* ------------------------------------------------------------------------------
*
* corner.spice, written into the run folder by scripts/characterise.py, holds
* the .lib section and the .temp of the run. The gate sits at 1.1 V, the FG of
* a +0.1 V cell at the lowest CG read level (0.91 x 1.2 V), and the drain at
* 0.3 V, the bitline level of libcage pair-check. Source and body sit at 0.

.include corner.spice

* Device
Xon drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1
Vgate gate 0 1.1
Vdrain drain 0 0.3

.control
op

* Drain current in uA
let ion = real(-i(vdrain)) * 1e6

* Size as the models took it, in um
let w_um = real(@m.xon.msky130_fd_pr__nfet_g5v0d10v5[w]) * 1e6
let l_um = real(@m.xon.msky130_fd_pr__nfet_g5v0d10v5[l]) * 1e6

* Fact: quantity, device, W, L, value
echo "fact ion nfet_g5v0d10v5 $&w_um $&l_um $&ion"
.endc
.end
