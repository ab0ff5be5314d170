mismatch : threshold spread of the thin-oxide NMOS
* ------------------------------------------------------------------------------
* mismatch_nfet_01v8.sp : 100 mismatch samples of nfet_01v8 Vth at four widths
* ------------------------------------------------------------------------------
*
* corner.spice, written into the run folder by scripts/characterise.py, selects
* section tt_mm (MC_MM_SWITCH = 1, MC_PR_SWITCH = 0) at the tt temperature:
* device mismatch only. The kit draws the AGAUSS mismatch term once per device
* instance, so the 100 instances of a size are 100 samples. The widths 0.42,
* 0.55, 1.0 and 2.0 um at L 0.5 um are the choices of the sense pair. .option
* seed fixes the draw; set rndseed does not reach it. Vth is taken by constant
* current, |Id| = 100 nA x W/L at Vds = 0.1 V.

.include corner.spice
.option seed=2

* One sample and ten samples of each size
.subckt sample_a gate
Xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
Vdrain drain 0 0.1
.ends sample_a

.subckt ten_a gate
Xsample_0 gate sample_a
Xsample_1 gate sample_a
Xsample_2 gate sample_a
Xsample_3 gate sample_a
Xsample_4 gate sample_a
Xsample_5 gate sample_a
Xsample_6 gate sample_a
Xsample_7 gate sample_a
Xsample_8 gate sample_a
Xsample_9 gate sample_a
.ends ten_a

.subckt sample_b gate
Xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 nf=1
Vdrain drain 0 0.1
.ends sample_b

.subckt ten_b gate
Xsample_0 gate sample_b
Xsample_1 gate sample_b
Xsample_2 gate sample_b
Xsample_3 gate sample_b
Xsample_4 gate sample_b
Xsample_5 gate sample_b
Xsample_6 gate sample_b
Xsample_7 gate sample_b
Xsample_8 gate sample_b
Xsample_9 gate sample_b
.ends ten_b

.subckt sample_c gate
Xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
Vdrain drain 0 0.1
.ends sample_c

.subckt ten_c gate
Xsample_0 gate sample_c
Xsample_1 gate sample_c
Xsample_2 gate sample_c
Xsample_3 gate sample_c
Xsample_4 gate sample_c
Xsample_5 gate sample_c
Xsample_6 gate sample_c
Xsample_7 gate sample_c
Xsample_8 gate sample_c
Xsample_9 gate sample_c
.ends ten_c

.subckt sample_d gate
Xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
Vdrain drain 0 0.1
.ends sample_d

.subckt ten_d gate
Xsample_0 gate sample_d
Xsample_1 gate sample_d
Xsample_2 gate sample_d
Xsample_3 gate sample_d
Xsample_4 gate sample_d
Xsample_5 gate sample_d
Xsample_6 gate sample_d
Xsample_7 gate sample_d
Xsample_8 gate sample_d
Xsample_9 gate sample_d
.ends ten_d

* Hundred samples at W 0.42 um
Xa_0 gate ten_a
Xa_1 gate ten_a
Xa_2 gate ten_a
Xa_3 gate ten_a
Xa_4 gate ten_a
Xa_5 gate ten_a
Xa_6 gate ten_a
Xa_7 gate ten_a
Xa_8 gate ten_a
Xa_9 gate ten_a

* Hundred samples at W 0.55 um
Xb_0 gate ten_b
Xb_1 gate ten_b
Xb_2 gate ten_b
Xb_3 gate ten_b
Xb_4 gate ten_b
Xb_5 gate ten_b
Xb_6 gate ten_b
Xb_7 gate ten_b
Xb_8 gate ten_b
Xb_9 gate ten_b

* Hundred samples at W 1 um
Xc_0 gate ten_c
Xc_1 gate ten_c
Xc_2 gate ten_c
Xc_3 gate ten_c
Xc_4 gate ten_c
Xc_5 gate ten_c
Xc_6 gate ten_c
Xc_7 gate ten_c
Xc_8 gate ten_c
Xc_9 gate ten_c

* Hundred samples at W 2 um
Xd_0 gate ten_d
Xd_1 gate ten_d
Xd_2 gate ten_d
Xd_3 gate ten_d
Xd_4 gate ten_d
Xd_5 gate ten_d
Xd_6 gate ten_d
Xd_7 gate ten_d
Xd_8 gate ten_d
Xd_9 gate ten_d
Vgate gate 0 0

.control
dc vgate 0 1.5 0.001

* Sizes as the models took them, in um
let w_a = real(@m.xa_0.xsample_0.xdevice.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_a = real(@m.xa_0.xsample_0.xdevice.msky130_fd_pr__nfet_01v8[l]) * 1e6
let w_b = real(@m.xb_0.xsample_0.xdevice.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_b = real(@m.xb_0.xsample_0.xdevice.msky130_fd_pr__nfet_01v8[l]) * 1e6
let w_c = real(@m.xc_0.xsample_0.xdevice.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_c = real(@m.xc_0.xsample_0.xdevice.msky130_fd_pr__nfet_01v8[l]) * 1e6
let w_d = real(@m.xd_0.xsample_0.xdevice.msky130_fd_pr__nfet_01v8[w]) * 1e6
let l_d = real(@m.xd_0.xsample_0.xdevice.msky130_fd_pr__nfet_01v8[l]) * 1e6

* Crossing of each sample; the source name is built as a string, and braces
* end the variable name where a dot would not
* Crossings at W 0.42 um, |Id| = 84 nA
let group = 0
while group < 10
  set group_name = "v.xa_$&group"
  let member = 0
  while member < 10
    set source_name = "{$group_name}.xsample_$&member"
    let current = -{$source_name}.vdrain#branch
    meas dc vth when current=84e-9
    echo "fact vth_sample nfet_01v8 $&w_a $&l_a $&vth"
    unlet vth
    let member = member + 1
  end
  let group = group + 1
end

* Crossings at W 0.55 um, |Id| = 110 nA
let group = 0
while group < 10
  set group_name = "v.xb_$&group"
  let member = 0
  while member < 10
    set source_name = "{$group_name}.xsample_$&member"
    let current = -{$source_name}.vdrain#branch
    meas dc vth when current=110e-9
    echo "fact vth_sample nfet_01v8 $&w_b $&l_b $&vth"
    unlet vth
    let member = member + 1
  end
  let group = group + 1
end

* Crossings at W 1 um, |Id| = 200 nA
let group = 0
while group < 10
  set group_name = "v.xc_$&group"
  let member = 0
  while member < 10
    set source_name = "{$group_name}.xsample_$&member"
    let current = -{$source_name}.vdrain#branch
    meas dc vth when current=200e-9
    echo "fact vth_sample nfet_01v8 $&w_c $&l_c $&vth"
    unlet vth
    let member = member + 1
  end
  let group = group + 1
end

* Crossings at W 2 um, |Id| = 400 nA
let group = 0
while group < 10
  set group_name = "v.xd_$&group"
  let member = 0
  while member < 10
    set source_name = "{$group_name}.xsample_$&member"
    let current = -{$source_name}.vdrain#branch
    meas dc vth when current=400e-9
    echo "fact vth_sample nfet_01v8 $&w_d $&l_d $&vth"
    unlet vth
    let member = member + 1
  end
  let group = group + 1
end
.endc
.end
