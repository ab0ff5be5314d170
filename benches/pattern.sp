pattern: nvreg8 store and restore of 00, FF, 55 and AA through the ports, one corner
* ------------------------------------------------------------------------------
* pattern.sp : nvreg8 store and restore through the ports
* ------------------------------------------------------------------------------
*
* The write itself is not simulated. Every FG floats from the start value
* that the stated charge model gives for the state the store intends, as in
* restore.sp, and only the ports are driven. Each of 00, FF, 55 and AA is
* stored and restored, then its complement over it, 8 stores of 3 steps:
* erase (step 3k-2), program (3k-1) and restore (3k). At the end of each
* erase and program pulse the deck prints the field of every cell with the
* dVth the cell started from and the dVth it was assumed to reach, and
* scripts/pattern_post.py maps the fields through the model and counts the
* cells whose mapped dVth differs. The replica's cells are mapped too.
*
* Every program starts from the erased register and every erase from the
* pattern just restored, so the 24 steps hold 13 distinct ones. Each distinct
* step is simulated once, and its records are printed for every step it
* stands for: the erase of the fresh register after the restore that
* measures alpha, one program per word, and for each stored word one
* transient that restores it and then erases it. The FG start values change
* only between these groups, so ngspice reloads the circuit 4 times. During
* a restore and the erase after it, D holds the complement of the stored
* word, so a Q that followed D would be caught.
*
* The program field is the FG over the mean of the drain and source, the
* erase field the source over the FG, each 0.1 ns before the end of its
* plateau. WE leads the CG ramp and ERASE leads SL by 3 ns, since the WE and
* SG buses take up to 3 ns to rise (ss_cold). The CG program ramps take 5 ns,
* and the read level falls in the 0.2 ns edge of restore.sp, 0.5 ns after Q
* is taken. Slower ramps lower the thin-oxide peaks a little: with 20 ns
* ramps at tt the program's peak falls from 2.130 to 2.086 V and the
* restore's from 2.311 to 2.234 V, and no field moves by 0.5 mV. The stress
* windows, written with each raw file, cover the restore from the rise of CG
* to RE and from the fall of CG to ERASE, the erase from ERASE to the end,
* and the program from WE to the end.
*
* The restores and erases take the 100 ps largest step of restore.sp, and
* the programs 250 ps, where the fields are read on a flat plateau and the
* truncation error control resolves every edge. Against a 20 ps step at tt,
* every field and Q moves by under 0.2 mV, alpha by under 0.0004 and
* pattern.v_thin_max by under 2 mV.

.include $ROOT/benches/register_charge.inc

* Restore sequence, as restore.sp
.param t_set   = 4.5n
.param set_len = 2.5n
.param t_cg    = {t_set + set_len + 0.5n}
.param cg_edge = 0.2n
.param t_re    = {t_cg + cg_edge + 1n}
.param re_len  = 14n
.param t_hold  = 4n
.param t_edge  = 50p
.param t_end   = {t_re + re_len + t_edge + t_hold}

* Erase after the restore
.param t_cg_off    = {t_end + 0.5n}
.param t_erase     = {t_cg_off + cg_edge + 1n}
.param sl_edge     = 0.5n
.param sl_len      = 3n
.param t_sl        = {t_erase + 3n}
.param t_sl_off    = {t_sl + sl_edge + sl_len}
.param t_erase_off = {t_sl_off + sl_edge + 1n}

* Program
.param t_store   = 5n
.param vstore    = 5.0
.param ramp      = 5n
.param top_len   = 3n
.param t_ramp    = {t_store + 3n}
.param t_top_off = {t_ramp + ramp + top_len}
.param t_we_off  = {t_top_off + ramp + 1n}

* Times for the control section
.csparam t_cg_on       = {t_cg}
.csparam t_re_mid      = {t_re + t_edge / 2}
.csparam t_read_end    = {t_end}
.csparam t_cg_down     = {t_cg_off}
.csparam t_erase_on    = {t_erase}
.csparam t_erase_field = {t_sl_off - 0.1n}
.csparam t_read_stop   = {t_erase_off + t_edge + 3n}
.csparam t_write_on    = {t_store}
.csparam t_write_field = {t_top_off - 0.1n}
.csparam t_write_stop  = {t_we_off + t_edge + 3n}
.csparam t_read_max    = 100p
.csparam t_write_max   = 250p

Xdut d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 set re we erase cg sl vdd 0 nvreg8

* Mode enables and data bits, changed by alter between transients
Vread  read_on  0 0
Verase erase_on 0 0
Vwrite write_on 0 0
Vdata0 data0    0 0
Vdata1 data1    0 0
Vdata2 data2    0 0
Vdata3 data3    0 0
Vdata4 data4    0 0
Vdata5 data5    0 0
Vdata6 data6    0 0
Vdata7 data7    0 0

