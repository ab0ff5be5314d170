=====================================
nvreg8 design review table
=====================================

1 Findings
==========

The table below holds each finding of the design review of the register plan, with its severity, the fix in the design (or the reason there is none), and the test or run that covers it. A part that comes in a later issue is marked "not built yet", and its row stays open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Store classification with a fixed 4.5 V "written" threshold: a written cell reaches only alpha x 5.0 V (4.40 V at alpha 0.88), so every bit is misread.
     - high
     - Program and erase thresholds derived from the alpha measured in the same run.
     - ``libcage size`` prints both thresholds at every corner and refuses a request whose window is shut (doc/nvreg8.rst, section 4). The unit tests ``window_open_for_every_accepted_request`` and ``classifier_just_inside_and_just_past_each_threshold`` in ``src/size`` classify fields just inside and just past the program, unwritten and erase levels at 27 accepted requests. ``benches/pattern.sp`` maps every cell of the extracted ``nvreg8`` with the alpha measured in its own run: every written cell clears the program threshold and every restore gives the stored word, but row pattern stays open, because the unwritten cells' field lies 43 to 215 mV over the unwritten level alpha x 5.0 V - VDD, the FG following its channel at VDD (doc/nvreg8.rst, section 3).
   * - 2
     - Thin-oxide overstress in store: an NMOS-only write gate lets the FG channel boost the drain and source nodes to 2.0 to 4.0 V.
     - high
     - Transmission-gate write and source gates, WE asserted before CG rises and released after it falls.
     - ``nvpair`` draws each write and source gate as an nfet_01v8 and a pfet_01v8 at W 0.42 um, L 0.5 um, placed apart in its device row and joined in the wiring. The test cells ``dev_nfet_01v8_c``, ``dev_pfet_01v8_c`` and ``dev_nfet_g5v0d10v5_c`` hold the pair's devices at its own sizes, and ``dev_tgate_c`` the two thin devices joined as one gate, each passing DRC, LVS and LEF in ``signoff run``. ``dev_tgate_a`` and ``dev_tgate_b`` are drawn at L 0.15 um and are not the pair's sizes. Not built yet: store_stress row (pattern.v_thin_max).
   * - 3
     - SAE from an inverter chain tuned at tt fires late at sf_cold, with 8 mV of bitline differential left.
     - high
     - SAE from a replica of the read path, or a self-timed sense amplifier. The slice's sense amplifier is a gate-input latch that reads the bitlines late in the discharge, with the read gates off from SAE on (doc/nvreg8.rst, section 5).
     - ``libcage size`` prints the SAE window at every corner and CG level, and the slice restore testbench reads the extracted ``nvslice`` at 7 corners, 3 CG levels and both data orders with SAE at a 0.6 V fall: 42 correct reads, 125 to 300 mV at SAE (doc/nvreg8.rst, section 6). The windows of all 21 points overlap only from 1.18 to 4.17 ns after PRE_B, so a fixed delay can not serve. Not built yet: the replica, the restore_margin rows at every corner and Monte Carlo at sf_cold.
   * - 4
     - Store residue on the drain and source nodes reads the wrong sign early in the next restore.
     - high
     - During SET, with CG at 0 V, the read and source gates are on under precharge.
     - Not covered. ``benches/pattern.sp`` starts each pulse and each restore from 0 V on every node but the FGs, so no residue of a store reaches the next restore.
   * - 5
     - No erase: storing 1 then 0 leaves both cells programmed.
     - high
     - A store is an erase of both cells followed by a program of one.
     - ``libcage pair-check`` applies the erase bias (CG 0 V, SG on, SL at VDD) to the extracted ``nvpair`` and checks a source-to-FG field of at least 0.9 x VDD on both cells. ``benches/pattern.sp`` stores each of 00, FF, 55 and AA and then its complement over it through the ports of the extracted ``nvreg8``, with an erase before every program, and every restore at every corner gives the stored word.
   * - 6
     - CG read level one diode drop below VDD ranges from 0.85 to 1.46 V, and rows 1 and 2 fail at its low end.
     - high
     - The register is specified over a 1.3 to 1.5 V CG window, and alpha is sized at 1.3 V.
     - ``libcage size`` sizes alpha at the 1.3 V end of the window (unit test ``alpha_from_the_plan``). Row restore_cg_window passes: the extracted ``nvreg8`` restores every bit in both data orders at CG 1.3 and 1.5 V at all seven corners (``signoff run`` on commit 51deaff).
   * - 7
     - At CG 1.8 V the erased cell still carries 17 to 26 % more current, so a fault aimed at spec:restore can not be caught.
     - high
     - restore.margin_mv row added, and the fault aimed at the margin and Monte Carlo rows.
     - Faults cg_read_1v8_margin and cg_read_1v8_mc are entered. cg_read_1v8_mc is caught. cg_read_1v8_margin is a listed miss: the margin is 64 to 109 mV at CG 1.8 V against 142 to 275 mV at 1.4 V (``signoff run`` on commit 51deaff, doc/nvreg8.rst section 12).
   * - 8
     - Mismatch sizing at W L = 0.6 um2 leaves six sigma at 102 mV before the sense amplifier's share.
     - medium
     - Five sigma of the whole read path within 100 mV, W L >= 0.65 um2 at alpha 0.9.
     - ``libcage size`` takes W L from the five-sigma budget with the characterised matching constant (unit test ``area_from_the_plan``), giving 14.75 mV against 16 mV, and sizes the whole read path: the read stack's pair sigma from 400 mismatch samples (14.02 mV), the sense pair at W 0.55 um from its 12 mV share (9.73 mV) and 17.06 mV in all. Row pred_offset passes: 40 samples of ``benches/offset.sp`` on the extracted ``nvslice`` give 18.3 mV, a normalised sigma of 1.074 (``signoff run``). Rows restore_mc and restore_margin_mc pass on the extracted ``nvreg8``, with 40 samples each at tt, ss_cold and sf_cold and a least margin of 108.5 mV (sf_cold, ``signoff run`` on commit 51deaff).
   * - 9
     - Idle leakage scaled by width is far off, and four minimum-length 2 um drivers alone exceed 50 nA.
     - medium
     - Leakage summed per device at its own W and L; every PMOS off in idle is hvt or at least 0.5 um long.
     - ``libcage size`` sums the characterised off current of each device at its own W and L at the ff corners' supply, and ``libcage leak-check`` compares each device class and the sum with an ngspice operating point of the same devices (0.725 against 0.734 nA for the bit cells, and 5.703 against 5.755 nA for the register with its periphery, replica and control block, ``make test`` on this tree). Row idle_current passes on the extracted ``nvreg8``, 0.52 to 1.62 nA over the corners (``signoff run`` on commit 51deaff).
   * - 10
     - CI time: about 220 ngspice starts exceed 60 minutes on 2 cores.
     - medium
     - One start per point for the alpha step and both data orders, with an explicit maximum step.
     - The CI time printed by ``.ci/run``: 2733 s on two cores on a clean clone (commit 51deaff, 2026-12-22, README), with one ngspice start per point of the restore bench for the alpha step and both data orders and a 100 ps maximum step.
   * - 11
     - A Dickson pump sized for 5.0 V at ss_cold reaches 8.75 V unloaded at ff_hot.
     - medium
     - The pump output is limited or regulated to 5.0 V.
     - Not built yet: the 5 V supply's own rows in a later release.
   * - 12
     - The data polarity was not fixed, so an inversion would be caught by the pattern row only.
     - low
     - D = 1 programs cell B, RBL discharges faster, and Q = 1.
     - ``libcage pair-check`` starts the pair at (0 V, +0.1 V) and (+0.1 V, 0 V) and checks, at tt, ss_cold and ff_hot, that every read flows from the bitline into the cell, reaches half the characterised current of the FG device at that corner, and that the +0.1 V cell carries less. ``benches/pattern.sp`` programs through the write path from D and restores Q = D at every corner and for all four patterns and their complements, with D held at the complement during each restore.
   * - 13
     - One via column removed from the cage: Magic's 2.5-D extraction keeps C(FG,AGG) at zero, because the met2 ring faces the aggressor and the floor and roof cover the gap.
     - medium
     - The cage is not weakened. ``libcage cage-check`` refuses a gap in a via row over the pitch bound, and ``Cage::close`` refuses it in the generator.
     - Fault cage_via_check (caught) and fault cage_via_coupling (listed as a miss with C(FG,AGG) = 0 aF with and without the column).
   * - 14
     - No input selects the erase bias of a store. SET and RE turn on the source and read gates together and WE the write gates alone, so with all three low SL never reaches the cells, and a bench that erases with SET high sets every restore latch. Found by reading the plan (second review).
     - high
     - An ERASE input that turns on the source gates alone, with the read and write gates, SET action and sensing off. The pattern testbench drives only the register's ports (doc/nvreg8.rst, section 3).
     - Closed by the pattern testbench through the ports. ``benches/pattern.sp`` erases the extracted ``nvreg8`` with ERASE alone, SL at VDD and CG at 0 V before each of its 8 stores, at every corner. Every cell's source stands 152 to 259 mV over the erase threshold of 0.9 x VDD above its FG, so every cell maps to 0 V, and every restore after a store gives the stored word (``signoff sim signoff/nvreg8.toml pattern -j 2 --out build/sim_pattern`` on this tree). The rows pattern and store_stress stay open for other causes, listed in ``signoff/pending``. At the pair, ``libcage pair-check`` applies the erase bias through the ports of ``nvpair`` alone and checks the erase field.
   * - 15
     - The bitlines of the first ``nvpair`` were unequal: RBL ran 11.39 um on met3 and RBL_B 4.15 um, 3.46 against 1.52 fF of wiring, and DA, DB, SA and SB differed too. With that wiring the differential at ff_hot fell from 86 to 43 mV, systematically with the data. Found by extraction of the committed pair (issue 8).
     - high
     - ``nvpair`` drawn again with side B the mirror image of side A, and the periphery's bitline, sense and precharge devices mirrored about the same line.
     - ``libcage compare --pairs`` in ``make test`` fails where RBL and RBL_B, DA and DB or SA and SB differ by over 2 % after extraction: 0.51 %, 0.00 % and 0.00 % on ``nvslice``. A unit test checks that the traced RBL shapes mirror RBL_B's.
   * - 16
     - The first ``nvpair`` did not tile: split met3 tracks reached both cell edges, so abutting cells shorted RBL_B of one bit to RBL of the next (and D_B to D, DB to DA, SB to SA), diffusion faced diffusion 0.25 um across the edge, and the supplies and CG stopped short of the edges. Found by reading the layout (issue 8).
     - high
     - Shared nets run as buses from edge to edge, per-bit nets stay inside the cell, and every other shape keeps half its layer's spacing from the side edges.
     - ``nvpair_x2``, ``nvsense_x2`` and ``nvslice_x2`` (two cells abutted at the 14.78 um pitch) pass DRC and LVS in ``signoff run``; tests in ``tests/pair.rs``, ``tests/sense.rs`` and ``src/cells/slice.rs`` check the buses and the side edges.
   * - 17
     - The +0.1 V cell conducts less at every corner, but the current ratio is least at ff_hot (1.25 at the start of the read), not at ss_cold, where alpha is set. Found by simulation of the schematic pair (issue 8).
     - medium
     - ``libcage size`` prints the read currents of both cells at every corner and CG level and names the least ratio.
     - ``libcage size``: least ratio 1.237 at ff_hot and CG 1.5 V (doc/nvreg8.rst, section 4 output and section 6). The slice restore testbench reads correctly there with 127 mV at SAE.
   * - 18
     - The differential stayed at or above 50 mV only from 0.22 to 1.71 ns after CG settled with 10 fF bitlines, and with PMOS isolation the fast bitline at sf_cold fell under the PMOS threshold after 0.39 ns. On the drawn 5 fF bitlines the PRE_B edge lifted both bitlines to 2.2 V, and the latch's kick at SAE stalled the decision (issue 8, slice benches).
     - high
     - A gate-input latch, which needs no PMOS headroom, a 33 fF gate capacitor on each bitline, the read gates off from SAE on, precharge devices at W 0.42 um, and SAE at a 0.6 V fall.
     - Slice restore testbench at 42 points (doc/nvreg8.rst, section 6): every read correct, the bitline peak after PRE_B at most 1.979 V (fs_hot), and the latch's kick 61 to 85 mV on both lines alike.
   * - 19
     - 252 um2 per bit for the pair alone, half of it in the device row and the met3 channel, every thin device with its own tap and each PMOS in its own n-well (issue 8).
     - low
     - ``nvpair`` drawn again with one device row a side, shared n-well and taps: 203.2 um2. No device sits under the cages, because the channel's nine met3 levels and the n-well clearance set the height equally.
     - LVS figures of ``signoff run``: ``nvpair`` 203.2 um2, ``nvsense`` 223.0 um2, ``nvslice`` 426.3 um2 (doc/nvreg8.rst, section 8). The stretch row area_per_bit stays unmet.
   * - 20
     - The Verilog model restored the word after any SET or RE, where the register needs 2.5 and 14 ns (issue 17).
     - high
     - x after a shorter pulse.
     - Replay of a 5 ns RE at tt in ``make verilog-check``.
   * - 21
     - The model restored the word where CG missed part of RE; the register did not (issue 21).
     - high
     - x unless CG stays in the read window through RE.
     - Late and early CG replayed at tt in ``make verilog-check``.
