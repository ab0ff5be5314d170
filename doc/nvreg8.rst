=====================================
nvreg8 register datasheet
=====================================

1 Design
========

``nvreg8`` is an 8-bit nonvolatile shadow register. Each bit (``nvslice``) holds a complementary pair of FiCC cells (``nvpair``), an SRAM-style latch sense amplifier and a restore latch. D = 1 programs cell B, so after a store RBL discharges faster than RBL_B and the restore leaves Q = 1.

The register top ``nvreg8`` holds the control block ``nvctrl``, the replica slice ``nvreplica`` that times SAE, and eight slices in one row (section 11). Each slice is the pair ``nvpair`` over the periphery ``nvsense``. The register, the slice and every cell below them are clean in DRC, LVS, PEX and LEF in ``signoff run``. The sizing comes from ``libcage size``. The pattern testbench stores and restores through the ports alone (section 13). The rows that the register misses stay open in ``signoff/pending`` (section 12).

2 Ports
=======

The ports of the register top are listed below. ERASE is a port of its own, because every store begins with an erase of both cells, and neither SET, RE nor WE gives the erase bias. The buses D[7:0] and Q[7:0] are the pins D0 to D7 and Q0 to Q7 of ``nvreg8``, each at the bottom edge of its slice.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - D[7:0]
     - in
     - Data to store
   * - Q[7:0]
     - out
     - Restored data
   * - SET
     - in
     - Set pulse, first step of restore. SET must stay high for at least 2.5 ns, the width that the restore bench runs at every corner and mismatch sample
   * - RE
     - in
     - Read enable, second step of restore. RE must stay high for at least 14 ns, the width that the restore bench runs at every corner and mismatch sample, and a shorter RE can end before CAP and leave every Q at 1. CG must be at its read level before RE rises and stay there until RE falls, as the restore bench runs at every corner and mismatch sample, and a CG that reaches the level late or leaves it early can leave every Q at 1
   * - WE
     - in
     - Write enable, program step of a store
   * - ERASE
     - in
     - Erase step of a store
   * - CG
     - inout, analog
     - Control gate, 0 V idle and erase, 5.0 V program, 1.4 V restore. CG must be at its read level before RE rises and stay there until RE falls, as the restore bench runs at every corner and mismatch sample, and a CG that reaches the level late or leaves it early can leave every Q at 1
   * - SL
     - inout
     - Source line, VDD during erase, 0 V otherwise
   * - VDD, VSS
     - supply
     - 1.8 V core supply and ground

3 Modes
=======

The control block derives the gate enables of every pair from the inputs as in the table below. ERASE turns on the source gates (SG) alone. The read gates (DG_R), the write gates (DG_W), the action of SET on the restore latches and the sense amplifier stay off, so an erase never changes Q. The pattern testbench drives only the ports of ``nvreg8`` and never forces a gate enable inside the netlist.

.. list-table::
   :header-rows: 1

   * - Mode
     - Inputs
     - CG
     - SL
     - SG
     - DG_R
     - DG_W
     - Restore latch
   * - Idle
     - all low
     - 0 V
     - 0 V
     - off
     - off
     - off
     - holds
   * - Erase
     - ERASE
     - 0 V
     - VDD
     - on
     - off
     - off
     - holds
   * - Program
     - WE
     - 5.0 V
     - 0 V
     - off
     - off
     - on
     - holds
   * - Restore, set
     - SET
     - 0 V
     - 0 V
     - on
     - on
     - off
     - set to 1
   * - Restore, read
     - RE
     - 1.4 V
     - 0 V
     - on
     - on
     - off
     - reset where the pair reads 0

Each input acts only while it is the one of ERASE, WE, SET and RE that is high. With two or more high at once the control block treats the register as idle: every gate stays off, the precharge stays on and every Q holds. The row ``Restore, read`` turns the read gates off again when SAE fires, and SAE and CAP come from the control block (section 10). The pattern testbench drives the store modes through the ports (section 13).

The control block ``nvctrl`` derives the buses of the slices from the inputs. Its response to all 16 combinations is listed below, with the replica bitline RBLR at VDD and, in the last three columns, after the replica has discharged it. SG_B and WE_B, the complements of SG and WE_L, are checked too. SAE is set only in read, and it turns the read gates (RE_L) off. ``benches/control_modes.sp`` drives the extracted ``nvctrl`` through the combinations, 20 ns each, at every corner, and ``scripts/control_modes.py`` checks each output against the mode table and writes the table, naming the run in its first line.

.. include:: control_modes.rst

4 Sizing
========

``libcage size --bits 8 --dvth 0.1 --vdd 1.8 --vcg-read 1.4`` derives the bit cell from the device facts of ``src/size/sky130a_devices.tsv``, which ``scripts/characterise.py`` measures with ngspice on the kit's models. The figures below come from that command on this tree; ``build/nvreg8/size.txt`` holds its whole output, with every assumption and its source.

