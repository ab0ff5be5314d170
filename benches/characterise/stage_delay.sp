stage_delay : logic stage delays and load capacitance, one corner
* ------------------------------------------------------------------------------
* stage_delay.sp : delay tables of the nvctrl stages and their loads
* ------------------------------------------------------------------------------
*
* corner.spice, written into the run folder by scripts/characterise.py, holds
* the .lib section, the .temp and the supply of the run. Three stages share
* one input source, each with a linear capacitor of its own at its output:
* the logic inverter of nvsense (nfet_01v8 0.42/0.15, pfet_01v8 0.42/0.5),
* the delay line stage of nvctrl (both 0.42/1) and the replica detector of
* nvctrl (nfet_01v8 0.42/0.15, pfet_01v8 3/0.5). The input rises from 0 to
* the supply in a linear ramp, stays 150 ns and falls in a ramp as long. For
* every load from 1 to 300 fF and every ramp from 20 ps to 10 ns, one start
* gives the delay from the start of each input ramp to the output at half
* the supply, which is never negative, and the output's 10 to 90 % time.
*
* Gate charge: one device per size, W = 1 um, its gate ramped from 0 to the
* supply in 1 ns, held, and ramped back; drain, source and body of an NMOS
* at 0 and of a PMOS at the supply. The charge from each ramp's start to half
* the supply, over half the supply, is the gate capacitance that a rising
* and a falling edge sees. Junction: an off device, W = 1 um, its drain
* ramped away from its source's rail across the supply, once with a
* contacted end 0.29 um long (ad = 0.29 W, pd = 2 (W + 0.29)) and once
* without; the difference of the charges over the supply.

.include corner.spice
.param load = 1
.param ramp = 20

* Supplies
Vsupply vdd 0 {supply}
Vin in 0 pulse(0 {supply} 1n {ramp * 1p} {ramp * 1p} 150n 400n)

* Stages, each on its own load
XinvN inverter in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XinvP inverter in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
Cinv inverter 0 {load * 1f}
XdelayN delay_stage in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
XdelayP delay_stage in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
Cdelay delay_stage 0 {load * 1f}
XdetectN detector in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XdetectP detector in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1
Cdetect detector 0 {load * 1f}

* Gates, each on its own ramp
Vgate_n015 gate_n015 0 pwl(0 0 1n 0 2n {supply} 4n {supply} 5n 0)
Xgate_n015 0 gate_n015 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
Vgate_n050 gate_n050 0 pwl(0 0 1n 0 2n {supply} 4n {supply} 5n 0)
Xgate_n050 0 gate_n050 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
Vgate_n100 gate_n100 0 pwl(0 0 1n 0 2n {supply} 4n {supply} 5n 0)
Xgate_n100 0 gate_n100 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
Vgate_p050 gate_p050 0 pwl(0 0 1n 0 2n {supply} 4n {supply} 5n 0)
Xgate_p050 vdd gate_p050 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
Vgate_p100 gate_p100 0 pwl(0 0 1n 0 2n {supply} 4n {supply} 5n 0)
Xgate_p100 vdd gate_p100 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1

* Drains with and without their contacted end
Vdrain_n drain_n 0 pwl(0 0 1n 0 2n {supply})
Xdrain_n drain_n 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vbare_n bare_n 0 pwl(0 0 1n 0 2n {supply})
Xbare_n bare_n 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
Vdrain_p drain_p 0 pwl(0 {supply} 1n {supply} 2n 0)
Xdrain_p drain_p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vbare_p bare_p 0 pwl(0 {supply} 1n {supply} 2n 0)
Xbare_p bare_p vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1

