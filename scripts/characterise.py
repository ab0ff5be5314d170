#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characterise.py : device facts from the sky130A models
# ------------------------------------------------------------------------------
#
# With --check the table is not written; the run fails instead where a fresh
# fact differs from the committed one by more than 0.5 %. A run that does not
# finish within RUN_TIMEOUT_S is killed and fails the characterisation.

import argparse
import collections
import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "characterise"
BUILD = ROOT / "build" / "characterise"
TABLE = ROOT / "src" / "size" / "sky130a_devices.tsv"
LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

NGSPICE = "ngspice"
WORKERS = 4
RUN_TIMEOUT_S = 600
TABLE_TOLERANCE = 0.005
SIZE_TOLERANCE_UM = 1e-4
SAMPLES = 100
SIGNIFICANT_DIGITS = 5

# Table corner: model section, temperature in C
CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 85),
    "ff_hot": ("ff", 85),
    "ff_cold": ("ff", -40),
    "sf_cold": ("sf", -40),
    "fs_hot": ("fs", 85),
}

VTH_SIZES = (
    ("nfet_g5v0d10v5", 1.0, 0.8),
    ("nfet_g5v0d10v5", 0.84, 0.8),
    ("nfet_g5v0d10v5", 1.0, 1.0),
    ("nfet_01v8", 1.0, 0.15),
    ("nfet_01v8", 1.0, 0.5),
    ("pfet_01v8", 1.0, 0.15),
    ("pfet_01v8", 1.0, 0.5),
)

CGG_QUANTITIES = (
    "cgg_vgs0.0",
    "cgg_vgs0.5",
    "cgg_vgs1.0",
    "cgg_vgs1.3",
    "cgg_vgs2.0",
    "cgg_vgs3.0",
    "cgg_per_area",
)
CGG_SIZE = ("nfet_g5v0d10v5", 1.0, 0.8)

ION_SIZE = ("nfet_g5v0d10v5", 1.0, 0.8)

MISMATCH_SIZES = (
    ("nfet_g5v0d10v5", 1.0, 0.8),
    ("nfet_01v8", 1.0, 0.5),
)

THIN_WIDTHS = (0.42, 0.55, 1.0, 2.0)
IOFF_SIZES = {
    "nfet_01v8": (THIN_WIDTHS, (0.15, 0.18, 0.5, 1.0)),
    "pfet_01v8": (THIN_WIDTHS, (0.15, 0.18, 0.5, 1.0)),
    "pfet_01v8_hvt": (THIN_WIDTHS, (0.35, 0.5, 1.0)),
    "nfet_g5v0d10v5": ((0.42, 1.0, 2.0), (0.5, 0.8, 1.0)),
}
IOFF_CORNER = "ff_hot"
IOFF_QUANTITIES = ("ioff_vds1.70", "ioff_vds1.89", "ioff_vds2.08")

UNITS = {
    "vth": "V",
    **{quantity: "fF" for quantity in CGG_QUANTITIES if quantity.startswith("cgg_vgs")},
    "cgg_per_area": "fF/um2",
    "ion": "uA",
    **{quantity: "pA" for quantity in IOFF_QUANTITIES},
    "sigma_vth": "mV",
    "avt": "mV um",
}

COLUMNS = ("quantity", "device", "w_um", "l_um", "corner", "value", "unit")