The erased cell must conduct at the worst-corner threshold of the FG device and the low end of the CG window, so alpha >= (Vth + 0.2 V) / 1.3 V. Five sigma of the read path must stay within dVth, with 0.8 of the sigma given to the cells and 0.6 to the sense amplifier. The FiCC then follows from C(FG,CG) = alpha / (1 - alpha) x (Cgate + Cpar), where Cgate is the FG device's gate capacitance averaged over the FG swing of a read.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - FG device threshold, worst corner
     - 0.934 V at ss_cold
     - characterisation, 100 nA x W/L at 0.1 V
   * - Least and design coupling ratio
     - 0.872 and 0.910
     - equation, 0.03 margin
   * - Matching constant of the FG device
     - 8.49 mV um
     - characterisation, 100 mismatch samples
   * - FG device
     - W 1.0 um, L 0.8 um (0.68 um2 needed)
     - smallest characterised size
   * - CG-referred pair sigma
     - 14.75 mV, budget 16 mV
     - equation
   * - Gate capacitance over the read swing
     - 2.13 fF
     - characterisation, AC at 1 MHz
   * - FG parasitic capacitance but to CG
     - 0.5 fF
     - stated, from the extraction of ``ficc`` (0.32 fF)
   * - FiCC target and predicted C(FG,CG)
     - 26.55 and 26.74 fF
     - equation and FiCC model
   * - Predicted coupling ratio
     - 0.911
     - model

The program and erase thresholds of the stated charge model are shown below at each corner. A cell is programmed when its gate-to-channel voltage reaches 0.9 x alpha x 5.0 V, and erased when its source stands 0.9 x VDD above its FG. A program field between the unwritten cell's level and the program threshold is a failed store.

The window holds for every input that ``libcage size`` accepts, and ``size`` refuses a request whose window is shut at any corner. The four conditions reduce to bounds on the inputs, because the stated model depends on alpha, VDD and dVth alone and not on process or temperature. The corners therefore differ only in their VDD.

.. list-table::
   :header-rows: 1

   * - Condition
     - Holds when
     - Accepted inputs
   * - A programmed cell is written again: alpha (5.0 V - dVth) >= 0.9 alpha x 5.0 V
     - dVth <= 0.5 V
     - dVth below 0.5 V (0.5 V itself is refused, since the cell would sit exactly on the threshold)
   * - The unwritten cell stays below the threshold: alpha x 5.0 V - VDD < 0.9 alpha x 5.0 V
     - VDD > 0.5 alpha
     - VDD at least 0.95 x 1.62 V = 1.54 V, alpha at most 0.97
   * - The erased cell reaches the erase threshold: VDD >= 0.9 VDD
     - always
     - every VDD
   * - A kept cell stays below the erase threshold: alpha dVth < 0.9 VDD
     - dVth < 0.9 VDD / alpha
     - alpha dVth at most 0.49 V against 1.38 V

The unit tests ``window_open_for_every_accepted_request`` and ``classifier_just_inside_and_just_past_each_threshold`` in ``src/size`` size 27 requests at the ends and the middle of the accepted ranges (dVth 0.06, 0.1 and 0.499 V, VDD 1.62, 1.8 and 1.98 V, CG read level 1.31, 1.4 and 3.0 V) and classify a field just inside and just past each threshold at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - Program threshold
     - Written
     - Unwritten
     - Erase threshold
     - Erased
     - Kept
   * - tt
     - 1.80
     - 4.095
     - 4.459
     - 2.750
     - 1.620
     - 1.800
     - 0.091
   * - ss_cold, ss_hot, sf_cold
     - 1.71
     - 4.095
     - 4.459
     - 2.840
     - 1.539
     - 1.710
     - 0.091
   * - ff_hot, ff_cold, fs_hot
     - 1.89
     - 4.095
     - 4.459
     - 2.660
     - 1.701
     - 1.890
     - 0.091

The idle leakage is summed from the characterised off current of each device at its own W and L, at ff, 85 °C and the ff corners' supply (1.05 x VDD, 1.89 V here). The off current is characterised at 1.70, 1.89 and 2.08 V and interpolated log-linearly in between, so every accepted VDD is covered. ``libcage leak-check`` compares each device class with an ngspice operating point of that device at the same supply, within 0.7 to 1.4, and the sum likewise. The figures below come from ``libcage size`` and ``libcage leak-check build/nvreg8`` in ``make test`` on this tree. Every PMOS that is off in idle is 0.5 um long.

.. list-table::
   :header-rows: 1

   * - Device
     - W, L (um)
     - Count
     - Table (pA each)
     - ngspice (pA each)
   * - FG transistor, nfet_g5v0d10v5
     - 1.0, 0.8
     - 16
     - 20.73
     - 20.68
   * - Write, source and read gates, nfet_01v8
     - 0.42, 0.5
     - 48
     - 6.53
     - 6.66
   * - Write and source gates, pfet_01v8
     - 0.42, 0.5
     - 32
     - 2.50
     - 2.60
   * - Sum over eight bits
     -
     -
     - 0.725 nA
     - 0.734 nA

The periphery of every bit, the replica slice and the control block add their devices to the sum, each counted as off with the full supply across it, which bounds their share (section 5). ``libcage size`` gives 3.203 nA for the eight slices, 0.400 nA for the replica and 2.100 nA for the control block, 5.703 nA in all, and ``libcage leak-check`` 5.755 nA from the operating point (``libcage size`` and ``libcage leak-check build/nvreg8`` on this tree). The off currents of the control block's wide devices (nfet_01v8 6/0.15 um, pfet_01v8 0.84, 3, 4 and 12 um at L 0.5 um) are characterised like the others.

5 Bit slice
===========

