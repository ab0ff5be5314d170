=====================================
nvreg8 register datasheet
=====================================

1 Design
========

``nvreg8`` is an 8-bit nonvolatile shadow register. Each bit (``nvslice``) holds a complementary pair of FiCC cells (``nvpair``), an SRAM-style latch sense amplifier and a restore latch. D = 1 programs cell B, so after a store RBL discharges faster than RBL_B and the restore leaves Q = 1.

Of the register, this release contains the pair cell ``nvpair`` and the sizing of ``libcage size``. The sense amplifier, precharge, restore latch, control block and register top are not built yet, and their rows stay open in ``signoff/pending``.

2 Ports
=======

The ports of the register top are listed below. ERASE is a port of its own, because every store begins with an erase of both cells, and neither SET, RE nor WE gives the erase bias.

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
     - Set pulse, first step of restore
   * - RE
     - in
     - Read enable, second step of restore
   * - WE
     - in
     - Write enable, program step of a store
   * - ERASE
     - in
     - Erase step of a store
   * - CG
     - inout, analog
     - Control gate, 0 V idle and erase, 5.0 V program, 1.4 V restore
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

ERASE, WE, SET and RE are exclusive. The register is not built yet, so this table is its rule, and ``pattern`` stays open in ``signoff/pending`` until the pattern testbench shows it through the ports.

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

The sense amplifier, precharge, restore latch and control block are not sized yet, so the sum holds the bit cells alone.
