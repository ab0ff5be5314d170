ioff : off current of the thin-oxide PMOS
* ------------------------------------------------------------------------------
* ioff_pfet_01v8.sp : off current of pfet_01v8, one size
* ------------------------------------------------------------------------------
*
* corner.spice and device.spice, written into the run folder by
* scripts/characterise.py, hold the .lib section with the .temp and the line
*   Xoff drain 0 0 0 sky130_fd_pr__pfet_01v8 w=<W> l=<L> nf=1
* The model bin is chosen when the netlist is read, so each size is its own
* run, and W and L are literal: at a bin edge such as W = 1 the models pick
* another bin for w={1} than for w=1. Gate, source and body sit at 0.
* The drain steps through -1.70, -1.89 and -2.08 V in one start, which covers
* 1.05 x VDD for VDD 1.62 to 1.98 V. The drain current enters Vdrain at its
* + node.

.include corner.spice

* Device
.include device.spice
Vdrain drain 0 -1.89

.control

* Size as the models took it, in um
let w_um = real(@m.xoff.msky130_fd_pr__pfet_01v8[w]) * 1e6
let l_um = real(@m.xoff.msky130_fd_pr__pfet_01v8[l]) * 1e6

* Facts at each drain level: quantity, device, W, L, value in pA
foreach vds 1.70 1.89 2.08
  alter vdrain dc = -$vds
  op
  let ioff = real(i(vdrain)) * 1e12
  echo "fact ioff_vds$vds pfet_01v8 $&w_um $&l_um $&ioff"
end
.endc
.end
