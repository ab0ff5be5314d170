#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# verilog_check.py : replays a store and restore sequence on the Verilog model
# ------------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "verilog" / "nvreg8_tb.v"
BITS = 8
TIMEOUT_S = 600

# Time of each vector in ns, unless a step gives its own. A drive of SET or
# RE for one vector is thus a pulse of STEP_NS.
STEP_NS = 20.0

# A restore replays the sequence of benches/pattern.sp and restore.sp, in ns:
# SET high, SET low to CG, CG at the read level to RE, RE high, RE low to the
# fall of CG. Q is compared STEP_NS after the last of these edges.
RESTORE_SET_NS = 2.5
RESTORE_CG_NS = 0.5
RESTORE_WAIT_NS = 1.2
RESTORE_RE_NS = 14.0
RESTORE_HOLD_NS = 4.0

# Compare flags of the testbench: Q must equal the expected word in four
# states, or a bit of Q may be x where the expected bit is 0 or 1
EXACT, X_ALLOWED = 1, 2

LOGIC = ("SET", "RE", "WE", "ERASE", "SL", "VDD", "VSS")
PORTS = ("D",) + LOGIC + ("CG",)
PARAMETERS = ("VSTORE", "VCG_READ")
RAMP_STEPS = 4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMETER = re.compile(rf"parameter\s+real\s+([A-Z_]+)\s*=\s*({NUMBER})")
WIDTH = re.compile(r"localparam\s+integer\s+BITS\s*=\s*(\d+)\s*;")
SUMMARY = re.compile(r"^replayed (\d+) vectors, (\d+) checks$")
MISMATCH = re.compile(r"sequence line (\d+): (.*)$")


class CheckError(Exception):
    pass


class Restore(str):
    """Expected Q of a restore, MSB first, carrying its times in ns and its
    compare flag: the widths of SET and RE, the time from SET falling to RE
    rising, and the times after RE rises at which CG steps to the read level
    and back to 0 V (by default 1.2 ns before RE and 4 ns after it falls)."""

    def __new__(cls, word, set_ns=RESTORE_SET_NS, re_ns=RESTORE_RE_NS, flag=EXACT, gap_ns=None, cg_ns=None):
        restore = super().__new__(cls, word)
        restore.set_ns, restore.re_ns, restore.flag = set_ns, re_ns, flag
        restore.gap_ns = RESTORE_CG_NS + RESTORE_WAIT_NS if gap_ns is None else gap_ns
        restore.cg_ns = (-RESTORE_WAIT_NS, re_ns + RESTORE_HOLD_NS) if cg_ns is None else cg_ns
        return restore


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_levels(text, where):
    """CG levels of the model, by parameter name, and its width in bits."""
    found = {name: float(value) for name, value in PARAMETER.findall(text)}
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise CheckError(f"{where}: no parameter {', '.join(missing)}")
    width = WIDTH.search(text)
    if not width:
        raise CheckError(f"{where}: no BITS")
    if int(width.group(1)) != BITS:
        raise CheckError(f"{where}: {width.group(1)} bits, the testbench drives {BITS}")
    return {name: found[name] for name in PARAMETERS}


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def data(word, where):
    digits = BITS // 4
    if not re.fullmatch(rf"[0-9a-fA-F]{{{digits}}}", word):
        raise CheckError(f"{where}: '{word}' is not {digits} hex digits")
    return format(int(word, 16), f"0{BITS}b")


def expected(word, where):
    """Expected Q, MSB first, as 0, 1 or x for each bit."""
    if word.startswith("b"):
        if not re.fullmatch(rf"[01x]{{{BITS}}}", word[1:]):
            raise CheckError(f"{where}: '{word}' is not b and {BITS} digits of 0, 1 or x")
        return word[1:]
    digits = BITS // 4
    if not re.fullmatch(rf"[0-9a-fA-Fx]{{{digits}}}", word):
        raise CheckError(f"{where}: '{word}' is not {digits} digits of hex or x")
    return "".join("xxxx" if c == "x" else format(int(c, 16), "04b") for c in word)


def drive(words, where):
    changes = {}
    if not words:
        raise CheckError(f"{where}: drive names no port")
    for word in words:
        port, equals, value = word.partition("=")
        if not equals or port not in PORTS:
            raise CheckError(f"{where}: '{word}' is not PORT=VALUE with a port of {', '.join(PORTS)}")
        if port in changes:
            raise CheckError(f"{where}: {port} driven twice")
        if port == "D":
            changes[port] = data(value, where)
        elif port == "CG":
            try:
                volts = float(value)
            except ValueError:
                raise CheckError(f"{where}: CG '{value}' is not a number")
            if not math.isfinite(volts):
                raise CheckError(f"{where}: CG '{value}' is not a number")
            changes[port] = volts
        elif value in ("0", "1", "x", "z"):
            changes[port] = value
        else:
            raise CheckError(f"{where}: {port} '{value}' is not 0, 1, x or z")
    return changes