Each bit is one cell, ``nvslice``, 14.78 um wide and 28.84 um tall: the pair ``nvpair`` on top and the periphery ``nvsense`` below. Slices abut side by side at the 14.78 um pitch. CG, SL, WE, WE_B, SG, SG_B, RE, PRE_B, SAE, CAP, SET, VDD and VSS run as buses from edge to edge, and no other shape comes nearer a side edge than half its layer's spacing. ``nvslice_x2``, two slices abutted, passes DRC and LVS in ``signoff run`` and so proves the abutment.

The slice holds 48 devices, listed below with their sizes. Side B of the pair is the mirror image of side A about the slice's centre line, as are the precharge, the equaliser, the bitline capacitors and the sense amplifier, so both bitlines see the same wiring.

.. list-table::
   :header-rows: 1

   * - Devices
     - Model
     - W / L (um)
     - Role
   * - MFA, MFB
     - nfet_g5v0d10v5
     - 1.0 / 0.8
     - FG transistors under their FiCC cages
   * - MWNA, MWPA, MWNB, MWPB
     - nfet_01v8, pfet_01v8
     - 0.42 / 0.5
     - Write gates, D and D_B to DA and DB while WE is high
   * - MSNA, MSPA, MSNB, MSPB
     - nfet_01v8, pfet_01v8
     - 0.42 / 0.5
     - Source gates, SA and SB to SL while SG is high
   * - MRA, MRB
     - nfet_01v8
     - 0.42 / 0.5
     - Read gates, DA and DB to RBL and RBL_B while RE is high
   * - MPA, MPB, MPE
     - pfet_01v8
     - 0.42 / 0.5
     - Precharge to VDD and equaliser, on while PRE_B is low
   * - MCA, MCB
     - nfet_01v8
     - 2 x 2.0 / 1.0
     - Gate capacitors on RBL and RBL_B
   * - MIA, MIB
     - nfet_01v8
     - 0.55 / 0.5
     - Input pair of the sense amplifier, gates on RBL and RBL_B
   * - MT
     - nfet_01v8
     - 1.0 / 0.15
     - Tail of the sense amplifier, gate SAE
   * - MXA, MXB, MLA, MLB
     - nfet_01v8, pfet_01v8
     - 0.84 / 0.15, 0.42 / 0.5
     - Cross-coupled latch of the sense amplifier
   * - MRSA, MRSB, MRSX, MRSY
     - pfet_01v8
     - 0.42 / 0.5
     - Reset of the latch nodes while SAE is low
   * - IA, IB, ID, IS, GR, GQ, GN
     - nfet_01v8, pfet_01v8
     - 0.42 / 0.15, 0.42 / 0.5
     - Output inverters, data inverter (D_B), SET inverter and the NAND restore latch

The sense amplifier is a latch whose inputs are the gates of its input pair (a StrongARM latch). The bitlines drive only gates, so the latch neither loads them nor needs them above a PMOS threshold, as an isolation device would, and the latch can be fired late in the discharge, where the differential is largest. The read gates turn off when SAE rises, so the bitlines hold their differential while the latch decides. Each bitline carries a gate capacitor of about 33 fF. On the drawn bitline alone (about 5 fF) the PRE_B edge and the latch's kick at SAE moved both bitlines by tenths of a volt, and with SAE at a 0.3 to 0.5 V fall the latch stalled and Q did not flip. With the capacitors the latch's kick moves both bitlines equally by 61 to 85 mV and the decision holds. The precharge and cross-coupled PMOS are 0.42 um wide, since the channel charge that a 0.84 um precharge pushes onto the bitlines as PRE_B rises lifted them 0.14 V over VDD at ff_hot.

The restore latch is a pair of NAND gates. SET drives S_B low and sets Q to 1. CAP clears Q where the sense amplifier has read the pair as 0 (OUTA low, ZERO high). Q holds in every other state, and every PMOS that is off in idle is 0.5 um long.

The restore sequence of the slice is listed below, with PRE_B low and CG at 0 V in idle.

.. list-table::
   :header-rows: 1

   * - Step
     - Inputs
     - Effect
   * - Set
     - SET, SG and RE high, PRE_B low, CG 0 V
     - Q set to 1, DA and DB charged to VDD, SA and SB held at 0 V
   * - CG ramp
     - SG and RE low, CG to its read level
     - The precharge holds both bitlines at VDD, and no cell conducts onto them
   * - Read
     - PRE_B, SG and RE high
     - The cells discharge RBL and RBL_B, the erased cell faster
   * - Sense
     - SAE high, RE low
     - The latch decides, the bitlines hold
   * - Capture
     - CAP high, 2 ns after SAE
     - Q cleared where the pair reads 0
   * - Precharge
     - SAE and PRE_B low
     - The bitlines return to VDD, Q holds

The capture follows SAE by 2 ns because a pair read as 0 clears Q only once ZERO has risen, and the slowest decisions of the latch take 0.95 ns (ss_hot, CG 1.5 V, section 6).

6 Read window
=============

``libcage size`` predicts the read from the characterised current of the read stack (read gate, FG device and source gate) against the FG and bitline voltages at every corner, and from the bitline capacitance C_BL. C_BL is the characterised capacitance of the devices on a bitline, 34.1 to 34.4 fF at VDD, plus the wiring predicted from the drawn slice, 5.81 fF. ``libcage compare --bitlines`` compares that wiring with the extraction: 5.800 against 5.209 fF on RBL (0.898) and 5.812 against 5.236 fF on RBL_B (0.901). The extracted bitlines differ by 0.51 % (``libcage compare --pairs``), DA and DB and SA and SB by under 0.01 %. Each figure comes from ``make test`` on this tree.