* Waveforms of the modes
Vset_wave   set_wave   0 pwl(0 0 {t_set} 0 {t_set + t_edge} {vdd} {t_set + set_len} {vdd} {t_set + set_len + t_edge} 0)
Vre_wave    re_wave    0 pwl(0 0 {t_re} 0 {t_re + t_edge} {vdd} {t_re + re_len} {vdd} {t_re + re_len + t_edge} 0)
Vcgr_wave   cgr_wave   0 pwl(0 0 {t_cg} 0 {t_cg + cg_edge} {vcg} {t_cg_off} {vcg} {t_cg_off + cg_edge} 0)
Verase_wave erase_wave 0 pwl(0 0 {t_erase} 0 {t_erase + t_edge} {vdd} {t_erase_off} {vdd} {t_erase_off + t_edge} 0)
Vsl_wave    sl_wave    0 pwl(0 0 {t_sl} 0 {t_sl + sl_edge} {vdd} {t_sl_off} {vdd} {t_sl_off + sl_edge} 0)
Vwe_wave    we_wave    0 pwl(0 0 {t_store} 0 {t_store + t_edge} {vdd} {t_we_off} {vdd} {t_we_off + t_edge} 0)
Vcgw_wave   cgw_wave   0 pwl(0 0 {t_ramp} 0 {t_ramp + ramp} {vstore} {t_top_off} {vstore} {t_top_off + ramp} 0)

* Supply and ports
Vvdd   vdd   0 pwl(0 0 0.2n {vdd})
Bset   set   0 v = v(read_on) * v(set_wave)
Bre    re    0 v = v(read_on) * v(re_wave)
Berase erase 0 v = v(erase_on) * v(erase_wave)
Bsl    sl    0 v = v(erase_on) * v(sl_wave)
Bwe    we    0 v = v(write_on) * v(we_wave)
Bcg    cg    0 v = v(read_on) * v(cgr_wave) + v(write_on) * v(cgw_wave)
Bd0    d0    0 v = v(data0) * v(vdd)
Bd1    d1    0 v = v(data1) * v(vdd)
Bd2    d2    0 v = v(data2) * v(vdd)
Bd3    d3    0 v = v(data3) * v(vdd)
Bd4    d4    0 v = v(data4) * v(vdd)
Bd5    d5    0 v = v(data5) * v(vdd)
Bd6    d6    0 v = v(data6) * v(vdd)
Bd7    d7    0 v = v(data7) * v(vdd)

.control
set num_threads=1
set filetype=binary
set bits = ( 0 1 2 3 4 5 6 7 r )
set dvth = 0.1
set words = ( 0 255 255 0 85 170 170 85 )
set distinct = ( 0 255 85 170 )
let t_now = t_cg_on - 0.05e-9
set t_cg0 = $&t_now
let t_now = t_re_mid - 0.1e-9
set t_cg1 = $&t_now

* ------------------------------------------------------------------------------
* Fresh register: coupling ratios, then the erase of step 1
* ------------------------------------------------------------------------------

* Every FG at 0 V, D at the first word
alter vread dc = 1
alter verase dc = 1
tran $&t_read_max $&t_read_stop 0 $&t_read_max uic
write pattern_read_fresh.raw
.include $ROOT/benches/register_alpha.ctl
meas tran vdd_now find v(vdd) at=$t_cg1
echo "vdd $&vdd_now"
let entry = 0
foreach bit $bits
  let entry = entry + 1
  set entry = $&entry
  echo "alpha $bit a $alpha_a[$entry]"
  echo "alpha $bit b $alpha_b[$entry]"
end
echo "power 1"
echo "window 0 pattern_read_fresh.raw $&t_cg_on $&t_re_mid"
echo "window 0 pattern_read_fresh.raw $&t_cg_down $&t_erase_on"
echo "window 1 pattern_read_fresh.raw $&t_erase_on $&t_read_stop"
echo "pulse 1 erase 0"
let entry = 0
foreach bit $bits
  let entry = entry + 1
  set entry = $&entry
  let field_a = v(xdut.sa$bit) - v(xdut.fga$bit)
  let field_b = v(xdut.sb$bit) - v(xdut.fgb$bit)
  meas tran field_a_now find field_a at=$&t_erase_field
  meas tran field_b_now find field_b at=$&t_erase_field
  echo "cell 1 $bit a $&field_a_now 0 0"
  echo "cell 1 $bit b $&field_b_now 0 0"
end

* ------------------------------------------------------------------------------
* Programs, each from the erased register
* ------------------------------------------------------------------------------