def width(word, where):
    """Width in ns of a restore's SET= or RE= option."""
    try:
        value = float(word)
    except ValueError:
        raise CheckError(f"{where}: width '{word}' is not a number of ns")
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"{where}: width '{word}' is not a positive number of ns")
    return value


def cg_times(word, where):
    """Times of a restore's CG= option, FROM,TO in ns after RE rises."""
    parts = word.split(",")
    try:
        if len(parts) != 2:
            raise ValueError
        first, last = float(parts[0]), float(parts[1])
    except ValueError:
        raise CheckError(f"{where}: cg '{word}' is not FROM,TO in ns")
    if not (math.isfinite(first) and math.isfinite(last)) or first >= last:
        raise CheckError(f"{where}: cg '{word}' is not FROM,TO in ns with FROM before TO")
    return first, last


def restore_options(words, where):
    """Positional words of a restore, and its times and compare flag."""
    options = {"set": RESTORE_SET_NS, "re": RESTORE_RE_NS, "gap": None, "cg": None, "flag": EXACT}
    seen = set()
    positional = []
    for word in words:
        key, equals, value = word.partition("=")
        if word == "x-allowed" or (equals and key in ("set", "re", "gap", "cg")):
            name = "flag" if word == "x-allowed" else key
            if name in seen:
                raise CheckError(f"{where}: '{word}' given twice")
            seen.add(name)
            if name == "flag":
                options[name] = X_ALLOWED
            elif name == "cg":
                options[name] = cg_times(value, where)
            else:
                options[name] = width(value, where)
        elif equals or seen:
            raise CheckError(
                f"{where}: '{word}' is not set=NS, re=NS, gap=NS, cg=FROM,TO or x-allowed after the expected Q")
        else:
            positional.append(word)
    return positional, options


def parse_sequence(text, name):
    """Steps of a sequence as (line, step, argument)."""
    steps = []
    for number, raw in enumerate(text.splitlines(), start=1):
        where = f"{name}:{number}"
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        step, rest = words[0], words[1:]
        options = None
        if step == "restore":
            rest, options = restore_options(rest, where)
        # Lines of the pattern bench's pattern_steps.txt carry the bench's
        # step number, and a restore carries D as well as the Q it gave
        if step in ("erase", "program", "restore") and len(rest) == {"erase": 2, "program": 2, "restore": 3}[step]:
            if not rest[0].isdigit():
                raise CheckError(f"{where}: step number '{rest[0]}' is not a whole number")
            data(rest[1], where)
            rest = {"erase": [], "program": [rest[1]], "restore": rest[2:]}[step]
        if step == "power":
            if rest:
                raise CheckError(f"{where}: power takes nothing")
            steps.append((number, "power-off", None))
            steps.append((number, "power-on", None))
            continue
        if step in ("store", "program"):
            if len(rest) != 1:
                raise CheckError(f"{where}: {step} takes one data word")
            steps.append((number, step, data(rest[0], where)))
        elif step == "restore":
            if len(rest) != 1:
                raise CheckError(f"{where}: restore takes one expected Q")
            steps.append((number, step, Restore(expected(rest[0], where), options["set"], options["re"],
                                                options["flag"], options["gap"], options["cg"])))
        elif step == "check":
            if len(rest) != 1:
                raise CheckError(f"{where}: check takes one expected Q")
            steps.append((number, step, expected(rest[0], where)))
        elif step in ("erase", "power-off", "power-on"):
            if rest:
                raise CheckError(f"{where}: {step} takes nothing")
            steps.append((number, step, None))
        elif step == "drive":
            steps.append((number, step, drive(rest, where)))
        else:
            raise CheckError(f"{where}: unknown step '{step}'")
    if not any(step in ("restore", "check") for _, step, _ in steps):
        raise CheckError(f"{name}: no restore or check, so nothing is compared")
    return steps


# ------------------------------------------------------------------------------
# Vectors
# ------------------------------------------------------------------------------

