bitline_cap : device capacitance on one bitline in the read state, one corner
* ------------------------------------------------------------------------------
* bitline_cap.sp : small-signal capacitance of the devices on RBL
* ------------------------------------------------------------------------------
*
* corner.spice, written into the run folder by scripts/characterise.py, holds
* the .lib section, the .temp and the supply of the run. Each group of devices
* that nvslice hangs on RBL sits on its own 0 V ammeter from one bitline source
* lvl, which carries a 1 V AC signal, so C = Im(I) / (2 pi f) for that group
* alone. RBL_B, the far side of the equaliser and of the sense pair, sits on
* its own source at the same level without AC. Both sources are stepped from
* the supply down to 1.5 V under it in 0.1 V, with an AC point at 1 MHz at
* each level. Every drain and source of a single-finger device is a
* contacted end 0.29 um long (ad = 0.29 W, pd = 2 (W + 0.29)).

.include corner.spice
.param vfg = 1.25

* Supplies
Vsupply vdd 0 {supply}
Vlevel lvl 0 dc {supply} ac 1
Vother other 0 dc {supply}
Vfg fg 0 {vfg}
Vdata data 0 0

.subckt nmos d g s b params: w=1 l=0.5
X1 d g s b sky130_fd_pr__nfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends nmos
.subckt pmos d g s b params: w=1 l=0.5
X1 d g s b sky130_fd_pr__pfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends pmos

* Read stack of nvpair, RE on, WE off, SG on, SL at 0
Vread lvl read 0
Xread read vdd da 0 nmos w=0.42 l=0.5
Xfg da fg sa 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsource_n 0 vdd sa 0 nmos w=0.42 l=0.5
Xsource_p 0 0 sa vdd pmos w=0.42 l=0.5
Xwrite_n data 0 da 0 nmos w=0.42 l=0.5
Xwrite_p data vdd da vdd pmos w=0.42 l=0.5

* Precharge and equaliser, PRE_B high
Vprecharge lvl precharge 0
Xprecharge precharge vdd vdd vdd pmos w=0.42 l=0.5
Xequaliser precharge vdd other vdd pmos w=0.42 l=0.5

* Gate capacitor, two fingers of 2 um
Vcapacitor lvl capacitor 0
Xcapacitor 0 capacitor 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2

* Sense pair at each characterised input W: SAE low, so the tail is off and
* the reset devices hold both drains at the supply
.subckt sense bitline other vdd params: w=1
Xinput_a vdd bitline tail 0 nmos w={w} l=0.5
Xinput_b vdd other tail 0 nmos w={w} l=0.5
Xtail tail 0 0 0 nmos w=1 l=0.15
.ends sense
Vsense_a lvl sense_a 0
Xsense_a sense_a other vdd sense w=0.42
Vsense_b lvl sense_b 0
Xsense_b sense_b other vdd sense w=0.55
Vsense_c lvl sense_c 0
Xsense_c sense_c other vdd sense w=1
Vsense_d lvl sense_d 0
Xsense_d sense_d other vdd sense w=2

* Replica detector of nvctrl, on the replica's RBL, its output low as
* before it fires. It has a level source of its own: on the ammeter from lvl
* it moved the precharge group's reading at the top levels by up to 24 %.
Vdetect detect 0 dc {supply} ac 1
Xdetect_n 0 detect 0 0 nmos w=0.42 l=0.15
Xdetect_p 0 detect vdd vdd pmos w=3 l=0.5

.control
op
let top = v(vdd)
set top = "$&top"

* Sizes as the models took them, in um
let w_read = real(@m.xread.x1.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_read = real(@m.xread.x1.msky130_fd_pr__nfet_01v8[l]) * 1e6
let w_precharge = real(@m.xprecharge.x1.msky130_fd_pr__pfet_01v8[w]) * 1e6
let l_precharge = real(@m.xprecharge.x1.msky130_fd_pr__pfet_01v8[l]) * 1e6
let w_capacitor = real(@m.xcapacitor.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_capacitor = real(@m.xcapacitor.msky130_fd_pr__nfet_01v8[l]) * 1e6
let w_sense_a = real(@m.xsense_a.xinput_a.x1.msky130_fd_pr__nfet_01v8[w]) * 1e6
let w_sense_b = real(@m.xsense_b.xinput_a.x1.msky130_fd_pr__nfet_01v8[w]) * 1e6
let w_sense_c = real(@m.xsense_c.xinput_a.x1.msky130_fd_pr__nfet_01v8[w]) * 1e6
let w_sense_d = real(@m.xsense_d.xinput_a.x1.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_sense = real(@m.xsense_a.xinput_a.x1.msky130_fd_pr__nfet_01v8[l]) * 1e6
let w_detect = real(@m.xdetect_p.x1.msky130_fd_pr__pfet_01v8[w]) * 1e6
let l_detect = real(@m.xdetect_p.x1.msky130_fd_pr__pfet_01v8[l]) * 1e6
set w_read = "$&w_read"
set l_read = "$&l_read"
set w_precharge = "$&w_precharge"
set l_precharge = "$&l_precharge"
set w_capacitor = "$&w_capacitor"
set l_capacitor = "$&l_capacitor"
set w_sense_a = "$&w_sense_a"
set w_sense_b = "$&w_sense_b"
set w_sense_c = "$&w_sense_c"
set w_sense_d = "$&w_sense_d"
set l_sense = "$&l_sense"
set w_detect = "$&w_detect"
set l_detect = "$&l_detect"

* Capacitance at each level, in fF
foreach drop 0.00 0.10 0.20 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20 1.30 1.40 1.50
  let level = $top - $drop
  alter vlevel dc = $&level
  alter vother dc = $&level
  alter vdetect dc = $&level
  op
  let skew = abs(v(lvl) - $top + $drop) + abs(v(other) - $top + $drop) + abs(v(detect) - $top + $drop)
  if skew > 1e-6
    echo "error: the bitline at drop $drop does not sit at its level"
  end
  ac lin 1 1e6 1e6
  let omega = 2 * pi * 1e6
  let c_read = real(imag(i(vread)) / omega * 1e15)
  let c_precharge = real(imag(i(vprecharge)) / omega * 1e15)
  let c_capacitor = real(imag(i(vcapacitor)) / omega * 1e15)
  let c_sense_a = real(imag(i(vsense_a)) / omega * 1e15)
  let c_sense_b = real(imag(i(vsense_b)) / omega * 1e15)
  let c_sense_c = real(imag(i(vsense_c)) / omega * 1e15)
  let c_sense_d = real(imag(i(vsense_d)) / omega * 1e15)
  let c_detect = real(-imag(i(vdetect)) / omega * 1e15)
  echo "fact cbl_drop{$drop} bitline_read $w_read $l_read $&c_read"
  echo "fact cbl_drop{$drop} bitline_precharge $w_precharge $l_precharge $&c_precharge"
  echo "fact cbl_drop{$drop} bitline_capacitor $w_capacitor $l_capacitor $&c_capacitor"
  echo "fact cbl_drop{$drop} bitline_sense $w_sense_a $l_sense $&c_sense_a"
  echo "fact cbl_drop{$drop} bitline_sense $w_sense_b $l_sense $&c_sense_b"
  echo "fact cbl_drop{$drop} bitline_sense $w_sense_c $l_sense $&c_sense_c"
  echo "fact cbl_drop{$drop} bitline_sense $w_sense_d $l_sense $&c_sense_d"
  echo "fact cbl_drop{$drop} bitline_detect $w_detect $l_detect $&c_detect"
end
.endc
.end