SPICEINIT = """\
* .spiceinit : ngspice settings of one characterisation run
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Any of these in the log of a run ends the characterisation
TROUBLE = re.compile(
    r"error|warning|fail|fatal|abort|interrupt|singular|too small|converge|no such|not found|unknown",
    re.IGNORECASE,
)
REFUSAL = "could not find a valid modelname"
FACT_LINE = re.compile(r"^fact\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class RunError(Exception):
    """A run whose log cannot be turned into facts."""


class Refused(RunError):
    """The models hold no bin for the size of the run."""


Fact = collections.namedtuple("Fact", "quantity device w_um l_um value")
Row = collections.namedtuple("Row", COLUMNS)


@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    deck: str
    section: str
    temperature: int
    corner: str
    expected: tuple
    size: tuple = None
    refusable: bool = False


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def plan():
    runs = []

    for corner, (section, temperature) in CORNERS.items():
        expected = tuple(("vth", device, w, l, 1) for device, w, l in VTH_SIZES)
        runs.append(Run(f"vth_{corner}", "vth.sp", section, temperature, corner, expected))

    device, w, l = CGG_SIZE
    expected = tuple((quantity, device, w, l, 1) for quantity in CGG_QUANTITIES)
    runs.append(Run("cgg_tt", "cgg.sp", "tt", 27, "tt", expected))

    device, w, l = ION_SIZE
    for corner, (section, temperature) in CORNERS.items():
        runs.append(Run(f"ion_{corner}", "ion.sp", section, temperature, corner, (("ion", device, w, l, 1),)))

    for device, w, l in MISMATCH_SIZES:
        expected = (("vth_sample", device, w, l, SAMPLES),)
        runs.append(Run(f"mismatch_{device}", f"mismatch_{device}.sp", "tt_mm", 27, "tt", expected))

    section, temperature = CORNERS[IOFF_CORNER]
    for device, (widths, lengths) in IOFF_SIZES.items():
        for w in widths:
            for l in lengths:
                runs.append(
                    Run(
                        f"ioff_{device}_w{w:.2f}_l{l:.2f}",
                        f"ioff_{device}.sp",
                        section,
                        temperature,
                        IOFF_CORNER,
                        tuple((quantity, device, w, l, 1) for quantity in IOFF_QUANTITIES),
                        size=(w, l),
                        refusable=True,
                    )
                )
    return runs


# ------------------------------------------------------------------------------
# Parse
# ------------------------------------------------------------------------------

def number(text, what, line):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{what} '{text}' is not a number in: {line}") from None
    if not math.isfinite(value):
        raise RunError(f"{what} '{text}' is not finite in: {line}")
    return value


def parse_log(text, returncode, run):
    """Facts of one run from its ngspice log, or RunError with the reason."""
    if REFUSAL in text:
        raise Refused(f"the models refuse W {run.size[0]} um L {run.size[1]} um" if run.size else REFUSAL)
    if returncode < 0:
        raise RunError(f"ngspice died on signal {-returncode}")
    if returncode != 0:
        raise RunError(f"ngspice exited with {returncode}")

    facts = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("fact"):
            match = FACT_LINE.match(line)
            if not match:
                raise RunError(f"garbled fact line: {line}")
            quantity, device, w, l, value = match.groups()
            facts.append(
                Fact(
                    quantity,
                    device,
                    number(w, "W", line),
                    number(l, "L", line),
                    number(value, "value", line),
                )
            )
        elif TROUBLE.search(line):
            raise RunError(f"ngspice: {line}")

    for fact in facts:
        if fact.value <= 0:
            raise RunError(f"{fact.quantity} of {fact.device} is {fact.value}, not positive")

    remaining = list(facts)
    matched = []
    for quantity, device, w, l, count in run.expected:
        found = [
            f
            for f in remaining
            if f.quantity == quantity
            and f.device == device
            and abs(f.w_um - w) <= SIZE_TOLERANCE_UM
            and abs(f.l_um - l) <= SIZE_TOLERANCE_UM
        ]
        if len(found) != count:
            raise RunError(f"{len(found)} values of {quantity} of {device} at W {w} L {l}, expected {count}")
        for fact in found:
            remaining.remove(fact)
            matched.append(fact._replace(w_um=w, l_um=l))
    if remaining:
        fact = remaining[0]
        raise RunError(f"unexpected {fact.quantity} of {fact.device} at W {fact.w_um} L {fact.l_um}")
    return matched


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def library_path():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBRARY
    if not path.is_file():
        raise RunError(f"no model library at {path}")
    return path


def prepare(run, library):
    folder = BUILD / run.name
    folder.mkdir(parents=True)
    shutil.copyfile(BENCHES / run.deck, folder / run.deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "corner.spice").write_text(
        "* corner.spice : model section and temperature of one run\n"
        f".lib {library} {run.section}\n"
        f".temp {run.temperature}\n"
    )
    if run.size:
        device = run.expected[0][1]
        (folder / "device.spice").write_text(
            "* device.spice : device of one run, literal size in um\n"
            f"Xoff drain 0 0 0 sky130_fd_pr__{device} w={run.size[0]:g} l={run.size[1]:g} nf=1\n"
        )
    return folder


def execute(run, library):
    """(run, facts or None, reason or None) of one ngspice process."""
    try:
        folder = prepare(run, library)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(folder / "ngspice.log", "w") as log:
            result = subprocess.run(
                [NGSPICE, "-b", run.deck],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=log,
                stderr=subprocess.STDOUT,
                env=environment,
                timeout=RUN_TIMEOUT_S,
            )
        text = (folder / "ngspice.log").read_text(errors="replace")
        return run, parse_log(text, result.returncode, run), None
    except Refused as refusal:
        if run.refusable:
            return run, None, None
        return run, None, f"{refusal} (see {BUILD.relative_to(ROOT) / run.name / 'ngspice.log'})"
    except RunError as error:
        return run, None, f"{error} (see {BUILD.relative_to(ROOT) / run.name / 'ngspice.log'})"
    except subprocess.TimeoutExpired:
        return run, None, f"ngspice did not finish within {RUN_TIMEOUT_S} s, killed"
    except OSError as error:
        return run, None, f"cannot run ngspice: {error}"


def ngspice_version():
    try:
        result = subprocess.run(
            [NGSPICE, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=RUN_TIMEOUT_S
        )
    except OSError as error:
        raise RunError(f"cannot run ngspice: {error}") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice --version did not finish within {RUN_TIMEOUT_S} s") from None
    match = re.search(r"(ngspice-\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise RunError("ngspice --version names no version")
    return match.group(1)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def reduce(results):
    """Table rows and refused sizes from (run, facts) pairs; facts None if refused."""
    rows = []
    refused = []
    for run, facts in results:
        if facts is None:
            quantity, device, w, l, _ = run.expected[0]
            family = quantity.partition("_vds")[0]
            refused.append((family, device, w, l))
            continue
        samples = collections.defaultdict(list)
        for fact in facts:
            if fact.quantity == "vth_sample":
                samples[(fact.device, fact.w_um, fact.l_um)].append(fact.value)
                continue
            unit = UNITS[fact.quantity]
            rows.append(Row(fact.quantity, fact.device, fact.w_um, fact.l_um, run.corner, fact.value, unit))
        for (device, w, l), values in samples.items():
            if len(values) != SAMPLES:
                raise RunError(f"{len(values)} samples of {device}, expected {SAMPLES}")
            sigma = statistics.stdev(values) * 1e3
            rows.append(Row("sigma_vth", device, w, l, run.corner, sigma, UNITS["sigma_vth"]))
            rows.append(Row("avt", device, w, l, run.corner, sigma * math.sqrt(w * l), UNITS["avt"]))
    rows.sort(key=lambda r: (r.quantity, r.device, r.w_um, r.l_um, list(CORNERS).index(r.corner)))
    refused.sort()
    return rows, refused


def significant(value):
    """Value to SIGNIFICANT_DIGITS digits, without an exponent."""
    digits = SIGNIFICANT_DIGITS - 1 - math.floor(math.log10(abs(value)))
    return f"{value:.{max(digits, 0)}f}"


def header(version, refused):
    corners = [f"{name} = {section} {temperature} C" for name, (section, temperature) in CORNERS.items()]
    skipped = "; ".join(f"{q} {d} W {w:.2f} L {l:.2f}" for q, d, w, l in refused) or "none"
    return [
        "# sky130a_devices.tsv : device facts from the sky130A models",
        "#",
        "# Generated by scripts/characterise.py from the sky130A models; do not edit.",
        "# Write it anew with python3 scripts/characterise.py; --check proves it current.",
        f"# Simulator: {version}, one process per run, one thread, ngbehavior hsa.",
        "# Models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, sections",
        "#   tt ss ff sf fs, and tt_mm for mismatch.",
        f"# Corners: {', '.join(corners[:4])},",
        f"#   {', '.join(corners[4:])}.",
        "#   In these model files section sf shifts the NMOS fast and the PMOS slow,",
        "#   and fs the reverse; the corner names follow the sections.",
        "# Devices: kit subcircuits sky130_fd_pr__<device>, nf = 1, ad = as = pd = ps = 0",
        "#   (the subcircuit defaults); W and L drawn, in um.",
        "# vth: constant current, |Vgs| at which |Id| = 100 nA x W/L, |Vds| = 0.1 V,",
        "#   source and body at 0; 1 mV DC sweep, linear interpolation; |Vth| for PMOS.",
        "# cgg_vgsX: Cgg = -Im(Ig) / (2 pi f Vac), AC at 1 MHz, Vgs = X, Vds = Vbs = 0,",
        "#   overlap included; X up to 3.0 V covers an FG swing of 0.97 x 3.0 V.",
        "# cgg_per_area: cgg_vgs1.3 over the drawn area W L.",
        "# ion: Id at Vgs = 1.1 V, Vds = 0.3 V, source and body at 0: the FG of a",
        "#   +0.1 V cell at the lowest CG read level (0.91 x 1.2 V) against the",
        "#   0.3 V bitline of libcage pair-check.",
        "# ioff_vdsX: |Id| at Vgs = 0, |Vds| = X V, body at source, section ff, 85 C;",
        "#   channel, GIDL and zero-area junction current of the drain terminal. The",
        "#   three levels of a size come from one ngspice start and cover 1.05 x VDD",
        "#   for VDD 1.62 to 1.98 V.",
        f"# sigma_vth: sample standard deviation (n - 1) of vth over {SAMPLES} instances in",
        "#   section tt_mm (MC_MM_SWITCH = 1, MC_PR_SWITCH = 0: device mismatch only),",
        "#   27 C; the kit draws one mismatch sample per instance, fixed seed per deck.",
        "# avt: Pelgrom constant sigma_vth x sqrt(W L).",
        "# pfet_01v8_hvt ioff_vdsX starts at L 0.35 um, the minimum L of the device.",
        f"# Refused by the models (no bin), so left out: {skipped}.",
    ]


def render(rows, refused, version):
    lines = header(version, refused)
    lines.append("\t".join(COLUMNS))
    for r in rows:
        cells = (r.quantity, r.device, f"{r.w_um:.2f}", f"{r.l_um:.2f}", r.corner, significant(r.value), r.unit)
        lines.append("\t".join(cells))
    return "\n".join(lines) + "\n"


def read_table(text):
    """{(quantity, device, w, l, corner): (value, unit)} and the refused line of a table."""
    rows = {}
    refused = None
    for number_of_line, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip("\n")
        if line.startswith("# Refused"):
            refused = line
        if not line.strip() or line.startswith("#") or line == "\t".join(COLUMNS):
            continue
        cells = line.split("\t")
        if len(cells) != len(COLUMNS):
            raise RunError(f"table line {number_of_line}: {len(cells)} columns, expected {len(COLUMNS)}")
        quantity, device, w, l, corner, value, unit = cells
        key = (quantity, device, w, l, corner)
        if key in rows:
            raise RunError(f"table line {number_of_line}: second row for {' '.join(key)}")
        rows[key] = (number(value, "value", line), unit)
    return rows, refused


def compare(fresh, committed):
    """Differences between a fresh and the committed table, beyond TABLE_TOLERANCE."""
    new_rows, new_refused = read_table(fresh)
    old_rows, old_refused = read_table(committed)
    differences = []
    for key in sorted(old_rows.keys() - new_rows.keys()):
        differences.append(f"{' '.join(key)}: in the table, not in the fresh run")
    for key in sorted(new_rows.keys() - old_rows.keys()):
        differences.append(f"{' '.join(key)}: in the fresh run, not in the table")
    for key in sorted(old_rows.keys() & new_rows.keys()):
        (old, old_unit), (new, new_unit) = old_rows[key], new_rows[key]
        if old_unit != new_unit:
            differences.append(f"{' '.join(key)}: unit {new_unit}, table {old_unit}")
        elif abs(new - old) > TABLE_TOLERANCE * abs(old):
            differences.append(f"{' '.join(key)}: {new} {new_unit}, table {old} ({(new - old) / old:+.2%})")
    if new_refused != old_refused:
        differences.append(f"refused sizes: fresh '{new_refused}', table '{old_refused}'")
    return differences


def write_table(path, text):
    """Whole table or nothing: written beside the target, then renamed over it."""
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text(text)
    os.replace(temporary, path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Device facts of sky130A from ngspice, into src/size/sky130a_devices.tsv.")
    parser.add_argument("--check", action="store_true", help="re-run, compare with the committed table, write nothing")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    try:
        library = library_path()
        version = ngspice_version()
    except RunError as error:
        sys.exit(f"characterise: {error}")
    if arguments.check and not TABLE.is_file():
        sys.exit(f"characterise: no table at {TABLE.relative_to(ROOT)} to check")

    if BUILD.exists():
        shutil.rmtree(BUILD)
    runs = plan()
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(lambda run: execute(run, library), runs))

    failures = [f"{run.name}: {reason}" for run, _, reason in outcomes if reason]
    if failures:
        sys.exit("characterise: " + "\ncharacterise: ".join(failures))
    try:
        rows, refused = reduce([(run, facts) for run, facts, _ in outcomes])
        text = render(rows, refused, version)
    except RunError as error:
        sys.exit(f"characterise: {error}")
    seconds = time.monotonic() - start

    if arguments.check:
        try:
            differences = compare(text, TABLE.read_text())
        except RunError as error:
            sys.exit(f"characterise: {error}")
        if differences:
            sys.exit("characterise: table not current:\n  " + "\n  ".join(differences))
        print(
            f"characterise: {TABLE.relative_to(ROOT)} current, {len(rows)} rows within {TABLE_TOLERANCE:.1%},"
            f" {len(runs)} runs in {seconds:.0f} s"
        )
        return

    write_table(TABLE, text)
    print(
        f"characterise: wrote {TABLE.relative_to(ROOT)}, {len(rows)} rows, {len(refused)} sizes refused,"
        f" {len(runs)} runs in {seconds:.0f} s"
    )


if __name__ == "__main__":
    main()
