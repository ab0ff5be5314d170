#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# characterise.py : device facts from the sky130A models
# ------------------------------------------------------------------------------
#
# With --check the table is not written; the run fails instead where a fresh
# fact differs from the committed one by more than 0.5 %. A run that does not
# finish within RUN_TIMEOUT_S is killed and fails the characterisation.
# CHARACTERISE_WORKERS sets how many ngspice runs go at once, 2 when unset,
# one per core of the CI machine.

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
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "characterise"
BUILD = ROOT / "build" / "characterise"
TABLE = ROOT / "src" / "size" / "sky130a_devices.tsv"
LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
LIMITS = ROOT / "signoff" / "nvreg8.limits.toml"

NGSPICE = "ngspice"
WORKERS_VARIABLE = "CHARACTERISE_WORKERS"
WORKERS = 2
RUN_TIMEOUT_S = 600
TABLE_TOLERANCE = 0.005
SIZE_TOLERANCE_UM = 1e-4
SAMPLES = 100
SIGNIFICANT_DIGITS = 5

# Model sections that a corner of the specification may name
SECTIONS = ("tt", "ss", "ff", "sf", "fs")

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

# Read stack of one cell: read gate, FG device, source transmission gate. Its
# rows carry the FG device's size under the name read_stack.
STACK = ("read_stack", 1.0, 0.8)
READ_FG = tuple(round(0.7 + 0.025 * k, 3) for k in range(33))
READ_BL = tuple(round(0.2 + 0.1 * k, 2) for k in range(18))
INVERTER = ("inverter", 0.42, 0.15)
# Delay line stage of nvctrl (W and L of its NMOS) and its replica detector (of its PMOS)
DELAY_STAGE = ("delay_stage", 0.42, 1.0)
DETECTOR = ("detector", 3.0, 0.5)

# Stages of the restore path with their own delay tables (W and L of the NMOS,
# of the PMOS for the detector), each into a linear load at the output from a
# linear input ramp, loads in fF and ramps in ps
STAGES = (INVERTER, DELAY_STAGE, DETECTOR)
STAGE_LOADS = (1, 3, 10, 30, 100, 300)
STAGE_RAMPS = (20, 300, 1000, 3000, 10000)
STAGE_EDGES = ("fall", "rise")
# Gate capacitance per um of W at each L that nvctrl and nvslice draw, and the
# junction of a contacted drain end per um of W
GATE_SIZES = (
    ("nfet_01v8", 1.0, 0.15),
    ("nfet_01v8", 1.0, 0.5),
    ("nfet_01v8", 1.0, 1.0),
    ("pfet_01v8", 1.0, 0.5),
    ("pfet_01v8", 1.0, 1.0),
)
JUNCTION_SIZES = (("nfet_01v8", 1.0, 0.15), ("pfet_01v8", 1.0, 0.5))

# Mismatch of the read stack: FG sweep of the deck and the levels tabulated
STACK_SAMPLES = 400
STACK_SWEEP = tuple(round(1.14 + 0.01 * k, 2) for k in range(33))
STACK_LEVELS = tuple(round(1.15 + 0.05 * k, 2) for k in range(7))

SENSE_WIDTHS = (0.42, 0.55, 1.0, 2.0)

# Devices on one bitline in the read state, each group at its drawn size, and
# the bitline levels under the supply at which their capacitance is taken
BITLINE_DROPS = tuple(round(0.1 * k, 2) for k in range(16))
BITLINE_DEVICES = (
    ("bitline_read", 0.42, 0.5),
    ("bitline_precharge", 0.42, 0.5),
    ("bitline_capacitor", 4.0, 1.0),
    *(("bitline_sense", w, 0.5) for w in SENSE_WIDTHS),
    ("bitline_detect", 3.0, 0.5),
)
MISMATCH_SIZES = (
    (("nfet_g5v0d10v5", 1.0, 0.8),),
    tuple(("nfet_01v8", w, 0.5) for w in SENSE_WIDTHS),
)

