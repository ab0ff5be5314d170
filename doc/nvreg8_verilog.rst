=====================================
nvreg8 behavioural model
=====================================

1 Design
========

``nvreg8.v`` is a behavioural Verilog model of the register ``nvreg8``. ``libcage emit --views verilog`` writes it from ``design.toml`` next to the other views. The module carries the name of the SPICE subcircuit and its ports under the same names and in the same order (D0 to D7, Q0 to Q7, SET, RE, WE, ERASE, CG, SL, VDD, VSS), so an integrator can swap the model and the netlist in a mixed-signal simulation without renaming a net. The buses D[7:0] and Q[7:0] are therefore single-bit ports, as in the netlist.

The model holds the state of both cells of every bit, the restore latch Q and the mode that the control block decodes. It has no delays, so every response follows its cause in zero time, and the only time it measures is the width of a SET or RE pulse (section 3). The restore time of the register is given in section 6 of ``doc/nvreg8.rst``.

CG is a port of type ``real`` that carries the control gate voltage in volts, so the model needs SystemVerilog mode in Icarus Verilog (``iverilog -g2012``). ``verilator --lint-only -Wall`` (Verilator 5.046) passes it without a warning. Verilator simulates two states, however, and shows every x of the model as 0 or 1, so the checks of section 6 need a four-state simulator.

2 Ports
=======

The ports of the model are listed below. CG and SL are ``inout`` in the netlist, and the model only reads them.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Meaning
   * - D0 to D7
     - input wire
     - Data to store
   * - Q0 to Q7
     - output wire
     - Restored data, x while unpowered and until the first restore
   * - SET, RE, WE, ERASE
     - input wire
     - Mode inputs, as in the netlist
   * - CG
     - input real
     - Control gate in V: 0 V idle and erase, 5.0 V program, the read level in restore
   * - SL
     - input wire
     - Source line: 1 at VDD, 0 at 0 V
   * - VDD, VSS
     - input wire
     - Supply: powered while VDD is 1 and VSS is 0

