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
