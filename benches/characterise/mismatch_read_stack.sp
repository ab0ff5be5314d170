mismatch : current spread of the read stack at the read bias
* ------------------------------------------------------------------------------
* mismatch_read_stack.sp : 400 mismatch samples of the read stack current
* ------------------------------------------------------------------------------
*
* corner.spice, written into the run folder by scripts/characterise.py, selects
* section tt_mm (MC_MM_SWITCH = 1, MC_PR_SWITCH = 0) at the tt temperature and
* supply: device mismatch only. Each instance is the read stack of read_path.sp,
* read gate, FG device and source transmission gate, with its own bitline
* source at VDD - 0.3 V; all FG gates share one source. The kit draws the
* mismatch of every device of an instance once, so the 400 instances are 400
* samples of the whole stack. .option seed fixes the draw. One DC sweep of
* V_FG from 1.14 to 1.46 V in 10 mV, and each instance prints its current at
* every point on one sweep line, in uA.

.include corner.spice
.option seed=3

* One sample, twenty samples
.subckt stack fg vdd
Vbl bitline 0 {supply - 0.3}
Xread bitline vdd drain 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
Xfg drain fg source 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1
Xsource_n 0 vdd source 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
Xsource_p 0 0 source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
.ends stack

.subckt twenty fg vdd
Xsample_0 fg vdd stack
Xsample_1 fg vdd stack
Xsample_2 fg vdd stack
Xsample_3 fg vdd stack
Xsample_4 fg vdd stack
Xsample_5 fg vdd stack
Xsample_6 fg vdd stack
Xsample_7 fg vdd stack
Xsample_8 fg vdd stack
Xsample_9 fg vdd stack
Xsample_10 fg vdd stack
Xsample_11 fg vdd stack
Xsample_12 fg vdd stack
Xsample_13 fg vdd stack
Xsample_14 fg vdd stack
Xsample_15 fg vdd stack
Xsample_16 fg vdd stack
Xsample_17 fg vdd stack
Xsample_18 fg vdd stack
Xsample_19 fg vdd stack
.ends twenty

* Four hundred samples
Xgroup_0 fg vdd twenty
Xgroup_1 fg vdd twenty
Xgroup_2 fg vdd twenty
Xgroup_3 fg vdd twenty
Xgroup_4 fg vdd twenty
Xgroup_5 fg vdd twenty
Xgroup_6 fg vdd twenty
Xgroup_7 fg vdd twenty
Xgroup_8 fg vdd twenty
Xgroup_9 fg vdd twenty
Xgroup_10 fg vdd twenty
Xgroup_11 fg vdd twenty
Xgroup_12 fg vdd twenty
Xgroup_13 fg vdd twenty
Xgroup_14 fg vdd twenty
Xgroup_15 fg vdd twenty
Xgroup_16 fg vdd twenty
Xgroup_17 fg vdd twenty
Xgroup_18 fg vdd twenty
Xgroup_19 fg vdd twenty
Vsupply vdd 0 {supply}
Vfg fg 0 1.3

.control
dc vfg 1.14 1.46 0.01

* Size as the models took it, in um
let w_um = real(@m.xgroup_0.xsample_0.xfg.msky130_fd_pr__nfet_g5v0d10v5[w]) * 1e6
let l_um = real(@m.xgroup_0.xsample_0.xfg.msky130_fd_pr__nfet_g5v0d10v5[l]) * 1e6

* FG levels of the sweep
let levels = v(fg)
echo sweep stack_fg read_stack $&w_um $&l_um $&levels

* Current of each sample; the source name is built as a string, and braces
* end the variable name where a dot would not
let group = 0
while group < 20
  set group_name = "v.xgroup_$&group"
  let member = 0
  while member < 20
    set source_name = "{$group_name}.xsample_$&member"
    let current = -{$source_name}.vbl#branch * 1e6
    echo sweep stack_current read_stack $&w_um $&l_um $&current
    let member = member + 1
  end
  let group = group + 1
end
.endc
.end
