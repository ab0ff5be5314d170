read_path : read stack, FG device and logic inverter, one corner
* ------------------------------------------------------------------------------
* read_path.sp : read current of one cell of nvpair, one corner
* ------------------------------------------------------------------------------
*
* corner.spice, written into the run folder by scripts/characterise.py, holds
* the .lib section, the .temp and the supply of the run. The read stack is
* one side of nvpair at its drawn sizes: the read gate between the bitline
* and the FG device's drain, its gate at the supply, and the source
* transmission gate, on, between the FG device's source and SL = 0. One
* nested DC sweep steps V_FG from 0.7 to 1.5 V in 25 mV and V_BL from 0.2 to
* 1.9 V in 0.1 V, V_FG the inner one, and each point is checked against the
* level in its name. The FG device alone at Vgs = 1.1 V, Vds = 0.3 V gives
* ion, and an inverter of the logic sizes of nvsense, loaded by a second one
* and driving the next stage, gives tpd_inv. A stage of the delay line of
* nvctrl driving the next gives tpd_delay, and the input level at which the
* replica detector of nvctrl crosses half the supply gives vm_detect.

.include corner.spice

* Supplies
Vsupply vdd 0 {supply}
Vfg fg 0 1.2
Vbl bitline 0 {supply}
Vsl sl 0 0

* Read stack
Xread bitline vdd drain 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
Xfg drain fg source 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1
Xsource_n sl vdd source 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
Xsource_p sl 0 source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1

* FG device alone
Xion ion_drain ion_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1
Vion_gate ion_gate 0 1.1
Vion_drain ion_drain 0 0.3

* Inverter chain, each stage but the last loaded by a second inverter
.subckt inverter a y vdd
XN y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
.ends inverter
Vin stage_0 0 pulse(0 {supply} 0.2n 20p 20p 1.5n 3n)
Xstage_1 stage_0 stage_1 vdd inverter
Xstage_2 stage_1 stage_2 vdd inverter
Xstage_3 stage_2 stage_3 vdd inverter
Xstage_4 stage_3 stage_4 vdd inverter
Xload_1 stage_1 load_1 vdd inverter
Xload_2 stage_2 load_2 vdd inverter
Xload_3 stage_3 load_3 vdd inverter

* Delay line of nvctrl, each stage driving the next
.subckt delay a y vdd
XN y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
.ends delay
Vdelay delay_0 0 pulse(0 {supply} 0.2n 20p 20p 5n 10n)
Xdelay_1 delay_0 delay_1 vdd delay
Xdelay_2 delay_1 delay_2 vdd delay
Xdelay_3 delay_2 delay_3 vdd delay
Xdelay_4 delay_3 delay_4 vdd delay

* Replica detector of nvctrl
Xdetect_n detect_out detect_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
Xdetect_p detect_out detect_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1
Vdetect detect_in 0 0

.control
dc vfg 0.7 1.5 0.025 vbl 0.2 1.9 0.1

* Sizes as the models took them, in um
let w_fg = real(@m.xfg.msky130_fd_pr__nfet_g5v0d10v5[w]) * 1e6
let l_fg = real(@m.xfg.msky130_fd_pr__nfet_g5v0d10v5[l]) * 1e6

* FG device alone, in uA
let ion = -i(vion_drain)[0] * 1e6
echo "fact ion nfet_g5v0d10v5 $&w_fg $&l_fg $&ion"

* Read current at every point, in uA; the sweep runs V_FG fastest
let iread = -i(vbl) * 1e6
let point = 0
foreach bitline 0.20 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10 1.20 1.30 1.40 1.50 1.60 1.70 1.80 1.90
  foreach gate 0.700 0.725 0.750 0.775 0.800 0.825 0.850 0.875 0.900 0.925 0.950 0.975 1.000 1.025 1.050 1.075 1.100 1.125 1.150 1.175 1.200 1.225 1.250 1.275 1.300 1.325 1.350 1.375 1.400 1.425 1.450 1.475 1.500
    let skew = abs(v(fg)[point] - $gate) + abs(v(bitline)[point] - $bitline)
    if skew > 1e-6
      echo "error: sweep point $&point is not V_FG $gate, V_BL $bitline"
    end
    let value = iread[point]
    echo "fact iread_fg{$gate}_bl{$bitline} read_stack $&w_fg $&l_fg $&value"
    let point = point + 1
  end
end
if point <> length(iread)
  echo "error: $&point named points, the sweep holds $&length(iread)"
end

* Inverter and delay stage delays at half the supply, in ps
tran 1p 12n
let half = v(vdd)[0] / 2
set half = $&half
meas tran fall_delay trig v(stage_2) val=$half rise=1 targ v(stage_3) val=$half fall=1
meas tran rise_delay trig v(stage_2) val=$half fall=1 targ v(stage_3) val=$half rise=1
let tpd = (fall_delay + rise_delay) / 2 * 1e12
let w_inv = real(@m.xstage_3.xn.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_inv = real(@m.xstage_3.xn.msky130_fd_pr__nfet_01v8[l]) * 1e6
echo "fact tpd_inv inverter $&w_inv $&l_inv $&tpd"
meas tran fall_delay trig v(delay_2) val=$half rise=1 targ v(delay_3) val=$half fall=1
meas tran rise_delay trig v(delay_2) val=$half fall=1 targ v(delay_3) val=$half rise=1
let tpd = (fall_delay + rise_delay) / 2 * 1e12
let w_delay = real(@m.xdelay_3.xn.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_delay = real(@m.xdelay_3.xn.msky130_fd_pr__nfet_01v8[l]) * 1e6
echo "fact tpd_delay delay_stage $&w_delay $&l_delay $&tpd"

* Detector level, in V
dc vdetect 0 $half 1m
meas dc vm when v(detect_out)=$half fall=1
let w_detect = real(@m.xdetect_p.msky130_fd_pr__pfet_01v8[w]) * 1e6
let l_detect = real(@m.xdetect_p.msky130_fd_pr__pfet_01v8[l]) * 1e6
echo "fact vm_detect detector $&w_detect $&l_detect $&vm"
.endc
.end
