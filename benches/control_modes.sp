control modes: nvctrl outputs for every combination of SET, RE, WE and ERASE
* ------------------------------------------------------------------------------
* control_modes.sp : nvctrl outputs against the mode table
* ------------------------------------------------------------------------------
*
* The inputs count through the 16 combinations twice, 10 ns each, first with
* the replica bitline RBLR at VDD and then with it at 0 V, as after the
* replica has discharged. Slot k holds combination k mod 16, in the order
* SET, RE, WE, ERASE from the top bit. The outputs are sampled at the end of
* each slot, after CAP has followed SAE.
*
* A slot is wrong where an output differs from the mode table or stands
* between 10 % and 90 % of VDD. Two or more inputs high must give idle.

.param slot = 10n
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

* Inputs, ERASE the fastest. They change 1 ps apart, because edges of
* several pulse sources at one instant stopped ngspice with a time step too
* small.
Vvdd   vdd   0 pwl(0 0 0.2n {vdd})
Verase erase 0 pulse(0 {vdd} {t0 + slot} {edge} {edge} {slot - edge} {2 * slot})
Vwe    we    0 pulse(0 {vdd} {t0 + 2 * slot + 1p} {edge} {edge} {2 * slot - edge} {4 * slot})
Vre    re    0 pulse(0 {vdd} {t0 + 4 * slot + 2p} {edge} {edge} {4 * slot - edge} {8 * slot})
Vset   set   0 pulse(0 {vdd} {t0 + 8 * slot + 3p} {edge} {edge} {8 * slot - edge} {16 * slot})
Vrblr  rblr  0 pwl(0 0 0.2n {vdd} {t0 + 16 * slot} {vdd} {t0 + 16 * slot + edge} 0)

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
tran 10p $t_stop 0 20p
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