The least current ratio of the erased and the +0.1 V cell is 1.237, at ff_hot with CG at 1.5 V. ``size`` fires SAE where the fast bitline has fallen 0.6 V and predicts 115.7 to 319.8 mV of differential there over the seven corners and CG 1.3, 1.4 and 1.5 V. The slice restore testbench ``benches/slice_restore.sp`` reads the extracted ``nvslice`` at every corner, CG level and data order, with SAE from a source at the same 0.6 V fall. Every one of the 42 reads restores the stored bit, and Q holds through the next precharge. The table below is written by ``scripts/slice_window.py``, which names the run in its first line. The window is the span after PRE_B rises in which the correct-sign differential is at least 50 mV while SAE stays low. Times are in ns after PRE_B rises.

.. include:: slice_window.rst

The differential at SAE ranges from 125 mV (sf_cold, CG 1.5 V) to 300 mV (ss_cold, CG 1.3 V), against the restore_margin limit of 50 mV. At tt and CG 1.4 V ``size`` predicts SAE at 2.33 ns with 173 mV, and the testbench gives 2.46 ns with 182 mV. The windows of all 21 points overlap from 1.18 to 4.17 ns, so no fixed SAE time serves every corner: the register times SAE from a replica of the read path. The bitlines peak at 1.979 V after PRE_B rises at fs_hot (VDD 1.89 V), 0.09 V over VDD, from the channel charge of the precharge devices.

``libcage size`` also predicts the restore time of the register at tt and CG 1.4 V, from RE crossing half the supply to the last Q within 10 % of VDD, stage by stage along the path listed below (``build/nvreg8/size.txt`` on this tree). Each stage's delay is read from a table of the characterised delay of a unit stage (the logic inverter, the delay line stage and the detector) against its load over its drive and against the ramp at its input. The drive is the width of the conducting path over the unit device's width. The load is the gate capacitance of every gate on the node, the junctions of every drain and source on it, and its wiring, predicted from the drawn cells: the bus's part in ``nvctrl`` and nine times its part in one slice. The replica's bitline falls with the erased cell's current into its own capacitance and drawn wiring (9.61 fF) to half the supply, and its slope there is the detector's input ramp. No factor is fitted to the simulated time. Row pred_delay holds the simulated time within 0.7 to 1.4 of the prediction.

.. list-table::
   :header-rows: 1

   * - Part
     - Predicted (ns)
     - Simulated (ns)
   * - RE to the read start (RE_L)
     - 2.025
     - 2.05
   * - Read start to SAE: replica bitline, detector, SAE latch and driver
     - 3.116
     - 3.56
   * - SAE to CAP: SAE_K, delay line, NAND and CAP driver
     - 4.713
     - 5.14
   * - CAP to the last Q at 10 % of VDD
     - 0.824
     - 0.82
   * - Restore time
     - 10.678
     - 11.56

The simulated times come from the restore bench at tt on the extracted register (``signoff run`` on commit 51deaff, and the model changed no device), a ratio of 11.56 over 10.68, 1.083. Every part is predicted a little fast. The replica's fall is 1.44 ns predicted against about 1.72 ns, since the charge that PRE_B pushes onto RBLR and the slow rise of RE_L are not counted, and the delay line is 3.16 ns against 3.44 ns. The drawn-geometry wiring of RE_L and SG is 67.7 and 78.3 fF against 52.6 and 56.0 fF in the extraction.

``benches/slice_slope.sp`` checks the discharge against a hand formula at tt and CG 1.4 V: the slope of the differential is 78.7 mV/ns simulated against 78.4 mV/ns from (I_erased / C(RBL) - I_programmed / C(RBL_B)), with 11.18 and 8.15 uA and 38.7 fF on each bitline, a ratio of 1.005 (``signoff sim signoff/nvreg8.toml slice_slope --corner tt``).

7 Offset
========

The CG-referred offset of the read path is the threshold step of one cell at which the slice's restored Q flips. ``libcage size`` predicts its sigma from two parts, given below. The cells' part comes from 400 mismatch samples of the read stack at its read bias, so it counts the read and source gates and the current factor as well as the FG device's threshold. The sense amplifier's part is the input pair's threshold sigma referred to CG through the bitline gain at SAE. The latch devices are not counted. ``src/size/read.rs`` checks the sum by hand from the matching constants in ``offset_sigma_by_hand_from_the_matching_constants``.

.. list-table::
   :header-rows: 1

   * - Part
     - CG-referred sigma (mV)
     - Share of the 20 mV budget
   * - Cells, pair (400 samples, sampling error 3.5 %)
     - 14.02
     - 16.0
   * - Sense pair, W 0.55 um, bitline gain 1.814 at tt
     - 9.73
     - 12.0
   * - Predicted read path
     - 17.06
     - 20.0

``benches/offset.sp`` finds the offset of the extracted ``nvslice`` in each mismatch sample by bisection of cell B's threshold step over -120 to +120 mV in 8 steps (0.94 mV), with cell A at 0 V. Over the 40 samples of row pred_offset at tt the offsets range from -43.6 to +41.7 mV with a sigma of 18.3 mV, and offset.norm has a sigma of 1.074, within the row's 0.6 to 1.6 (``signoff run signoff/nvreg8.toml`` on this tree).

