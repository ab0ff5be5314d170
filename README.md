# libcage

libcage sizes, writes out and checks a nonvolatile shadow register for plain SKY130 (sky130A, no option layers). Each bit is a complementary pair of floating-gate cells. The floating gate (FG) of each cell is the gate of a `sky130_fd_pr__nfet_g5v0d10v5` and the inner electrode of a caged metal fringe capacitor (FiCC), whose outer electrode is the control gate (CG).

This release sizes the read path from the kit's device models, and draws the FiCC memory element, the two coupling probes, the bit slice `nvslice` (the complementary pair `nvpair` over its periphery `nvsense`: precharge, sense amplifier, bitline capacitors and restore latch), the control block `nvctrl`, the replica `nvreplica` that times SAE, the register top `nvreg8` (the control block, the replica and eight slices in one row) and a test cell for each drawn transistor.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the root of a clone:

    make          # builds the tool, sizes the register and writes its views under build/nvreg8
    make test     # unit tests, own checks, signoff run signoff/nvreg8.toml, then the datasheet

`make views` writes the views again from the sized design without sizing it anew, as the builds of the faults `sense_quarter_w` and `rbl_swapped` do.

`make test` needs the `signoff` command, the sign-off tool of this machine, on the PATH. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints.

The machine must also hold the sky130A kit under `$PDK_ROOT`, Magic, Netgen, ngspice and KLayout, and Rust under `/root/.rustup`. `.ci/run` installs the Python `klayout` module, which the fault scripts use, and Icarus Verilog where `iverilog` is missing.

## Commands

The commands are listed below. `libcage help CMD` (or `libcage CMD --help`) names the inputs, outputs and exit codes of each. Bad input ends a command with a one-line reason on standard error, and nothing is written.

| Command | Result |
|---|---|
| `libcage size --bits 8 --dvth 0.1 --vdd 1.8 --vcg-read 1.4 --out build/nvreg8` | Sizes the FG device, CG coupling ratio alpha and FiCC, prints every assumption with its source, the program and erase thresholds at each corner, the read window, the restore time and the idle leakage, and writes `design.toml` |
| `libcage emit --views spice,gds,lef build/nvreg8` | Writes the cells of a sized design: the register `nvreg8`, its control block `nvctrl` and replica `nvreplica`, the bit slice `nvslice` and `nvslice_x2` (two slices abutted at their pitch), its parts `nvpair`, `nvpair_x2`, `nvsense` and `nvsense_x2`, `ficc`, `ficc_probe`, `comb_probe` and the device test cells, with `predicted.inc`, the predicted offset sigma and restore time that `benches/offset.sp` and `benches/restore.sp` read, and `nvslice.pred.spice`, the bitline wiring capacitance predicted from the drawn slice. It prints the area of the slice and of the register, and the register's area per bit. The view `verilog` writes `nvreg8.v`, the behavioural model of the register |
| `libcage emit --views datasheet build/nvreg8 --run build/signoff/nvreg8` | Writes the datasheet `nvreg8_datasheet.rst` of the register with the figures of a `signoff run` (its `report.json`, `spec/table.md`, `spec/values.csv` and the restore runs at tt) and two SVG plots beside it, `nvreg8_margin.svg` (the bitline differential at SAE per corner against its limit) and `nvreg8_restore.svg` (the restore waveform at tt). It reads the antenna ratios from `antenna.txt`, which `make test` saves from `scripts/antenna.py`, and refuses a missing or garbled input, or an `antenna.txt` older than `nvreg8.gds`, before writing anything |
| `libcage cap --target 30f --kit sky130A [--out DIR]` | Chooses the FiCC geometry for a target, prints the geometry per layer and the predicted C(FG,CG) and C(FG,AGG) for the caged cell and an uncaged comb of equal C, and writes the three FiCC cells |
| `libcage cage-check FILE.gds [CELL]` | Checks that the cage around every floating gate of a written cell is closed, one line per gate, and gives the place of each fault in um. A floating gate is a met2 label named FG or FG followed by capitals or digits (FGA, FGB), and a gate net with no other terminal and no port must carry one |
| `libcage compare --pred FILE --extracted DIR` | Compares the extracted C(FG,CG) and C(FG,AGG) with the predictions, within 0.7 to 1.4 |
| `libcage compare --pairs EXTRACTED.spice` | Prints the total extracted capacitance of RBL and RBL_B, DA and DB, SA and SB of `nvpair` or `nvslice`, and fails where the two nets of a pair differ by more than 2 % of the smaller |
| `libcage compare --bitlines EXTRACTED.spice --pred FILE` | Compares the total extracted capacitance of RBL and RBL_B of `nvslice` with the wiring capacitance that `emit` predicted, within 0.7 to 1.4 |
| `libcage leak-check DIR` | Compares the off current of each device in `design.toml`, and their sum, with an ngspice operating point of the same devices at ff, 85 °C and the supply that `size` wrote |
| `libcage check build/nvreg8` | Runs `signoff run signoff/nvreg8.toml` whole and unchanged from the project's root, prints its output, then the predicted C(FG,CG), offset sigma and restore delay against the simulated ones from its `report.json`, and ends with signoff's verdict and exit code |
| `libcage pair-check DIR EXTRACTED.spice` | Measures alpha, the read currents in both data orders and the erase field of the extracted `nvpair` at tt, ss_cold and ff_hot, and checks that every read current flows from the bitline into the cell and reaches half the characterised read current of the FG device |

