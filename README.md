# libcage

libcage sizes, writes out and checks a nonvolatile shadow register for plain SKY130 (sky130A, no option layers). Each bit is a complementary pair of floating-gate cells. The floating gate (FG) of each cell is the gate of a `sky130_fd_pr__nfet_g5v0d10v5` and the inner electrode of a caged metal fringe capacitor (FiCC), whose outer electrode is the control gate (CG).

This release draws the FiCC memory element, the two coupling probes and the closed-cage check. The register itself follows.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the root of a clone:

    make          # builds the tool and writes the FiCC views under build/ficc
    make test     # unit tests, own checks, then signoff run signoff/nvreg8.toml

`make test` needs the `signoff` command, the sign-off tool of this machine, on the PATH. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `.ci/run` prints.

The machine must also hold the sky130A kit under `$PDK_ROOT`, Magic, Netgen, ngspice and KLayout, and Rust under `/root/.rustup`. `.ci/run` installs the Python `klayout` module, which the fault scripts use.

## Commands

The commands below exit non-zero with a one-line reason on bad input and then write nothing.

| Command | Result |
|---|---|
| `libcage cap --target 30f --kit sky130A [--out DIR]` | Chooses the FiCC geometry for the target, prints the geometry per layer, the predicted C(FG,CG) and C(FG,AGG) for the caged cell and for an uncaged comb of equal C, and writes `ficc`, `ficc_probe` and `comb_probe` (GDS and SPICE) and the predictions into DIR |
| `libcage cage-check FILE.gds [CELL]` | Checks that the cage around the FG electrode of a written cell is closed, and gives the place of the first fault in um |
| `libcage compare --pred FILE --extracted DIR` | Compares the extracted C(FG,CG) and C(FG,AGG) with the predictions, within 0.7 to 1.4 |

## Notes

The crates gds21 and lef21 are used at version 0.2.0, the version that crates.io serves.

The datasheet is in `doc/ficc.rst` and the design review table in `doc/design_review.rst`.