8 Area
======

The area of one bit is listed below. ``libcage emit`` prints it from the drawn cells, and the LVS figures of ``signoff run`` agree.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Area (um2)
   * - ``nvpair``: two FiCC cages, the FG devices under them, the device rows and the channel
     - 14.78 x 13.75
     - 203.2
   * - ``nvsense``: bitline capacitors, sense amplifier, precharge, restore latch
     - 14.78 x 15.09
     - 223.0
   * - ``nvslice``
     - 14.78 x 28.84
     - 426.3

The row of bitline capacitors takes 40.9 um2 of the periphery for 8 um2 of gate. The eight slices alone take 3410 um2, against the stretch row area_per_bit of 800 um2 for the whole register, which they can not meet.

9 Antenna ratios
================

Neither floating gate carries a diode, and ``signoff`` does not run antenna rules, so ``scripts/antenna.py`` computes the ratio of each FG net on the written layout against the first number of each rule in the Antenna section of the kit's Magic tech file (model partial, each layer on its own). The figures below come from ``nvreg8.gds`` of ``make test`` on this tree (``python3 scripts/antenna.py build/nvreg8/nvreg8.gds``). They are the same for each of the register's 18 floating gates, FGA0 to FGA7 and FGB0 to FGB7 of the slices and FGAR and FGBR of the replica, and for FGA and FGB of ``nvslice``. No FG reaches via2 or met3.

.. list-table::
   :header-rows: 1

   * - Layer
     - Area
     - Metal (um2)
     - Gate (um2)
     - Ratio
     - Limit
   * - poly
     - sidewall
     - 0.493
     - 0.80
     - 0.62
     - 50
   * - li1
     - sidewall
     - 0.116
     - 0.80
     - 0.15
     - 75
   * - met1
     - sidewall
     - 0.439
     - 0.80
     - 0.55
     - 400
   * - met2
     - sidewall
     - 62.25
     - 0.80
     - 77.8
     - 400
   * - met3
     - sidewall
     - 0
     - 0.80
     - 0
     - 400
   * - licon, mcon, via1
     - surface
     - 0.029, 0.029, 0.023
     - 0.80
     - 0.04, 0.04, 0.03
     - 3
   * - via2
     - surface
     - 0
     - 0.80
     - 0
     - 6

The met2 figure agrees with a hand count of the comb's outline: 13 ribs a side of 3.05 um, the spine and the rib ends give 172.92 um of perimeter, times 0.36 um of met2 over 0.8 um2 of gate, 77.81.

10 Control block and replica
============================

The control block ``nvctrl`` is static CMOS drawn from the project's own device generators, 31.98 um wide and 27.53 um tall. Each of SET, RE, WE and ERASE and its complement feeds four NAND4 gates, one for each mode, so a mode's decode output goes low only while its input is the one input high. The decode outputs drive the bus drivers through at most two stages, and each bus runs across the replica and the eight slices on met3. The devices are listed below.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um), n and p
     - Output and role
   * - INSET, INRE, INWE, INERASE
     - 0.42 / 0.15, 0.84 / 0.5
     - Complements of the inputs
   * - DS, DR, DW, DE (NAND4)
     - 1.0 / 0.15, 0.84 / 0.5
     - SET_OKB, RE_OKB, WE_OKB, ER_OKB, low in their own mode alone
   * - GS (NAND3), ISG, ISO, IRO, IWO
     - 0.84 / 0.15 and 0.42 / 0.15, 0.84 / 0.5
     - Source gate enable in set, read and erase, and the true mode signals
   * - BSG, BSGB, BWE, BWEB, BSL, BPR, BCAP
     - 1.0 / 0.15, 2.0 / 0.5
     - Bus drivers of SG, SG_B, WE_L, WE_B, SET_L, PRE_B and CAP
   * - GRE (AOI21), BRE
     - 0.84 / 0.15 and 2.0 / 0.15, 2.0 / 0.5
     - Read gate bus RE_L, on in set, and in read until SAE
   * - MKR, MKQ
     - 2.0 / 0.15
     - Pull RE_L down as soon as the replica trips, in read alone
   * - IDT
     - 0.42 / 0.15, 3.0 / 0.5
     - Detector of the replica bitline RBLR, output TRIP
   * - MLR, MLS, MLE, ILK, MKN, MKE, MKP
     - 1.0 / 0.15 and 0.42 / 0.15, 0.84 / 0.5 and 0.42 / 0.5
     - SAE latch, set by TRIP in read and cleared when RE falls
   * - BSAE
     - 6.0 / 0.15, 12.0 / 0.5
     - SAE driver
   * - MRD
     - 0.42 / 0.15
     - Pulls RBLR down once SAE is high
   * - ID1 to ID4, GC (NAND2)
     - 0.42 / 1.0, 0.84 / 0.15 and 0.84 / 0.5
     - Delay line from SAE to CAP