def vectors(steps, levels):
    """Port vectors of the testbench, one a line, and the number of checks."""
    state = {"D": "0" * BITS, "SET": "0", "RE": "0", "WE": "0", "ERASE": "0",
             "SL": "0", "VDD": "1", "VSS": "0", "CG": 0.0}
    lines = []
    checks = 0

    def put(line, check=None, ns=STEP_NS, flag=EXACT, **changes):
        nonlocal checks
        state.update(changes)
        flag = 0 if check is None else flag
        checks += flag != 0
        fields = [str(line), state["D"]] + [state[p] for p in LOGIC]
        fields += [f"{state['CG']:.6f}", f"{ns:.3f}", str(flag), check or "x" * BITS]
        lines.append(" ".join(fields))

    def erase(line):
        put(line, SL="1")
        put(line, ERASE="1")
        put(line, ERASE="0")
        put(line, SL="0")

    def program(line, word):
        vstore = levels["VSTORE"]
        put(line, D=word)
        put(line, WE="1")
        for k in list(range(1, RAMP_STEPS + 1)) + list(range(RAMP_STEPS - 1, -1, -1)):
            put(line, CG=vstore * k / RAMP_STEPS)
        put(line, WE="0")

    put(0)
    for line, step, argument in steps:
        if step == "store":
            erase(line)
            program(line, argument)
        elif step == "erase":
            erase(line)
        elif step == "program":
            program(line, argument)
        elif step == "restore":
            # Edges in ns from SET rising; edges at one time make one vector,
            # which lasts until the next edge, and Q is compared STEP_NS
            # after the last
            re_on = argument.set_ns + argument.gap_ns
            edges = {}
            for at, port, value in ((0.0, "SET", "1"), (argument.set_ns, "SET", "0"),
                                    (re_on, "RE", "1"), (re_on + argument.re_ns, "RE", "0"),
                                    (re_on + argument.cg_ns[0], "CG", levels["VCG_READ"]),
                                    (re_on + argument.cg_ns[1], "CG", 0.0)):
                edges.setdefault(round(at, 3), {})[port] = value
            times = sorted(edges)
            for at, following in zip(times, times[1:]):
                put(line, ns=following - at, **edges[at])
            put(line, check=str(argument), flag=argument.flag, **edges[times[-1]])
        elif step == "check":
            put(line, check=argument)
        elif step == "power-off":
            put(line, check="x" * BITS, VDD="0")
        elif step == "power-on":
            put(line, check="x" * BITS, VDD="1")
        elif step == "drive":
            put(line, **argument)
    return "\n".join(lines) + "\n", len(lines), checks


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def read(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{what} {path}: {error}")


def tool(name):
    found = shutil.which(name)
    if not found:
        raise CheckError(f"{name} is not on the PATH (Icarus Verilog)")
    return found


def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{what} ran past {TIMEOUT_S} s")
    except OSError as error:
        raise CheckError(f"{what}: {error}")
    return result


def check(model, sequence, testbench=TESTBENCH):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    levels = model_levels(read(model, "model"), model)
    read(testbench, "testbench")
    steps = parse_sequence(read(sequence, "sequence"), str(sequence))
    text, count, checks = vectors(steps, levels)

    with tempfile.TemporaryDirectory(prefix="verilog_check_") as work:
        work = Path(work)
        (work / "vectors.txt").write_text(text)
        compiled = run([iverilog, "-g2012", "-o", str(work / "sim.vvp"), str(testbench), str(model)], "iverilog")
        if compiled.returncode != 0:
            lines = (compiled.stderr or compiled.stdout).strip().splitlines() or ["no message"]
            raise CheckError(f"iverilog refused {model}: {lines[0]}")
        result = run([vvp, "-n", str(work / "sim.vvp"), f"+vectors={work / 'vectors.txt'}"], "vvp")

    output = (result.stdout + result.stderr).splitlines()
    for line in output:
        found = MISMATCH.search(line)
        if found:
            raise CheckError(f"{sequence}:{found.group(1)}: {found.group(2)}")
    if result.returncode != 0:
        trouble = [l.strip() for l in output if l.strip()] or [f"exit code {result.returncode}"]
        raise CheckError(f"vvp failed: {trouble[0]}")
    summary = [SUMMARY.match(line.strip()) for line in output]
    summary = [s for s in summary if s]
    if len(summary) != 1:
        raise CheckError("vvp printed no summary, the replay did not finish")
    if (int(summary[0].group(1)), int(summary[0].group(2))) != (count, checks):
        raise CheckError(
            f"vvp replayed {summary[0].group(1)} vectors and {summary[0].group(2)} checks of {count} and {checks}"
        )
    restores = sum(1 for _, step, _ in steps if step == "restore")
    return f"{sequence}: Q of {model} agrees at {restores} restores ({checks} checks, {count} vectors)"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Replays a store and restore sequence on the Verilog model of nvreg8.")
    parser.add_argument("model", help="model file, as libcage emit writes it (nvreg8.v)")
    parser.add_argument("sequence", help="sequence file, one step a line")
    args = parser.parse_args(argv)
    try:
        print(check(args.model, args.sequence))
    except CheckError as error:
        print(f"verilog_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
