ioff : off current of the thin-oxide NMOS
* ------------------------------------------------------------------------------
* ioff_nfet_01v8.sp : off current of nfet_01v8, one size
* ------------------------------------------------------------------------------
*
* corner.spice and device.spice, written into the run folder by
* scripts/characterise.py, hold the .lib section with the .temp and the line
*   Xoff drain 0 0 0 sky130_fd_pr__nfet_01v8 w=<W> l=<L> nf=1
* The model bin is chosen when the netlist is read, so each size is its own
* run, and W and L are literal: at a bin edge such as W = 1 the models pick
* another bin for w={1} than for w=1. Gate, source and body sit at 0.
* The drain sits at 1.89 V, and the drain current leaves Vdrain at its + node.

.include corner.spice

* Device
.include device.spice
Vdrain drain 0 1.89

.control
op

* Drain current in pA
let ioff = real(-i(vdrain)) * 1e12

* Size as the models took it, in um
let w_um = real(@m.xoff.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_um = real(@m.xoff.msky130_fd_pr__nfet_01v8[l]) * 1e6

* Fact: quantity, device, W, L, value
echo "fact ioff nfet_01v8 $&w_um $&l_um $&ioff"
.endc
.end
