* ------------------------------------------------------------------------------
* slice_drive.inc : nvslice under test and its restore sequence
* ------------------------------------------------------------------------------
*
* Every source starts at 0 V, as the charge model needs. A bench moves SAE,
* RE, CAP and the second precharge with alterparam t_sae, and fires SAE when
* the faster bitline has fallen sae_fall below VDD.
*
* SAE fires at a 0.6 V fall. The differential grows with the fall, and at
* 0.6 V the bitlines, which are the gates of the sense pair, still stand well
* above its threshold, so the latch keeps its headroom. RE falls with SAE, so
* the bitlines hold while the latch decides.
*
* The read and source gates are on during SET, with CG at 0 V, and off while CG
* rises, so the precharge never fights a conducting cell; they turn on with the
* release of PRE_B. The precharge has 5 ns from power-up to charge the
* bitlines' gate capacitors, as it has the whole idle time in the register.
* CAP comes 2 ns after SAE: a pair read as 0 clears Q only once ZERO has
* risen, and the slowest decisions of the latch take 1.3 ns (ss_hot).

.param t_set    = 0.3n
.param t_unset  = 3n
.param t_cg     = 3.5n
.param t_pre    = 5n
.param t_sae    = 100n
.param t_edge   = 50p
.param sae_late = 2n
.param cap_len  = 1n
.param pre_late = 0.2n
.param sae_fall = 0.6

* CAP falls, then the bitlines are precharged again and the latch is reset
.param t_cap    = {t_sae + sae_late}
.param t_idle   = {t_cap + cap_len + t_edge + pre_late}

Xdut d q we we_b sg sg_b re sl cg pre_b sae cap set vdd 0 nvslice

* Supplies and pair controls
Vvdd vdd  0 pwl(0 0 0.2n {vdd})
Vd   d    0 0
Vwe  we   0 0
Vweb we_b 0 pwl(0 0 0.2n {vdd})
Vsg  sg   0 pwl(0 0 {t_set} 0 {t_set + t_edge} {vdd} {t_unset} {vdd} {t_unset + t_edge} 0 {t_pre} 0 {t_pre + t_edge} {vdd})
Vsgb sg_b 0 pwl(0 0 0.2n {vdd} {t_set} {vdd} {t_set + t_edge} 0 {t_unset} 0 {t_unset + t_edge} {vdd} {t_pre} {vdd} {t_pre + t_edge} 0)
Vre  re   0 pwl(0 0 {t_set} 0 {t_set + t_edge} {vdd} {t_unset} {vdd} {t_unset + t_edge} 0 {t_pre} 0 {t_pre + t_edge} {vdd} {t_sae} {vdd} {t_sae + t_edge} 0)
Vsl  sl   0 0

* Restore sequence
Vset set   0 pwl(0 0 {t_set} 0 {t_set + t_edge} {vdd} {t_unset} {vdd} {t_unset + t_edge} 0)
Vcg  cg    0 pwl(0 0 {t_cg} 0 {t_cg + 0.1n} {vcg})
Vpre pre_b 0 pwl(0 0 {t_pre} 0 {t_pre + t_edge} {vdd} {t_idle} {vdd} {t_idle + t_edge} 0)
Vsae sae   0 pwl(0 0 {t_sae} 0 {t_sae + t_edge} {vdd} {t_idle} {vdd} {t_idle + t_edge} 0)
Vcap cap   0 pwl(0 0 {t_cap} 0 {t_cap + t_edge} {vdd} {t_cap + cap_len} {vdd} {t_cap + cap_len + t_edge} 0)

* SAE fall level in V and step times in s, for the control sections
Vfall fall 0 {sae_fall}
Rfall fall 0 1
Vtcg  tcg  0 {t_cg}
Rtcg  tcg  0 1
Vtpre tpre 0 {t_pre}
Rtpre tpre 0 1
Vtcap tcap 0 {sae_late}
Rtcap tcap 0 1
Vtend tend 0 {sae_late + cap_len + t_edge + pre_late}
Rtend tend 0 1
