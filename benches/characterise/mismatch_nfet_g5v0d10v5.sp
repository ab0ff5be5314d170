mismatch : threshold spread of the thick-oxide NMOS
* ------------------------------------------------------------------------------
* mismatch_nfet_g5v0d10v5.sp : 100 mismatch samples of nfet_g5v0d10v5 Vth
* ------------------------------------------------------------------------------
*
* corner.spice, written into the run folder by scripts/characterise.py, selects
* section tt_mm (MC_MM_SWITCH = 1, MC_PR_SWITCH = 0) at 27 C: device mismatch
* only. The kit draws the AGAUSS mismatch term once per device instance, so
* the 100 instances below are 100 samples. .option seed fixes the draw;
* set rndseed does not reach it. Vth is taken by constant current,
* |Id| = 100 nA x W/L = 125 nA at Vds = 0.1 V.

.include corner.spice
.option seed=1

* One sample, ten samples
.subckt sample gate
Xdevice drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 nf=1
Vdrain drain 0 0.1
.ends sample

.subckt ten gate
Xsample_0 gate sample
Xsample_1 gate sample
Xsample_2 gate sample
Xsample_3 gate sample
Xsample_4 gate sample
Xsample_5 gate sample
Xsample_6 gate sample
Xsample_7 gate sample
Xsample_8 gate sample
Xsample_9 gate sample
.ends ten

* Hundred samples
Xgroup_0 gate ten
Xgroup_1 gate ten
Xgroup_2 gate ten
Xgroup_3 gate ten
Xgroup_4 gate ten
Xgroup_5 gate ten
Xgroup_6 gate ten
Xgroup_7 gate ten
Xgroup_8 gate ten
Xgroup_9 gate ten
Vgate gate 0 0

.control
dc vgate 0 1.5 0.001

* Size as the models took it, in um
let w_um = real(@m.xgroup_0.xsample_0.xdevice.msky130_fd_pr__nfet_g5v0d10v5[w]) * 1e6
let l_um = real(@m.xgroup_0.xsample_0.xdevice.msky130_fd_pr__nfet_g5v0d10v5[l]) * 1e6

* Crossing of each sample; the source name is built as a string, and braces
* end the variable name where a dot would not
let group = 0
while group < 10
  set group_name = "v.xgroup_$&group"
  let member = 0
  while member < 10
    set source_name = "{$group_name}.xsample_$&member"
    let current = -{$source_name}.vdrain#branch
    meas dc vth when current=125e-9
    echo "fact vth_sample nfet_g5v0d10v5 $&w_um $&l_um $&vth"
    unlet vth
    let member = member + 1
  end
  let group = group + 1
end
.endc
.end
