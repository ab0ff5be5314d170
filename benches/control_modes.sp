control modes: nvctrl outputs for every combination of SET, RE, WE and ERASE
* ------------------------------------------------------------------------------
* control_modes.sp : nvctrl outputs against the mode table
* ------------------------------------------------------------------------------
*
* The inputs count through the 16 combinations twice, 20 ns each, first with
* the replica bitline RBLR at VDD and then with it at 0 V, as after the
* replica has discharged. Slot k holds combination k mod 16, in the order
* SET, RE, WE, ERASE from the top bit. The outputs are sampled at the end of
* each slot, after CAP has followed SAE: at ss_hot the delay line and the
* bus load take more than 9.9 ns from RE to CAP, past the end of a 10 ns slot.
* The largest time step is 17 ps: with 20 ps, a step landed a rounding error
* short of an input's edge and ngspice stopped with a time step too small.
*
* A slot is wrong where an output differs from the mode table or stands
* between 10 % and 90 % of VDD. Two or more inputs high must give idle.

.param slot = 20n
.param t0   = 1n
.param edge = 50p

Xdut set re we erase rblr we_l we_b sg sg_b re_l pre_b sae cap set_l vdd 0 nvctrl

* Bus loads
Cwe   we_l  0 50f
Cweb  we_b  0 50f
Csg   sg    0 50f
Csgb  sg_b  0 50f
Cre   re_l  0 50f
Cpre  pre_b 0 50f
Csae  sae   0 50f
Ccap  cap   0 50f
Cset  set_l 0 50f

* Inputs, ERASE the fastest, written edge by edge: periodic pulse sources
* put two breakpoints one rounding step apart after a few periods, and
* ngspice stopped there with a time step too small. WE, RE and SET change
* 0.5, 1 and 1.5 ns into a slot, so no two inputs switch at one instant.
Vvdd   vdd   0 pwl(0 0 0.2n {vdd})
Verase erase 0 pwl(0 0
+ {t0 + 1 * slot} 0 {t0 + 1 * slot + edge} {vdd}
+ {t0 + 2 * slot} {vdd} {t0 + 2 * slot + edge} 0
+ {t0 + 3 * slot} 0 {t0 + 3 * slot + edge} {vdd}
+ {t0 + 4 * slot} {vdd} {t0 + 4 * slot + edge} 0
+ {t0 + 5 * slot} 0 {t0 + 5 * slot + edge} {vdd}
+ {t0 + 6 * slot} {vdd} {t0 + 6 * slot + edge} 0
+ {t0 + 7 * slot} 0 {t0 + 7 * slot + edge} {vdd}
+ {t0 + 8 * slot} {vdd} {t0 + 8 * slot + edge} 0
+ {t0 + 9 * slot} 0 {t0 + 9 * slot + edge} {vdd}
+ {t0 + 10 * slot} {vdd} {t0 + 10 * slot + edge} 0
+ {t0 + 11 * slot} 0 {t0 + 11 * slot + edge} {vdd}
+ {t0 + 12 * slot} {vdd} {t0 + 12 * slot + edge} 0
+ {t0 + 13 * slot} 0 {t0 + 13 * slot + edge} {vdd}
+ {t0 + 14 * slot} {vdd} {t0 + 14 * slot + edge} 0
+ {t0 + 15 * slot} 0 {t0 + 15 * slot + edge} {vdd}
+ {t0 + 16 * slot} {vdd} {t0 + 16 * slot + edge} 0
+ {t0 + 17 * slot} 0 {t0 + 17 * slot + edge} {vdd}
+ {t0 + 18 * slot} {vdd} {t0 + 18 * slot + edge} 0
+ {t0 + 19 * slot} 0 {t0 + 19 * slot + edge} {vdd}
+ {t0 + 20 * slot} {vdd} {t0 + 20 * slot + edge} 0
+ {t0 + 21 * slot} 0 {t0 + 21 * slot + edge} {vdd}
+ {t0 + 22 * slot} {vdd} {t0 + 22 * slot + edge} 0
+ {t0 + 23 * slot} 0 {t0 + 23 * slot + edge} {vdd}
+ {t0 + 24 * slot} {vdd} {t0 + 24 * slot + edge} 0
+ {t0 + 25 * slot} 0 {t0 + 25 * slot + edge} {vdd}
+ {t0 + 26 * slot} {vdd} {t0 + 26 * slot + edge} 0
+ {t0 + 27 * slot} 0 {t0 + 27 * slot + edge} {vdd}
+ {t0 + 28 * slot} {vdd} {t0 + 28 * slot + edge} 0
+ {t0 + 29 * slot} 0 {t0 + 29 * slot + edge} {vdd}
+ {t0 + 30 * slot} {vdd} {t0 + 30 * slot + edge} 0
+ {t0 + 31 * slot} 0 {t0 + 31 * slot + edge} {vdd})
Vwe    we    0 pwl(0 0
+ {t0 + 2 * slot + 0.5n} 0 {t0 + 2 * slot + 0.5n + edge} {vdd}
+ {t0 + 4 * slot + 0.5n} {vdd} {t0 + 4 * slot + 0.5n + edge} 0
+ {t0 + 6 * slot + 0.5n} 0 {t0 + 6 * slot + 0.5n + edge} {vdd}
+ {t0 + 8 * slot + 0.5n} {vdd} {t0 + 8 * slot + 0.5n + edge} 0
+ {t0 + 10 * slot + 0.5n} 0 {t0 + 10 * slot + 0.5n + edge} {vdd}
+ {t0 + 12 * slot + 0.5n} {vdd} {t0 + 12 * slot + 0.5n + edge} 0
+ {t0 + 14 * slot + 0.5n} 0 {t0 + 14 * slot + 0.5n + edge} {vdd}
+ {t0 + 16 * slot + 0.5n} {vdd} {t0 + 16 * slot + 0.5n + edge} 0
+ {t0 + 18 * slot + 0.5n} 0 {t0 + 18 * slot + 0.5n + edge} {vdd}
+ {t0 + 20 * slot + 0.5n} {vdd} {t0 + 20 * slot + 0.5n + edge} 0
+ {t0 + 22 * slot + 0.5n} 0 {t0 + 22 * slot + 0.5n + edge} {vdd}
+ {t0 + 24 * slot + 0.5n} {vdd} {t0 + 24 * slot + 0.5n + edge} 0
+ {t0 + 26 * slot + 0.5n} 0 {t0 + 26 * slot + 0.5n + edge} {vdd}
+ {t0 + 28 * slot + 0.5n} {vdd} {t0 + 28 * slot + 0.5n + edge} 0
+ {t0 + 30 * slot + 0.5n} 0 {t0 + 30 * slot + 0.5n + edge} {vdd})
Vre    re    0 pwl(0 0
+ {t0 + 4 * slot + 1n} 0 {t0 + 4 * slot + 1n + edge} {vdd}
+ {t0 + 8 * slot + 1n} {vdd} {t0 + 8 * slot + 1n + edge} 0
+ {t0 + 12 * slot + 1n} 0 {t0 + 12 * slot + 1n + edge} {vdd}
+ {t0 + 16 * slot + 1n} {vdd} {t0 + 16 * slot + 1n + edge} 0
+ {t0 + 20 * slot + 1n} 0 {t0 + 20 * slot + 1n + edge} {vdd}
+ {t0 + 24 * slot + 1n} {vdd} {t0 + 24 * slot + 1n + edge} 0
+ {t0 + 28 * slot + 1n} 0 {t0 + 28 * slot + 1n + edge} {vdd})
Vset   set   0 pwl(0 0
+ {t0 + 8 * slot + 1.5n} 0 {t0 + 8 * slot + 1.5n + edge} {vdd}
+ {t0 + 16 * slot + 1.5n} {vdd} {t0 + 16 * slot + 1.5n + edge} 0
+ {t0 + 24 * slot + 1.5n} 0 {t0 + 24 * slot + 1.5n + edge} {vdd})
Vrblr  rblr_s 0 pwl(0 0 0.2n {vdd} {t0 + 16 * slot} {vdd} {t0 + 16 * slot + edge} 0)