.control
* Gate and junction capacitance per um of W, in fF/um
tran 1p 6n
let vdd_now = v(vdd)[0]
let half = vdd_now / 2
meas tran q_rise integ i(vgate_n015) from=1n to=1.5n
meas tran q_fall integ i(vgate_n015) from=4n to=4.5n
let w_um = real(@m.xgate_n015.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_um = real(@m.xgate_n015.msky130_fd_pr__nfet_01v8[l]) * 1e6
let c_rise = abs(q_rise) / half * 1e15 / w_um
let c_fall = abs(q_fall) / half * 1e15 / w_um
echo "fact cgate_rise nfet_01v8 $&w_um $&l_um $&c_rise"
echo "fact cgate_fall nfet_01v8 $&w_um $&l_um $&c_fall"
meas tran q_rise integ i(vgate_n050) from=1n to=1.5n
meas tran q_fall integ i(vgate_n050) from=4n to=4.5n
let w_um = real(@m.xgate_n050.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_um = real(@m.xgate_n050.msky130_fd_pr__nfet_01v8[l]) * 1e6
let c_rise = abs(q_rise) / half * 1e15 / w_um
let c_fall = abs(q_fall) / half * 1e15 / w_um
echo "fact cgate_rise nfet_01v8 $&w_um $&l_um $&c_rise"
echo "fact cgate_fall nfet_01v8 $&w_um $&l_um $&c_fall"
meas tran q_rise integ i(vgate_n100) from=1n to=1.5n
meas tran q_fall integ i(vgate_n100) from=4n to=4.5n
let w_um = real(@m.xgate_n100.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_um = real(@m.xgate_n100.msky130_fd_pr__nfet_01v8[l]) * 1e6
let c_rise = abs(q_rise) / half * 1e15 / w_um
let c_fall = abs(q_fall) / half * 1e15 / w_um
echo "fact cgate_rise nfet_01v8 $&w_um $&l_um $&c_rise"
echo "fact cgate_fall nfet_01v8 $&w_um $&l_um $&c_fall"
meas tran q_rise integ i(vgate_p050) from=1n to=1.5n
meas tran q_fall integ i(vgate_p050) from=4n to=4.5n
let w_um = real(@m.xgate_p050.msky130_fd_pr__pfet_01v8[w]) * 1e6
let l_um = real(@m.xgate_p050.msky130_fd_pr__pfet_01v8[l]) * 1e6
let c_rise = abs(q_rise) / half * 1e15 / w_um
let c_fall = abs(q_fall) / half * 1e15 / w_um
echo "fact cgate_rise pfet_01v8 $&w_um $&l_um $&c_rise"
echo "fact cgate_fall pfet_01v8 $&w_um $&l_um $&c_fall"
meas tran q_rise integ i(vgate_p100) from=1n to=1.5n
meas tran q_fall integ i(vgate_p100) from=4n to=4.5n
let w_um = real(@m.xgate_p100.msky130_fd_pr__pfet_01v8[w]) * 1e6
let l_um = real(@m.xgate_p100.msky130_fd_pr__pfet_01v8[l]) * 1e6
let c_rise = abs(q_rise) / half * 1e15 / w_um
let c_fall = abs(q_fall) / half * 1e15 / w_um
echo "fact cgate_rise pfet_01v8 $&w_um $&l_um $&c_rise"
echo "fact cgate_fall pfet_01v8 $&w_um $&l_um $&c_fall"
meas tran q_drain_n integ i(vdrain_n) from=1n to=2n
meas tran q_bare_n integ i(vbare_n) from=1n to=2n
meas tran q_drain_p integ i(vdrain_p) from=1n to=2n
meas tran q_bare_p integ i(vbare_p) from=1n to=2n
let w_n = real(@m.xdrain_n.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_n = real(@m.xdrain_n.msky130_fd_pr__nfet_01v8[l]) * 1e6
let w_p = real(@m.xdrain_p.msky130_fd_pr__pfet_01v8[w]) * 1e6
let l_p = real(@m.xdrain_p.msky130_fd_pr__pfet_01v8[l]) * 1e6
let junction_n = (abs(q_drain_n) - abs(q_bare_n)) / vdd_now * 1e15 / w_n
let junction_p = (abs(q_drain_p) - abs(q_bare_p)) / vdd_now * 1e15 / w_p
echo "fact cjunction nfet_01v8 $&w_n $&l_n $&junction_n"
echo "fact cjunction pfet_01v8 $&w_p $&l_p $&junction_p"

* Sizes of the stages as the models took them, in um: W and L of the NMOS,
* of the PMOS for the detector
let w_inverter = real(@m.xinvn.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_inverter = real(@m.xinvn.msky130_fd_pr__nfet_01v8[l]) * 1e6
let w_delay_stage = real(@m.xdelayn.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_delay_stage = real(@m.xdelayn.msky130_fd_pr__nfet_01v8[l]) * 1e6
let w_detector = real(@m.xdetectp.msky130_fd_pr__pfet_01v8[w]) * 1e6
let l_detector = real(@m.xdetectp.msky130_fd_pr__pfet_01v8[l]) * 1e6

* Stage delays from the start of each input ramp and output times, in ps.
* The vectors of the sizes go with each reset, so they are kept as words.
set w_inverter = $&w_inverter
set l_inverter = $&l_inverter
set w_delay_stage = $&w_delay_stage
set l_delay_stage = $&l_delay_stage
set w_detector = $&w_detector
set l_detector = $&l_detector
foreach load 1 3 10 30 100 300
  foreach ramp 20 300 1000 3000 10000
    alterparam load = $load
    alterparam ramp = $ramp
    reset
    tran 1p 320n 0 10p
    let half = v(vdd)[0] / 2
    let low = v(vdd)[0] * 0.1
    let high = v(vdd)[0] * 0.9
    let falls = 1e-9
    let rises = 1e-9 + $ramp * 1e-12 + 150e-9
    meas tran t_fall when v(inverter)=$&half fall=1
    meas tran t_rise when v(inverter)=$&half rise=1
    meas tran s_fall trig v(inverter) val=$&high fall=1 targ v(inverter) val=$&low fall=1
    meas tran s_rise trig v(inverter) val=$&low rise=1 targ v(inverter) val=$&high rise=1
    let d_fall = (t_fall - falls) * 1e12
    let d_rise = (t_rise - rises) * 1e12
    let s_fall = s_fall * 1e12
    let s_rise = s_rise * 1e12
    echo "fact delay_fall_c{$load}_t{$ramp} inverter $w_inverter $l_inverter $&d_fall"
    echo "fact delay_rise_c{$load}_t{$ramp} inverter $w_inverter $l_inverter $&d_rise"
    echo "fact slew_fall_c{$load}_t{$ramp} inverter $w_inverter $l_inverter $&s_fall"
    echo "fact slew_rise_c{$load}_t{$ramp} inverter $w_inverter $l_inverter $&s_rise"
    meas tran t_fall when v(delay_stage)=$&half fall=1
    meas tran t_rise when v(delay_stage)=$&half rise=1
    meas tran s_fall trig v(delay_stage) val=$&high fall=1 targ v(delay_stage) val=$&low fall=1
    meas tran s_rise trig v(delay_stage) val=$&low rise=1 targ v(delay_stage) val=$&high rise=1
    let d_fall = (t_fall - falls) * 1e12
    let d_rise = (t_rise - rises) * 1e12
    let s_fall = s_fall * 1e12
    let s_rise = s_rise * 1e12
    echo "fact delay_fall_c{$load}_t{$ramp} delay_stage $w_delay_stage $l_delay_stage $&d_fall"
    echo "fact delay_rise_c{$load}_t{$ramp} delay_stage $w_delay_stage $l_delay_stage $&d_rise"
    echo "fact slew_fall_c{$load}_t{$ramp} delay_stage $w_delay_stage $l_delay_stage $&s_fall"
    echo "fact slew_rise_c{$load}_t{$ramp} delay_stage $w_delay_stage $l_delay_stage $&s_rise"
    meas tran t_fall when v(detector)=$&half fall=1
    meas tran t_rise when v(detector)=$&half rise=1
    meas tran s_fall trig v(detector) val=$&high fall=1 targ v(detector) val=$&low fall=1
    meas tran s_rise trig v(detector) val=$&low rise=1 targ v(detector) val=$&high rise=1
    let d_fall = (t_fall - falls) * 1e12
    let d_rise = (t_rise - rises) * 1e12
    let s_fall = s_fall * 1e12
    let s_rise = s_rise * 1e12
    echo "fact delay_fall_c{$load}_t{$ramp} detector $w_detector $l_detector $&d_fall"
    echo "fact delay_rise_c{$load}_t{$ramp} detector $w_detector $l_detector $&d_rise"
    echo "fact slew_fall_c{$load}_t{$ramp} detector $w_detector $l_detector $&s_fall"
    echo "fact slew_rise_c{$load}_t{$ramp} detector $w_detector $l_detector $&s_rise"
  end
end
.endc
.end