SAE is timed by the replica slice ``nvreplica``, an ``nvslice`` whose bitline gate capacitors are the least device (0.42 by 0.15 um) in place of two fingers of 2.0 by 1.0 um. Its D is tied to VDD, so a store programs its cell B and leaves cell A erased, and its RBL, the control block's RBLR, falls with the erased cell's current like the fast bitline of a slice, but from about 13 fF against 39 fF, about three times as fast. The detector IDT has a wide PMOS, so its switching level lies near a PMOS threshold under VDD and it trips early in the replica's fall. TRIP sets the SAE latch, which drives SAE, and the read gates turn off, so the slices' bitlines hold their differential while the sense latches decide. CAP follows SAE through four inverters of 1 um gates and captures Q. At sf_cold the bitlines fall fastest, and in the half nanosecond from TRIP to the read gate bus they fell past the sense latch's inputs, so MKR and MKQ pull RE_L down directly from TRIP while RE_OK is high.

The restore at tt and CG 1.4 V runs as listed below, in ns after RE crosses half the supply (``signoff run signoff/nvreg8.toml``, restore bench at tt, on commit 38918df).

.. list-table::
   :header-rows: 1

   * - Event
     - Time (ns)
   * - PRE_B rises, precharge off
     - 1.22
   * - SG rises, source gates on
     - 1.92
   * - RE_L rises, read gates on, start of the read
     - 2.05
   * - SAE rises
     - 5.60
   * - CAP rises
     - 10.74
   * - Last Q within 10 % of its final level
     - 11.56

The SAE edge of the extracted register must fall inside the read window of the slice (section 6) at every corner and CG level. ``scripts/sae_room.py`` checks this in ``make test`` from the restore runs of ``signoff run``. It takes the window as the latest opening and the earliest closing over both stored values, and the SAE edge after the start of the read as the bench prints it in both data orders, and fails where the room on either side is negative. Its table is listed below.

.. include:: sae_room.rst

The energy of a restore, with the CG charge counted at VDD, is 0.63 to 0.93 pJ a bit over the corners and 0.81 pJ at tt, against the read_energy limit of 0.5 pJ. The row stays open. Three attempts at tt are recorded: a decode of NOR3 gates into wide bus drivers gave 0.864 pJ, the NAND4 decode straight into bus drivers of half the width gave 0.795 pJ, and the SAE driver back at full width with TRIP pulling RE_L, which sf_cold needs, gave 0.801 pJ (each a ``signoff run`` of the extracted register on the commit of that change). Each of them moved the figure by under 10 %. The bitlines, the sense latches and the restore latches of eight bits and the nine buses across the row are charged in every restore, and the control block's decode and drivers are shared by only eight bits, so a design that meets 0.5 pJ needs fewer or lower-swing buses, which this release does not attempt.

The restore time from RE to the last Q is 11.56 ns at tt. ``libcage size`` predicts 10.68 ns from the loads of the drawn buses (section 6), a ratio of 1.08 within row pred_delay's 0.7 to 1.4. An earlier model, which counted each stage at fanout 2 with no bus or wiring load, predicted 5.58 ns.

11 Register
===========

``nvreg8`` is drawn flat as one row, 165.00 um wide and 28.84 um tall: the control block at the left edge, then the replica slice and the slices of bits 0 to 7 at the 14.78 um pitch. The cells abut, so the buses, the supply rails, CG, SL and the cages join at their common edges. The replica's RBL meets RBLR of the control block at their common edge, and its D is tied to the VDD rail that it crosses. SET, RE, WE and ERASE are pinned on the control block's tracks, D0 to D7 and Q0 to Q7 at the bottom edge of each slice, and CG, SL, VDD and VSS on a bus or rail of the slices. Every other net is labelled by its register name. The area is listed below (``libcage emit`` on this tree).

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Area (um2)
   * - ``nvctrl``
     - 31.98 x 27.53
     - 880.3
   * - ``nvreplica``
     - 14.78 x 28.84
     - 426.3
   * - Eight ``nvslice``
     - 118.24 x 28.84
     - 3410.1
   * - ``nvreg8``
     - 165.00 x 28.84
     - 4758.5

The register takes 594.8 um2 a bit and misses the stretch row area_per_bit of 800 um2 for the whole register.

The idle current with restore disabled and CG at 0 V, worst stored pattern, is 0.52 to 1.62 nA over the corners (1.62 nA at ff_hot), against the idle_current limit of 50 nA and the bound of 5.70 nA from ``libcage size`` (section 4). ``benches/idle.sp`` holds the replica's restore latch in its idle state with a node set at the operating point, because without it the operating point found that latch at its metastable point and drew 10.2 uA at ff_hot. The floor of about 0.52 nA at the cold corners was not studied further.

12 Sign-off results
===================