alter vread dc = 0
alter verase dc = 0
alter vwrite dc = 1
foreach word $distinct

  * Data bits, bit 0 first, and the replica's D tied to VDD
  let rest = $word
  set data = ( )
  foreach bit 0 1 2 3 4 5 6 7
    let one = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    set data = ( $data $&one )
    alter vdata$bit dc = $&one
  end
  set data = ( $data 1 )

  tran $&t_write_max $&t_write_stop 0 $&t_write_max uic
  write pattern_program_{$word}.raw
  set fields_a = ( )
  set fields_b = ( )
  foreach bit $bits
    let field_a = v(xdut.fga$bit) - (v(xdut.da$bit) + v(xdut.sa$bit)) / 2
    let field_b = v(xdut.fgb$bit) - (v(xdut.db$bit) + v(xdut.sb$bit)) / 2
    meas tran field_a_now find field_a at=$&t_write_field
    meas tran field_b_now find field_b at=$&t_write_field
    set fields_a = ( $fields_a $&field_a_now )
    set fields_b = ( $fields_b $&field_b_now )
  end

  * Records of every store of this word
  let store = 0
  foreach stored $words
    let store = store + 1
    if $stored eq $word
      let step = 3 * store - 1
      set step = $&step
      echo "power $step"
      echo "window $step pattern_program_{$word}.raw $&t_write_on $&t_write_stop"
      echo "pulse $step program $word"
      let entry = 0
      foreach bit $bits
        let entry = entry + 1
        set entry = $&entry
        let end_a = $dvth * (1 - $data[$entry])
        let end_b = $dvth * $data[$entry]
        echo "cell $step $bit a $fields_a[$entry] 0 $&end_a"
        echo "cell $step $bit b $fields_b[$entry] 0 $&end_b"
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Restores, each followed by the erase of the next store
* ------------------------------------------------------------------------------

alter vwrite dc = 0
alter vread dc = 1
alter verase dc = 1
foreach word $distinct

  * Data bits and the dVth the program left, then the FG start values
  let rest = $word
  set data = ( )
  foreach bit 0 1 2 3 4 5 6 7
    let one = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    set data = ( $data $&one )
  end
  set data = ( $data 1 )
  let entry = 0
  foreach bit $bits
    let entry = entry + 1
    set entry = $&entry
    let v0a_now = -$alpha_a[$entry] * $dvth * (1 - $data[$entry])
    let v0b_now = -$alpha_b[$entry] * $dvth * $data[$entry]
    alterparam v0a$bit = $&v0a_now
    alterparam v0b$bit = $&v0b_now
  end
  reset

  * The reload clears every alter; D holds the complement
  alter vread dc = 1
  alter verase dc = 1
  let entry = 0
  foreach bit 0 1 2 3 4 5 6 7
    let entry = entry + 1
    set entry = $&entry
    let level = 1 - $data[$entry]
    alter vdata$bit dc = $&level
  end
  let complement = 255 - $word
  set complement = $&complement

  tran $&t_read_max $&t_read_stop 0 $&t_read_max uic
  write pattern_read_{$word}.raw
  set levels = ( )
  foreach bit 0 1 2 3 4 5 6 7
    meas tran q_end find v(q$bit) at=$&t_read_end
    set levels = ( $levels $&q_end )
  end
  set fields_a = ( )
  set fields_b = ( )
  foreach bit $bits
    let field_a = v(xdut.sa$bit) - v(xdut.fga$bit)
    let field_b = v(xdut.sb$bit) - v(xdut.fgb$bit)
    meas tran field_a_now find field_a at=$&t_erase_field
    meas tran field_b_now find field_b at=$&t_erase_field
    set fields_a = ( $fields_a $&field_a_now )
    set fields_b = ( $fields_b $&field_b_now )
  end

  * Records of every store of this word, and of the erase after it
  let store = 0
  foreach stored $words
    let store = store + 1
    if $stored eq $word
      let step = 3 * store
      set step = $&step
      echo "power $step"
      echo "window $step pattern_read_{$word}.raw $&t_cg_on $&t_re_mid"
      echo "window $step pattern_read_{$word}.raw $&t_cg_down $&t_erase_on"
      echo "restore $step $word $complement"
      let entry = 0
      foreach bit 0 1 2 3 4 5 6 7
        let entry = entry + 1
        set entry = $&entry
        echo "q $step $bit $levels[$entry]"
      end
      if store lt 8
        let step = step + 1
        set step = $&step
        echo "window $step pattern_read_{$word}.raw $&t_erase_on $&t_read_stop"
        echo "pulse $step erase $complement"
        let entry = 0
        foreach bit $bits
          let entry = entry + 1
          set entry = $&entry
          let start_a = $dvth * (1 - $data[$entry])
          let start_b = $dvth * $data[$entry]
          echo "cell $step $bit a $fields_a[$entry] $&start_a 0"
          echo "cell $step $bit b $fields_b[$entry] $&start_b 0"
        end
      end
    end
  end
end
echo "pattern done"
.endc
.end