* The replica bitline through the resistance of a replica cell's read path
* and with a bitline's capacitance
Rrblr  rblr_s rblr 1k
Crblr  rblr  0 10f

* Slot times in s, for the control section
Vtslot tslot 0 {slot}
Rtslot tslot 0 1
Vtzero tzero 0 {t0}
Rtzero tzero 0 1

.control
set num_threads=1
let slot = @vtslot[dc]
let t0 = @vtzero[dc]
let t_stop = t0 + 32 * slot
set t_stop = $&t_stop
tran 10p $t_stop 0 17p
meas tran vdd_now find v(vdd) at=$&t0
let low = 0.1 * vdd_now
let high = 0.9 * vdd_now
set outputs = ( sg sg_b we_l we_b re_l pre_b sae cap set_l )

let errors = 0
let k = 0
while k lt 32
  let combo = k - 16 * floor(k / 16)
  let in_set = floor(combo / 8)
  let in_re = floor(combo / 4) - 2 * floor(combo / 8)
  let in_we = floor(combo / 2) - 2 * floor(combo / 4)
  let in_erase = combo - 2 * floor(combo / 2)
  let tripped = floor(k / 16)
  let one = (in_set + in_re + in_we + in_erase) eq 1

  * Mode table
  let want_sg = one and (in_set or in_re or in_erase)
  let want_sg_b = not want_sg
  let want_we_l = one and in_we
  let want_we_b = not want_we_l
  let want_sae = one and in_re and tripped
  let want_re_l = one and (in_set or (in_re and not want_sae))
  let want_pre_b = one and in_re
  let want_cap = want_sae
  let want_set_l = one and in_set

  let at = t0 + (k + 1) * slot - 0.1e-9
  set at = $&at
  set slot_k = $&k
  echo "combo_$slot_k = $&combo"
  let wrong = 0
  foreach out $outputs
    meas tran level find v($out) at=$at
    let bit = (level gt high) + 2 * ((level ge low) and (level le high))
    echo "{$out}_{$slot_k} = $&bit"
    let wrong = wrong or (bit ne want_$out)
  end
  let errors = errors + wrong
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