The rows of the specification are listed below with the figures of ``signoff run signoff/nvreg8.toml`` in ``.ci/run`` on a clean clone of commit 42df7a6 (its ``spec/table.md``), each the worst over the corners and samples that the row names. Rows read_energy, pattern and store_stress are missed (sections 10 and 13), as is the stretch row area_per_bit (section 11), and all four stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - Wrong bits after restore, pairs at 0 V and +0.1 V in both orders
     - at most 0
     - 0
     - bits
     - tt
     - met
   * - Smallest correct-sign bitline differential at SAE, pairs at 0 V and +0.1 V
     - at least 50
     - 142.03
     - mV
     - ff_hot
     - met
   * - Wrong bits after restore, every mismatch sample
     - at most 0
     - 0
     - bits
     - tt sample 1
     - met
   * - Smallest correct-sign bitline differential at SAE, every mismatch sample
     - at least 50
     - 108.52
     - mV
     - sf_cold sample 15
     - met
   * - Wrong bits after restore at the ends of the CG read window
     - at most 0
     - 0
     - bits
     - tt vcg=1.3
     - met
   * - RE to the last Q within 10 % of its final level
     - at most 50
     - 15.139
     - ns
     - ss_hot
     - met
   * - RE to valid Q, every mismatch sample
     - at most 50
     - 15.755
     - ns
     - ss_cold sample 29
     - met
   * - Energy per bit of one restore, CG charge counted at VDD
     - at most 0.5
     - 0.92878
     - pJ
     - fs_hot
     - missed
   * - Supply current with restore disabled, CG at 0 V, worst stored pattern
     - at most 50
     - 1.6163
     - nA
     - ff_hot
     - met
   * - Extracted C(FG, aggressor) of the FiCC over that of an uncaged comb of equal C
     - at most 0.2
     - 0
     - 
     - tt
     - met
   * - C(FG, CG) of the uncaged comb over that of the FiCC
     - at least 0.9, at most 1.1
     - 1.0279
     - 
     - tt
     - met
   * - Coupling ratio against the tenfold reduction reported for FiCC
     - at most 0.1
     - 0
     - 
     - tt
     - met (stretch)
   * - Wrong bits over stored and restored patterns 00, FF, 55, AA
     - at most 0
     - 72
     - bits
     - tt
     - missed
   * - Largest voltage across any thin-oxide device during erase, program and CG ramps
     - at most 1.98
     - 2.411
     - V
     - ff_cold
     - missed
   * - Extracted C(FG, CG) over the C that libcage predicts
     - at least 0.7, at most 1.4
     - 0.96504
     - 
     - tt
     - met
   * - Sigma of the CG-referred pair offset over the sigma that libcage predicts
     - at least 0.6, at most 1.6
     - 1.0742
     - 
     - tt, sigma of 40 samples
     - met
   * - Simulated restore time over the time that libcage predicts
     - at least 0.7, at most 1.4
     - 1.0826
     - 
     - tt
     - met
   * - Register area, 100 um2 per bit
     - at most 800
     - 4758.5
     - um2
     - the bounding box of nvreg8
     - missed (stretch)

The planted faults of the sign-off are listed below with their outcome in the same run. A fault is caught when a row that passes on the design fails under it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Aimed at
     - Outcome
   * - cage_via_check, a via column of the cage removed
     - ``libcage cage-check``
     - caught
   * - cage_via_coupling, the same damage
     - row coupling
     - missed, C(FG, aggressor) stays 0 aF in Magic's extraction
   * - sense_quarter_w, one sense-pair device at a quarter of its partner's W
     - row restore
     - caught
   * - rbl_swapped, RBL and RBL_B swapped at the sense amplifier
     - row restore
     - caught
   * - cg_read_1v8_mc, the restore CG at 1.8 V
     - row restore_mc
     - caught
   * - cg_read_1v8_margin, the restore CG at 1.8 V
     - row restore_margin
     - missed, 64 to 109 mV against 142 to 275 mV at 1.4 V

With the restore CG at 1.8 V the erased cell still carries more current, so the margin stays above 50 mV at every corner. At ss_cold the bitlines stand at 0.66 to 0.76 V when SAE rises, under the headroom of the sense pair, the latches decide after CAP, and all eight bits restore wrong. Row restore would show that, but the fault is aimed at restore_margin, and the sense amplifier is not weakened to catch it.

13 Store
========

A store is an erase of both cells of every bit followed by a program of one. The erase holds ERASE high with CG at 0 V and SL at VDD, so the source gates alone connect SL to the cells' sources. The program asserts WE, ramps CG to 5.0 V and back inside it, and then releases WE. The write gates hold each cell's drain at D or D_B, so the cell whose drain is at 0 V sees the full field and is programmed, and the other cell's channel follows its drain at VDD. The write itself is not simulated. ``benches/pattern.sp`` drives only the ports of the extracted ``nvreg8``, starts every FG from the stated charge model, and stores each of 00, FF, 55 and AA and then its complement over it, restoring after every store. ``scripts/pattern_post.py`` maps the field of every cell at the end of each pulse through the model, with each cell's own alpha measured in the same run, counts every wrong Q and every cell whose mapped threshold differs from the one the store intends or whose field lies between the unwritten level and the program threshold, and takes the largest voltage between any two terminals of every thin-oxide device.

The figures of ``signoff run signoff/nvreg8.toml`` in ``.ci/run`` on a clean clone of commit 42df7a6 are listed below. Every restore gives the stored word at every corner, every written cell clears the program threshold, and every erased cell's source stands over the erase threshold. The count of 72 is the unwritten cells of the 8 programs, each bit's and the replica's cell A: their field lies 43 to 215 mV over the unwritten level alpha x 5.0 V - VDD, and 1.17 to 1.36 V under the program threshold. The inverted channel at VDD couples the FG up through the gate capacitance, about (1 - alpha) x VDD, which the stated level leaves out, so the row pattern can not pass with the level as stated. It stays open.