THIN_WIDTHS = (0.42, 0.55, 1.0, 2.0)
IOFF_SIZES = {
    "nfet_01v8": (THIN_WIDTHS, (0.15, 0.18, 0.5, 1.0)),
    "pfet_01v8": (THIN_WIDTHS, (0.15, 0.18, 0.5, 1.0)),
    "pfet_01v8_hvt": (THIN_WIDTHS, (0.35, 0.5, 1.0)),
    "nfet_g5v0d10v5": ((0.42, 1.0, 2.0), (0.5, 0.8, 1.0)),
}
# Sizes off the grid above: the latch's cross-coupled NMOS pair, and the
# gates, bus drivers, SAE driver and replica detector of nvctrl
IOFF_EXTRA = {
    "nfet_01v8": ((0.84, 0.15), (6.0, 0.15)),
    "pfet_01v8": ((0.84, 0.5), (3.0, 0.5), (12.0, 0.5)),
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
    "tpd_inv": "ps",
    "tpd_delay": "ps",
    "vm_detect": "V",
    "cgate_rise": "fF/um",
    "cgate_fall": "fF/um",
    "cjunction": "fF/um",
    "stack_samples": "count",
}
PREFIX_UNITS = {
    "iread_": "uA",
    "stack_current_": "uA",
    "stack_sigma_": "%",
    "stack_gm_": "uA/V",
    "cbl_": "fF",
    "delay_": "ps",
    "slew_": "ps",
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
# A sweep line carries every point of one vector, in sweep order
SWEEP_LINE = re.compile(r"^sweep\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\S+)+)\s*$")


class RunError(Exception):
    """A run whose log cannot be turned into facts."""


class Refused(RunError):
    """The models hold no bin for the size of the run."""


Fact = collections.namedtuple("Fact", "quantity device w_um l_um value")
Row = collections.namedtuple("Row", COLUMNS)
Corner = collections.namedtuple("Corner", "section temperature supply")


@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    deck: str
    section: str
    temperature: int
    supply: float
    corner: str
    expected: tuple
    size: tuple = None
    refusable: bool = False


def unit(quantity):
    if quantity in UNITS:
        return UNITS[quantity]
    for prefix, name in PREFIX_UNITS.items():
        if quantity.startswith(prefix):
            return name
    raise RunError(f"no unit for {quantity}")


def read_quantity(fg, bl):
    return f"iread_fg{fg:.3f}_bl{bl:.2f}"


def bitline_quantity(drop):
    return f"cbl_drop{drop:.2f}"


def stage_quantity(kind, edge, load, ramp):
    """Delay or slew of a stage's output edge at a load in fF and an input ramp in ps."""
    return f"{kind}_{edge}_c{load:g}_t{ramp:g}"


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def read_corners(path):
    """{name: Corner} of the specification, in its order, or RunError with the reason."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"cannot read the corners: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path.name}: {error}") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise RunError(f"{path.name}: no [[corner]] entries")

    corners = {}
    for number_of_entry, entry in enumerate(entries, 1):
        what = f"{path.name}: corner {number_of_entry}"
        if not isinstance(entry, dict):
            raise RunError(f"{what} is not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise RunError(f"{what}: name {name!r} is not a corner name")
        if name in corners:
            raise RunError(f"{what}: second corner named {name}")
        section = entry.get("process")
        if section not in SECTIONS:
            raise RunError(f"{what} ({name}): process {section!r} is none of {', '.join(SECTIONS)}")
        temperature = entry.get("temp")
        if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) or not -60 <= temperature <= 150:
            raise RunError(f"{what} ({name}): temp {temperature!r} is not a temperature in C")
        supply = entry.get("vdd")
        if isinstance(supply, bool) or not isinstance(supply, (int, float)) or not 1.0 <= supply <= 2.5:
            raise RunError(f"{what} ({name}): vdd {supply!r} is not a supply in V")
        corners[name] = Corner(section, temperature, float(supply))
    for needed in ("tt", IOFF_CORNER):
        if needed not in corners:
            raise RunError(f"{path.name}: no corner named {needed}")
    return corners


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def plan(corners):
    """Every run, the mismatch runs first: they take the longest."""
    runs = []
    typical = corners["tt"]

    for sizes in MISMATCH_SIZES:
        device = sizes[0][0]
        expected = tuple(("vth_sample", device, w, l, SAMPLES) for device, w, l in sizes)
        runs.append(
            Run(f"mismatch_{device}", f"mismatch_{device}.sp", "tt_mm", typical.temperature, typical.supply, "tt", expected)
        )
    expected = (("stack_fg", *STACK, 1), ("stack_current", *STACK, STACK_SAMPLES))
    runs.insert(
        0, Run("mismatch_read_stack", "mismatch_read_stack.sp", "tt_mm", typical.temperature, typical.supply, "tt", expected)
    )

    for corner, (section, temperature, supply) in corners.items():
        expected = tuple(("vth", device, w, l, 1) for device, w, l in VTH_SIZES)
        runs.append(Run(f"vth_{corner}", "vth.sp", section, temperature, supply, corner, expected))

    device, w, l = CGG_SIZE
    expected = tuple((quantity, device, w, l, 1) for quantity in CGG_QUANTITIES)
    runs.append(Run("cgg_tt", "cgg.sp", typical.section, typical.temperature, typical.supply, "tt", expected))

    read = tuple((read_quantity(fg, bl), *STACK, 1) for bl in READ_BL for fg in READ_FG)
    for corner, (section, temperature, supply) in corners.items():
        expected = (("ion", *ION_SIZE, 1), ("tpd_inv", *INVERTER, 1), ("tpd_delay", *DELAY_STAGE, 1), ("vm_detect", *DETECTOR, 1)) + read
        runs.append(Run(f"read_path_{corner}", "read_path.sp", section, temperature, supply, corner, expected))

    expected = tuple((quantity, *size, 1) for size in GATE_SIZES for quantity in ("cgate_rise", "cgate_fall"))
    expected += tuple(("cjunction", *size, 1) for size in JUNCTION_SIZES)
    expected += tuple(
        (stage_quantity(kind, edge, load, ramp), *stage, 1)
        for stage in STAGES
        for kind in ("delay", "slew")
        for edge in STAGE_EDGES
        for load in STAGE_LOADS
        for ramp in STAGE_RAMPS
    )
    runs.append(Run("stage_delay_tt", "stage_delay.sp", typical.section, typical.temperature, typical.supply, "tt", expected))

    bitline = tuple((bitline_quantity(drop), *device, 1) for drop in BITLINE_DROPS for device in BITLINE_DEVICES)
    for corner, (section, temperature, supply) in corners.items():
        runs.append(Run(f"bitline_cap_{corner}", "bitline_cap.sp", section, temperature, supply, corner, bitline))

    section, temperature, supply = corners[IOFF_CORNER]
    for device, (widths, lengths) in IOFF_SIZES.items():
        sizes = [(w, l) for w in widths for l in lengths] + list(IOFF_EXTRA.get(device, ()))
        for w, l in sizes:
            runs.append(
                Run(
                    f"ioff_{device}_w{w:.2f}_l{l:.2f}",
                    f"ioff_{device}.sp",
                    section,
                    temperature,
                    supply,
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
            value = number(value, "value", line)
        elif line.startswith("sweep"):
            match = SWEEP_LINE.match(line)
            if not match:
                raise RunError(f"garbled sweep line: {line}")
            quantity, device, w, l, values = match.groups()
            value = tuple(number(v, "value", line) for v in values.split())
        elif TROUBLE.search(line):
            raise RunError(f"ngspice: {line}")
        else:
            continue
        facts.append(Fact(quantity, device, number(w, "W", line), number(l, "L", line), value))

    for fact in facts:
        least = min(fact.value) if isinstance(fact.value, tuple) else fact.value
        if least <= 0:
            raise RunError(f"{fact.quantity} of {fact.device} is {least}, not positive")

    # Facts by name, each expected name and size taken exactly its count of times
    remaining = collections.defaultdict(list)
    for fact in facts:
        remaining[(fact.quantity, fact.device)].append(fact)
    matched = []
    for quantity, device, w, l, count in run.expected:
        candidates = remaining[(quantity, device)]
        found = [
            f for f in candidates if abs(f.w_um - w) <= SIZE_TOLERANCE_UM and abs(f.l_um - l) <= SIZE_TOLERANCE_UM
        ]
        if len(found) != count:
            raise RunError(f"{len(found)} values of {quantity} of {device} at W {w} L {l}, expected {count}")
        remaining[(quantity, device)] = [f for f in candidates if f not in found]
        matched.extend(fact._replace(w_um=w, l_um=l) for fact in found)
    for left in remaining.values():
        if left:
            fact = left[0]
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
        "* corner.spice : model section, temperature and supply of one run\n"
        f".lib {library} {run.section}\n"
        f".temp {run.temperature}\n"
        f".param supply = {run.supply:.4f}\n"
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

def stack_rows(sweeps, levels_swept, corner):
    """Mean current, relative sigma and transconductance of the read stack at each of STACK_LEVELS."""
    stack, w, l = STACK
    rows = [Row("stack_samples", stack, w, l, corner, float(len(sweeps)), UNITS["stack_samples"])]
    if len(sweeps) != STACK_SAMPLES:
        raise RunError(f"{len(sweeps)} sweeps of the read stack, expected {STACK_SAMPLES}")
    if any(len(sweep) != len(levels_swept) for sweep in sweeps):
        raise RunError(f"a sweep of the read stack does not hold the {len(levels_swept)} FG levels")
    if any(abs(a - b) > 1e-6 for a, b in zip(levels_swept, STACK_SWEEP)) or len(levels_swept) != len(STACK_SWEEP):
        raise RunError("the FG sweep of the read stack is not the one the table expects")
    for level in STACK_LEVELS:
        at = next((k for k, v in enumerate(levels_swept) if abs(v - level) < 1e-6), None)
        if at is None or at == 0 or at == len(levels_swept) - 1:
            raise RunError(f"FG level {level} V is not inside the sweep of the read stack")
        currents = [sweep[at] for sweep in sweeps]
        mean = statistics.fmean(currents)
        sigma = statistics.stdev(currents)
        below = statistics.fmean(sweep[at - 1] for sweep in sweeps)
        above = statistics.fmean(sweep[at + 1] for sweep in sweeps)
        gm = (above - below) / (levels_swept[at + 1] - levels_swept[at - 1])
        rows.append(Row(f"stack_current_fg{level:.2f}", stack, w, l, corner, mean, unit("stack_current_")))
        rows.append(Row(f"stack_sigma_fg{level:.2f}", stack, w, l, corner, 100 * sigma / mean, unit("stack_sigma_")))
        rows.append(Row(f"stack_gm_fg{level:.2f}", stack, w, l, corner, gm, unit("stack_gm_")))
    return rows


def reduce(results, corners):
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
        sweeps = []
        levels_swept = None
        for fact in facts:
            if fact.quantity == "vth_sample":
                samples[(fact.device, fact.w_um, fact.l_um)].append(fact.value)
            elif fact.quantity == "stack_current":
                sweeps.append(fact.value)
            elif fact.quantity == "stack_fg":
                levels_swept = fact.value
            else:
                rows.append(Row(fact.quantity, fact.device, fact.w_um, fact.l_um, run.corner, fact.value, unit(fact.quantity)))
        for (device, w, l), values in samples.items():
            if len(values) != SAMPLES:
                raise RunError(f"{len(values)} samples of {device}, expected {SAMPLES}")
            sigma = statistics.stdev(values) * 1e3
            rows.append(Row("sigma_vth", device, w, l, run.corner, sigma, UNITS["sigma_vth"]))
            rows.append(Row("avt", device, w, l, run.corner, sigma * math.sqrt(w * l), UNITS["avt"]))
        if sweeps or levels_swept:
            if not levels_swept:
                raise RunError("the read stack sweeps came without their FG levels")
            rows.extend(stack_rows(sweeps, levels_swept, run.corner))
    order = list(corners)
    rows.sort(key=lambda r: (r.quantity, r.device, r.w_um, r.l_um, order.index(r.corner)))
    refused.sort()
    return rows, refused


def significant(value):
    """Value to SIGNIFICANT_DIGITS digits, without an exponent."""
    digits = SIGNIFICANT_DIGITS - 1 - math.floor(math.log10(abs(value)))
    return f"{value:.{max(digits, 0)}f}"


def header(version, refused, corners):
    listed = [f"{name} = {c.section} {c.temperature:g} C {c.supply:.2f} V" for name, c in corners.items()]
    skipped = "; ".join(f"{q} {d} W {w:.2f} L {l:.2f}" for q, d, w, l in refused) or "none"
    sampling = 100 / math.sqrt(2 * (STACK_SAMPLES - 1))
    return [
        "# sky130a_devices.tsv : device facts from the sky130A models",
        "#",
        "# Generated by scripts/characterise.py from the sky130A models; do not edit.",
        "# Write it anew with python3 scripts/characterise.py; --check proves it current.",
        f"# Simulator: {version}, one process per run, one thread, ngbehavior hsa.",
        "# Models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, sections",
        "#   tt ss ff sf fs, and tt_mm for mismatch.",
        "# Corners, from signoff/nvreg8.limits.toml (section, temperature, supply):",
        f"#   {', '.join(listed[:3])},",
        f"#   {', '.join(listed[3:5])},",
        f"#   {', '.join(listed[5:])}.",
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
        "# read_stack: one cell of nvpair at its drawn sizes, bitline to SL = 0: read",
        "#   gate nfet_01v8 0.42/0.5 with its gate at the corner's supply, FG device",
        "#   nfet_g5v0d10v5 1.0/0.8 with its gate on a source V_FG, source gate of",
        "#   nfet_01v8 and pfet_01v8 0.42/0.5, both on; bodies at 0, n-well at supply.",
        "# iread_fgX_blY: current into the bitline at V_FG = X, V_BL = Y, from one",
        "#   nested DC sweep per corner; X from 0.7 to 1.5 V covers 0.90 to 0.97 x",
        "#   (1.3 V - 0.5 V) to 0.97 x 1.5 V, Y from 0.2 V to above every corner's VDD.",
        "# tpd_inv: inverter of nfet_01v8 0.42/0.15 and pfet_01v8 0.42/0.5, the logic",
        "#   sizes of nvsense, driving two of its kind; mean of the falling and rising",
        "#   delay from input to output at VDD / 2, 20 ps input edges. W and L of the NMOS.",
        "# tpd_delay: delay line stage of nvctrl, nfet_01v8 and pfet_01v8 0.42/1, driving",
        "#   one of its kind; measured as tpd_inv. W and L of the NMOS.",
        "# vm_detect: replica detector of nvctrl, nfet_01v8 0.42/0.15 and pfet_01v8 3/0.5;",
        "#   the input at which the output crosses VDD / 2, 1 mV DC sweep. W and L of the PMOS.",
        "# delay_E_cX_tY, slew_E_cX_tY: tt only. The inverter, the delay line stage and the",
        "#   detector, each alone into a linear X fF at its output, its input a linear",
        "#   ramp of Y ps from rail to rail; delay from the start of the ramp to the output",
        "#   at VDD / 2, slew from 10 to 90 % of the output; E is the output edge. Drains",
        "#   and sources without area, as above.",
        "# cgate_rise, cgate_fall: tt only. Gate charge over VDD / 2 per um of W, the gate",
        "#   ramped in 1 ns from 0 (rise) or from VDD (fall) to VDD / 2; drain, source and",
        "#   body at 0 for an NMOS and at VDD for a PMOS. W = 1 um.",
        "# cjunction: tt only. Drain charge over VDD per um of W of an off device, the drain",
        "#   ramped from 0 to VDD (NMOS) or from VDD to 0 (PMOS), with a contacted end",
        "#   0.29 um long (ad = 0.29 W, pd = 2 (W + 0.29)) less the same without it.",
        "# cbl_dropX: capacitance at RBL of the devices that nvslice hangs on it, in the",
        "#   read state, with RBL at X V under the corner's supply and RBL_B, the far",
        "#   side of the equaliser and of the sense pair, at the same level as an AC",
        "#   ground; Im(I) / (2 pi f Vac) at 1 MHz, one AC point per level, levels from",
        "#   one ngspice start per corner. Every single-finger drain and source is a",
        "#   contacted end 0.29 um long (ad = 0.29 W, pd = 2 (W + 0.29)).",
        "#   bitline_read: read gate nfet_01v8 0.42/0.5, gate at the supply, on the",
        "#   read stack of read_stack at V_FG = 1.25 V with the write transmission",
        "#   gate off and D at 0. bitline_precharge: precharge pfet_01v8 0.42/0.5 and",
        "#   the equaliser of the same size, both off (PRE_B at the supply).",
        "#   bitline_capacitor: gate capacitor nfet_01v8, two fingers of 2/1 um (W is",
        "#   the sum), gate on RBL, the rest at 0. bitline_sense: sense input",
        "#   nfet_01v8 at W/0.5, drain at the supply (reset), source on the tail, which",
        "#   holds its twin with its gate on RBL_B and the tail nfet_01v8 1.0/0.15, off.",
        "#   bitline_detect: replica detector of nvctrl, pfet_01v8 3/0.5 and nfet_01v8",
        "#   0.42/0.15, gates on RBL, output at 0 as before it fires. W and L of the PMOS.",
        "# ioff_vdsX: |Id| at Vgs = 0, |Vds| = X V, body at source, section ff, 85 C;",
        "#   channel, GIDL and zero-area junction current of the drain terminal. The",
        "#   three levels of a size come from one ngspice start and cover 1.05 x VDD",
        "#   for VDD 1.62 to 1.98 V.",
        f"# sigma_vth: sample standard deviation (n - 1) of vth over {SAMPLES} instances in",
        "#   section tt_mm (MC_MM_SWITCH = 1, MC_PR_SWITCH = 0: device mismatch only),",
        "#   tt temperature; one mismatch sample per instance, fixed seed per deck.",
        "# avt: Pelgrom constant sigma_vth x sqrt(W L).",
        f"# stack_*_fgX: {STACK_SAMPLES} instances of the read stack in section tt_mm at the tt",
        "#   temperature and supply, bitline at VDD - 0.3 V (halfway to the SAE point",
        "#   0.6 V down), one DC sweep of V_FG in 10 mV steps. stack_current: mean",
        "#   current; stack_sigma: sample standard deviation (n - 1) over the mean;",
        "#   stack_gm: dI/dV_FG of the mean current, central difference over +/- 10 mV.",
        f"#   Sampling error of a sigma from {STACK_SAMPLES} samples, 1 / sqrt(2 (n - 1)): {sampling:.1f} %.",
        "# pfet_01v8_hvt ioff_vdsX starts at L 0.35 um, the minimum L of the device.",
        f"# Refused by the models (no bin), so left out: {skipped}.",
    ]


def render(rows, refused, version, corners):
    lines = header(version, refused, corners)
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

def worker_count(text):
    """Parallel ngspice runs: WORKERS, or the whole number the environment gives."""
    if text is None:
        return WORKERS
    if not re.fullmatch(r"[1-9][0-9]*", text.strip()):
        raise RunError(f"{WORKERS_VARIABLE} '{text}' is not a whole number of at least 1")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device facts of sky130A from ngspice, into src/size/sky130a_devices.tsv.")
    parser.add_argument("--check", action="store_true", help="re-run, compare with the committed table, write nothing")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    try:
        workers = worker_count(os.environ.get(WORKERS_VARIABLE))
        corners = read_corners(LIMITS)
        library = library_path()
        version = ngspice_version()
    except RunError as error:
        sys.exit(f"characterise: {error}")
    if arguments.check and not TABLE.is_file():
        sys.exit(f"characterise: no table at {TABLE.relative_to(ROOT)} to check")

    if BUILD.exists():
        shutil.rmtree(BUILD)
    runs = plan(corners)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(lambda run: execute(run, library), runs))

    failures = [f"{run.name}: {reason}" for run, _, reason in outcomes if reason]
    if failures:
        sys.exit("characterise: " + "\ncharacterise: ".join(failures))
    try:
        rows, refused = reduce([(run, facts) for run, facts, _ in outcomes], corners)
        text = render(rows, refused, version, corners)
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
            f" {len(runs)} runs in {seconds:.0f} s on {workers} workers"
        )
        return

    write_table(TABLE, text)
    print(
        f"characterise: wrote {TABLE.relative_to(ROOT)}, {len(rows)} rows, {len(refused)} sizes refused,"
        f" {len(runs)} runs in {seconds:.0f} s on {workers} workers"
    )


if __name__ == "__main__":
    main()
