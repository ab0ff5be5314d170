cgg : gate capacitance of the thick-oxide NMOS
* ------------------------------------------------------------------------------
* cgg.sp : small-signal gate capacitance of nfet_g5v0d10v5
* ------------------------------------------------------------------------------
*
* corner.spice, written into the run folder by scripts/characterise.py, holds
* the .lib section and the .temp of the run. Six copies of the device sit at
* Vgs = 0, 0.5, 1.0, 1.3, 2.0 and 3.0 V with drain, source and body at 0; each
* gate source carries a 1 V AC signal, so Cgg = -Im(Ig) / (2 pi f) for that
* copy alone. The last point covers an FG swing of 0.97 x 3.0 V, the largest
* that libcage size accepts.

.include corner.spice

* Devices, one per gate bias
Xbias_a 0 gate_a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1
Vbias_a gate_a 0 dc 0 ac 1
Xbias_b 0 gate_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1
Vbias_b gate_b 0 dc 0.5 ac 1
Xbias_c 0 gate_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1
Vbias_c gate_c 0 dc 1.0 ac 1
Xbias_d 0 gate_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1
Vbias_d gate_d 0 dc 1.3 ac 1
Xbias_e 0 gate_e 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1
Vbias_e gate_e 0 dc 2.0 ac 1
Xbias_f 0 gate_f 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1
Vbias_f gate_f 0 dc 3.0 ac 1

.control
ac lin 1 1e6 1e6

* Capacitance in fF
let omega = 2 * pi * 1e6
let cgg_a = real(-imag(i(vbias_a)) / omega * 1e15)
let cgg_b = real(-imag(i(vbias_b)) / omega * 1e15)
let cgg_c = real(-imag(i(vbias_c)) / omega * 1e15)
let cgg_d = real(-imag(i(vbias_d)) / omega * 1e15)
let cgg_e = real(-imag(i(vbias_e)) / omega * 1e15)
let cgg_f = real(-imag(i(vbias_f)) / omega * 1e15)

* Size as the models took it, in um
let w_um = real(@m.xbias_d.msky130_fd_pr__nfet_g5v0d10v5[w]) * 1e6
let l_um = real(@m.xbias_d.msky130_fd_pr__nfet_g5v0d10v5[l]) * 1e6

* Per drawn area at 1.3 V, in fF/um2
let cgg_per_area = cgg_d / (w_um * l_um)

* Facts: quantity, device, W, L, value
echo "fact cgg_vgs0.0 nfet_g5v0d10v5 $&w_um $&l_um $&cgg_a"
echo "fact cgg_vgs0.5 nfet_g5v0d10v5 $&w_um $&l_um $&cgg_b"
echo "fact cgg_vgs1.0 nfet_g5v0d10v5 $&w_um $&l_um $&cgg_c"
echo "fact cgg_vgs1.3 nfet_g5v0d10v5 $&w_um $&l_um $&cgg_d"
echo "fact cgg_vgs2.0 nfet_g5v0d10v5 $&w_um $&l_um $&cgg_e"
echo "fact cgg_vgs3.0 nfet_g5v0d10v5 $&w_um $&l_um $&cgg_f"
echo "fact cgg_per_area nfet_g5v0d10v5 $&w_um $&l_um $&cgg_per_area"
.endc
.end