An unwritten cell whose channel stands at Vch sees a field of alpha x 5.0 V - (1 - c) x Vch, where c is the FG's coupling ratio to its inverted channel, so it lies at or under the stated level only when Vch >= VDD / (1 - c). The gaps of ``signoff sim signoff/nvreg8.toml pattern -j 6`` on commit b84d6e5, read from the cell records of each corner's run log with each cell's alpha, give c and the channel level that the row would need:

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Gap over the level (mV)
     - c (largest)
     - Channel needed (V)
   * - tt
     - 1.80
     - 70 to 76
     - 0.042
     - 1.88
   * - ss_cold
     - 1.71
     - 43 to 50
     - 0.029
     - 1.76
   * - ss_hot
     - 1.71
     - 45 to 61
     - 0.036
     - 1.77
   * - ff_hot
     - 1.89
     - 206 to 215
     - 0.114
     - 2.13
   * - ff_cold
     - 1.89
     - 197 to 199
     - 0.105
     - 2.11
   * - sf_cold
     - 1.71
     - 47 to 51
     - 0.030
     - 1.76
   * - fs_hot
     - 1.89
     - 128 to 145
     - 0.077
     - 2.05

At ff_cold the channel takes nearly all of the FG's capacitance other than the FiCC: with c = 1 - alpha (alpha 0.8963) the formula gives 2.787 V for a fresh unwritten cell against the 2.790 V simulated. At tt c is about half of 1 - alpha. Every drain and source of the pair meets a thin-oxide read, write or source gate whose body is at 0 V, so at the three 1.89 V corners a channel over 1.98 V would itself break store_stress: with thin-oxide gates on the cell's nodes the rows pattern and store_stress can not both pass there. Four changes were measured at tt and ff_cold, each written by a script into a copy of the corner's extracted netlist or deck from the same run and simulated with the same deck and ``scripts/pattern_post.py``; none is drawn:

.. list-table::
   :header-rows: 1

   * - Change
     - pattern.errors, tt and ff_cold
     - Gap over the level, tt and ff_cold (mV)
     - pattern.v_thin_max, tt and ff_cold (V)
   * - None (the same copies, unchanged)
     - 72, 72
     - 70 to 76, 197 to 199
     - 2.311, 2.410
   * - 1: 70 fF more from each FG to CG, a FiCC about three times as large (alpha 0.977 and 0.970)
     - 72, 72
     - 19 to 21, 58 to 59
     - 2.325, 2.425
   * - 2: write gates of NMOS only (the PMOS of every write transmission gate removed), so the unwritten drain boosts with its channel
     - 0, 72
     - -58 to -40, 70 to 88
     - 2.314, 2.413
   * - 3: VDD at 1.98 V during the programs only, outside the corners, to show the bound
     - 0, 72
     - -94 to -88, 115 to 117
     - 2.318, 2.410
   * - 4: every 01v8 device on the pair's drains and sources made a g5v0d10v5 device (L at least 0.5 um), with the write gates of NMOS only
     - 44, 72
     - -11 to 8, 114 to 133
     - 2.038, 2.125

A larger FiCC narrows the gap but can not close it, and the boosted or raised channel closes it at tt and not at ff_cold, as the table above foresees. With thick-oxide gates on the cell's nodes (change 4) the pair's own nodes no longer count for store_stress, and the largest thin-oxide voltage falls to 2.04 and 2.13 V, now on the logic: the CAP gate, the delay line and the SG and WE_B buses; the NMOS-only write gate then passes VDD less a thick-oxide threshold, so the boost starts low and the gap at ff_cold stays over 100 mV. Change 4 would redraw the pair with five thick-oxide devices a side, against the plan's thin-oxide gates, and is not drawn.

.. list-table::
   :header-rows: 1

   * - Corner
     - pattern.errors
     - Wrong Q
     - Largest thin-oxide voltage, erase, program, restore (V)
   * - tt
     - 72
     - 0
     - 2.289, 2.130, 2.311
   * - ss_cold
     - 72
     - 0
     - 2.229, 2.049, 2.215
   * - ss_hot
     - 72
     - 0
     - 2.158, 2.033, 2.208
   * - ff_hot
     - 72
     - 0
     - 2.340, 2.203, 2.404
   * - ff_cold
     - 72
     - 0
     - 2.406, 2.234, 2.411
   * - sf_cold
     - 72
     - 0
     - 2.189, 2.027, 2.226
   * - fs_hot
     - 72
     - 0
     - 2.367, 2.226, 2.394

The thin-oxide devices see up to 2.41 V, against the store_stress limit of 1.98 V. With every gate of the pair off, CG falling from the read level leaves the cells' drains and sources about 0.5 V under ground, held there by their junctions, and CG falling from 5.0 V leaves the programmed cell's source 0.31 to 0.34 V under ground. Three changes were measured at tt and ff_cold and none reached the limit: the source gates on in every state but program gave 2.17 and 2.25 V, the same with a stronger SG driver 2.43 and 2.56 V, and the same with a hold transistor from each drain to its source on a new bus, written into the extracted netlist by a script and not drawn, 2.03 and 2.11 V. The hold transistor widens the slice by about 15 % and needs a new bus, and the remaining peaks lie on the WE_B bus and in the logic. No change is drawn, and store_stress stays open with these figures.

The behavioural Verilog model ``nvreg8.v``, written by ``libcage emit --views verilog`` and described in ``doc/nvreg8_verilog.rst``, is replayed in ``make test`` on the port sequence that the pattern testbench ran at each corner, and its Q must equal the Q of the extracted register at every restore (``scripts/verilog_check.py``).