Every command ends with one of the exit codes below. Once signoff has run, `check` ends with the exit code of signoff instead (0 for PASS, OPEN or PARTIAL, 1 for FAIL, 2 for ERROR).

| Code | Meaning |
|---|---|
| 0 | The command did its work, or its check passed |
| 1 | A check failed, the input was refused before anything was written, or a tool or a write failed |
| 2 | Usage error: an unknown command, option or view, or an argument that is missing, repeated or unreadable |

`python3 scripts/characterise.py` writes the device table `src/size/sky130a_devices.tsv` anew from the kit's models, and `--check` proves the committed one current. `CHARACTERISE_WORKERS` sets how many ngspice runs go at once (2 by default).

`python3 scripts/antenna.py FILE.gds [CELL]` prints the antenna ratio of every floating gate of a written cell on each layer against the rules of the kit's Magic tech file, and fails over a limit. `make test` saves its report of `nvreg8.gds` as `build/nvreg8/antenna.txt` for the datasheet.

`python3 scripts/control_modes.py` runs the control bench of `nvctrl` through `signoff sim` at every corner, checks every output for all 16 combinations of SET, RE, WE and ERASE against the mode table and writes `build/control_modes/modes.rst`; `doc/control_modes.rst` is the committed copy of its last run.

`python3 scripts/verilog_check.py MODEL SEQUENCE` replays a sequence of stores and restores on the Verilog model of `nvreg8` in Icarus Verilog and fails at the first restore whose Q differs from the sequence's. The model, its rules and the sequence format are described in `doc/nvreg8_verilog.rst`. `make test` replays the pattern bench's sequence of every corner of its sign-off run, then runs `benches/short_restore.sp` (a restore of 55 with RE high for 5 ns) and `benches/partial_cg.sp` (two restores of 55 with CG at the read level for part of RE) at tt through `signoff sim` and replays the sequences that they write.

`python3 scripts/sae_room.py` reads the restore runs of the last `signoff run` and the committed slice window table, prints the room on each side of the register's SAE edge at every corner and CG level, writes `build/sae_room/room.rst`, and fails where the edge lies outside the window. `make test` runs it after the sign-off; `doc/sae_room.rst` is a committed copy.

`python3 scripts/slice_window.py` runs the slice restore testbench through `signoff sim` at every corner, CG level and data order and writes the read window table `build/slice_window/window.rst`; `doc/slice_window.rst` is the committed copy of its last run.

## Notes

`.ci/run` on a clean clone on two cores (`taskset -c 0,1`, empty HOME) took 2733 s from the start of `make test` to its verdict on 2026-12-22, commit 51deaff, and ended green with `SIGNOFF OPEN`. The sign-off's rows took 1009 s of it and its planted faults most of the rest, where the Monte Carlo fault runs its 120 restores one after another. With the pattern bench, the Verilog replay and the datasheet added, `.ci/run` on a clean clone of commit 42df7a6 took 2153 s on four cores (`taskset -c 0-3`) on 2026-12-22; the two-core time of that commit was not measured. Commit d236264 took 1929 s on five cores (`taskset -c 0-4`) on 2026-12-22. On the machine of 2026-12-23, commit 07e96b5 took 3706 s on five cores, over the 60 minutes that CI may take: the sign-off took 2959 s of it, 1994 s of that in the Monte Carlo fault, which signoff runs one restore after another, at about 17 s a restore. Commit ad0d881, which runs the unit tests and own checks beside the sign-off, took 3865 s there, with about 22 s a restore in the same fault, so the time follows the machine's speed. Since then the sign-off's ngspice runs start in its skywaterpdk mode (`[spice]` of `signoff/nvreg8.toml`), which, beside signoff's own start-up lines, expanded the register with the kit's models in 2.0 to 2.6 s against 2.3 to 3.5 s, three times in every restore run, a small part of a restore run's 17 to 23 s; `signoff sim signoff/nvreg8.toml restore pattern idle --corner tt,ss_cold,ff_hot --samples 0` gave all 28 of its figures equal to those of the run of ad0d881. Commit 30f41b2 took 2998 s on seven cores (`taskset -c 0-6`) on 2026-12-23 and ended green with `SIGNOFF OPEN`: the sign-off's rows took 896 s and its planted faults 2022 s.

The crates gds21 and lef21 are used at version 0.2.0, the version that crates.io serves. The command line is parsed by clap with its derive API.

The datasheets are `doc/ficc.rst`, `doc/nvreg8.rst` and `doc/nvreg8_verilog.rst` (the behavioural model), and the design review table is `doc/design_review.rst`. `doc/nvreg8_datasheet.rst` and its two plots are the committed copy of the datasheet that `make test` wrote in `.ci/run` on a clean clone of commit 30f41b2. `make test` writes the register's datasheet with the figures of its own sign-off run as `build/nvreg8/nvreg8_datasheet.rst`.