The parameters below come from ``design.toml`` and can be overridden at instantiation. The values are those of the sized ``nvreg8`` (``libcage size --bits 8 --dvth 0.1 --vdd 1.8 --vcg-read 1.4``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - ALPHA
     - 0.9100
     - ``coupling.alpha``, CG coupling ratio
   * - DVTH
     - 0.1000 V
     - ``request.dvth``, threshold step of a programmed cell
   * - VDD_LEVEL
     - 1.8000 V
     - ``request.vdd``
   * - VSTORE
     - 5.0000 V
     - CG program level
   * - VCG_READ
     - 1.4000 V
     - ``request.vcg_read``
   * - VCG_WINDOW
     - 0.1000 V
     - Half-width of the CG read window
   * - SET_MIN_NS
     - 2.5000 ns
     - Least width of SET in a restore, as stated in ``doc/nvreg8.rst`` section 2
   * - RE_MIN_NS
     - 14.0000 ns
     - Least width of RE in a restore, as stated in ``doc/nvreg8.rst`` section 2

3 Modes
=======

The model decodes SET, RE, WE and ERASE as the control block does (``doc/nvreg8.rst`` section 3). The response to each combination is listed below.

.. list-table::
   :header-rows: 1

   * - Inputs
     - Mode
     - Cells
     - Q
   * - All low
     - Idle
     - Hold
     - Holds
   * - ERASE alone
     - Erase
     - Both cells of every bit erased (0 V), with SL at VDD and CG at 0 V
     - Holds
   * - WE alone
     - Program
     - Cell B programmed where D = 1, cell A where D = 0, with CG at 5.0 V
     - Holds
   * - SET alone
     - Restore, set
     - Hold
     - Set to 1 when SET falls, if it lasted SET_MIN_NS
   * - RE alone
     - Restore, read
     - Hold
     - Cleared where the pair reads 0 when RE falls, if RE lasted RE_MIN_NS with CG in the read window and SL at 0 V throughout
   * - Two or more high
     - Idle
     - Hold
     - Holds
   * - One or none high and any other at x or z
     - Unknown
     - Hold, unless a bias of section 4 reaches them
     - x

A store is an erase followed by a program. A restore is a set, then CG raised to the read level, then a read. The pair of a bit reads 1 when cell A is erased and cell B programmed, and 0 the other way round. Where both cells are in the same state the restore is decided by mismatch, so the model reads x. A program without an erase before it therefore leaves x at every bit whose data flipped, because both of its cells end up programmed. An erase alone leaves x at every bit.

A read gives its outcome only if CG stays inside the read window (1.30 to 1.50 V) and SL at 0 V for the whole read, from the moment RE is the only input high to the moment it is not. Q is then cleared where the pair reads 0 and keeps its level elsewhere, as the NAND latch does. A read in which CG is outside the window or SL is not at 0 V at any moment, as where CG reaches the window after RE rises or leaves it before RE falls, leaves x where Q was 1. The register senses over time: SAE waits for the replica bitline, which discharges only while CG is at the read level, CAP follows SAE, and RE falling clears the sense latch, so such a read can leave every Q at 1 (``benches/partial_cg.sp``).

A set or read pulse lasts as long as its mode, from the moment its input is the only one high to the moment it is not. While it lasts, Q is x wherever the pulse can change it: where Q was 0 before a set and where it was 1 before a read. When it ends, Q takes the pulse's outcome if the pulse lasted at least SET_MIN_NS or RE_MIN_NS, and otherwise stays x there. The register needs these widths: an RE that ends before CAP leaves every Q as the set left it, and a short SET leaves latches that were 0 undecided. A width is compared to within half a ps, the model's time precision.

4 Stated charge model
=====================

Every cell is decided at the end of each pulse, a pulse lasting as long as the mode stays the same. The largest FG-to-channel voltage and the largest source-to-FG voltage that the cell saw during the pulse are compared with the thresholds of the stated charge model (``doc/nvreg8.rst`` section 4), with FG = ALPHA x (CG - DVTH) for a programmed cell and ALPHA x CG for an erased one. A field at or past its threshold writes the cell, a field at or below the unwritten or kept level leaves it, and a field in between leaves it x. An erase that falls short leaves x only where the cell was not erased already. The thresholds and the CG levels that they give for ``nvreg8`` are listed below. A programmed cell needs DVTH more CG than an erased one to reach the same field.

.. list-table::
   :header-rows: 1

   * - Level
     - Expression
     - Value (V)
     - CG level (V)
   * - Program threshold, FG over channel
     - 0.9 x ALPHA x VSTORE
     - 4.095
     - An erased cell with its channel at 0 V is programmed from 4.500
   * - Unwritten level, FG over channel
     - ALPHA x VSTORE - VDD_LEVEL
     - 2.750
     - An erased cell with its channel at 0 V keeps up to 3.022, one with its channel at VDD up to 5.000
   * - Erase threshold, source over FG
     - 0.9 x VDD_LEVEL
     - 1.620
     - A programmed cell with its source at VDD is erased up to 0.298
   * - Kept level, source over FG
     - ALPHA x DVTH
     - 0.091
     - A programmed cell with its source at 0 V keeps from 0
   * - Read window
     - VCG_READ -/+ VCG_WINDOW
     -
     - 1.30 to 1.50

The channel and source of each cell follow the mode. In program, the channel of the cell to be written stands at 0 V and the other at VDD. In erase, set and read, SG connects the source and the channel to SL. In idle, while unpowered and in the unknown mode, no node of the cell is driven. The model then counts the channel at 0 V and, in the unknown mode only, the source at SL, and such a pulse can leave a cell x but never writes it. CG above 3.022 V outside program therefore leaves the erased cells x, and CG must rise after WE and fall before WE is released, as in the pattern testbench.

5 Power
=======

While VDD is not 1 or VSS is not 0, Q is x and no mode acts. The cells keep their state, since no bias reaches them while CG stays at or below 3.022 V. After power-up Q stays x, as the restore latch powers up in either state, until a restore gives the stored data back.

6 Sequence check
================

``scripts/verilog_check.py MODEL SEQUENCE`` replays a sequence of stores and restores on the model and compares Q at each restore. It reads the sequence, expands each step into port vectors, compiles ``tests/verilog/nvreg8_tb.v`` with the model (``iverilog -g2012``) and runs it in ``vvp``. Each vector lasts 20 ns unless its step gives another time, so a ``drive`` of SET or RE for one vector is a pulse of 20 ns. The testbench compares Q at the end of a vector in four states, so an expected x must be x. A restore marked ``x-allowed`` also lets Q be x where the expected bit is 0 or 1, while a 0 or 1 of Q must still equal it. The check exits with 0 when every comparison holds and with 1 otherwise, printing one line: the first Q that differs, with the line of the sequence, or the reason why the check could not run. A missing ``iverilog``, ``vvp``, model, testbench or sequence, a line that can not be read, a sequence without a comparison, a model that does not compile and a replay that does not reach its last vector all fail.

A sequence holds one step a line, and ``#`` starts a comment. Data are two hex digits, D7 first. An expected Q is two hex digits, Q7 first, where x stands for four unknown bits, or b followed by eight digits of 0, 1 or x. The steps are listed below.

.. list-table::
   :header-rows: 1

   * - Step
     - Ports driven
     - Q compared
   * - ``store 55``
     - ``erase``, then ``program 55``
     - No
   * - ``restore 55``
     - SET for 2.5 ns, CG to VCG_READ 0.5 ns later, RE for 14 ns 1.2 ns after that, CG to 0 V 4 ns after RE falls: the sequence of ``benches/pattern.sp`` and ``benches/restore.sp``
     - 20 ns after CG falls
   * - ``restore ff set=2.5 re=5 x-allowed``
     - The same with SET and RE high for the widths given in ns
     - 20 ns after CG falls, x allowed
   * - ``restore ff set=10 gap=5 re=20 cg=17,25``
     - The same with RE rising ``gap`` ns after SET falls (1.7 by default), and CG at VCG_READ from the first to the second time of ``cg``, in ns after RE rises (a negative time is before it; by default -1.2 and 4 ns past the RE width)
     - 20 ns after the last edge
   * - ``erase``
     - SL to VDD, ERASE pulse, SL to 0 V, CG at 0 V
     - No
   * - ``program 55``
     - D set, WE high, CG in four steps to VSTORE and back to 0 V, WE low
     - No
   * - ``power-off``, ``power-on``
     - VDD to 0, VDD to 1
     - Must be x
   * - ``drive CG=1.3 SET=1 D=0f``
     - The named ports, logic ports at 0, 1, x or z
     - No
   * - ``check 55``
     - None
     - Now

A sequence written from the pattern testbench carries at each restore the Q measured on the extracted register, so the check compares the model with the transistors. So do the ones that two benches write at tt, in each of which the register holds 55 by the stated charge model: ``benches/short_restore.sp`` restores it with RE high for 5 ns, and ``benches/partial_cg.sp`` twice with SET high 10 ns and RE high 20 ns from 5 ns after SET falls, once with CG at the read level from 17 ns after RE rises until 5 ns after it falls (late) and once from 10 ns before RE rises until 2 ns after it (early). Each restore line carries the Q that the register gave, marked ``x-allowed``, since the sequence lies outside the datasheet's. ``make verilog-check`` runs both benches through ``signoff sim`` and replays their sequences and the pattern bench's, on the model that ``make`` writes. The cases below are run by ``tests/test_verilog_check.py`` in ``make unit``, on the committed model ``tests/verilog/nvreg8.v``. A unit test of ``src/views/verilog.rs`` keeps that copy equal to what ``libcage`` writes.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - ``tests/cases/verilog_pattern.seq``: 00, FF, 55 and AA, each stored, restored, then its complement stored over it and restored
     - Passes
   * - ``tests/cases/verilog_modes.seq``: a restore before any store, power-off, two inputs high, erase alone, program without erase, an input at x
     - Passes
   * - The model with Q0 and Q1 swapped, on the pattern sequence
     - Fails at the restore of 55
   * - ``tests/cases/verilog_garbled.seq``, a missing sequence, model or testbench, no ``iverilog`` or ``vvp``
     - Fails
   * - Each CG level of section 4 just inside and just past
     - Passes inside, fails past
   * - ``tests/fixtures/verilog/short_restore_steps_tt.txt``, the short restore bench's sequence of one run at tt (Q ff)
     - Passes
   * - The same without ``x-allowed``
     - Fails at the restore
   * - The model with RE_MIN_NS at 0, on the same sequence
     - Fails at the restore, Q 55
   * - SET of 2.5 ns and 2.499 ns, RE of 14 ns and 13.999 ns, and Q during each pulse
     - x at each Q that the shorter pulse could change
   * - ``tests/fixtures/verilog/partial_cg_steps_tt.txt``, the partial CG bench's sequence of one run at tt (Q ff at both restores), whole and each restore alone
     - Passes
   * - The same without ``x-allowed``
     - Fails at each restore
   * - The model that keeps reading when CG leaves the window, on each restore of the same sequence
     - Fails at the restore, Q 55
   * - CG at the read level from RE rising to RE falling, and from 1 ps after RE rises or until 1 ps before it falls
     - 55 with CG for the whole read, x at each Q that was 1 otherwise
