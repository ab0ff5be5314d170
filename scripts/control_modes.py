#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# control_modes.py : mode table of nvctrl from its control bench
# ------------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/nvreg8.toml"
LIMITS = ROOT / "signoff" / "nvreg8.limits.toml"
BENCH = "control_modes"
OUT = Path("build") / "control_modes"
TIMEOUT_S = 1800

INPUTS = ("SET", "RE", "WE", "ERASE")
OUTPUTS = ("sg", "sg_b", "we_l", "we_b", "re_l", "pre_b", "sae", "cap", "set_l")
COMBINATIONS = 16
SLOTS = 2 * COMBINATIONS

# Level codes that the bench prints
LOW, HIGH, BETWEEN = 0, 1, 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^([a-z][a-z0-9_]*)\s*=\s*({NUMBER})\s*$")
TROUBLE = re.compile(r"error|fatal|aborted|failed|doesn't converge|timestep too small", re.IGNORECASE)


TableError = signoff_sim.TableError


# ------------------------------------------------------------------------------
# Mode table
# ------------------------------------------------------------------------------

def inputs(combination):
    """SET, RE, WE and ERASE of a combination, SET the top bit."""
    return tuple((combination >> shift) & 1 for shift in (3, 2, 1, 0))


def mode(combination):
    set_, read, write, erase = inputs(combination)
    high = set_ + read + write + erase
    if high == 0:
        return "Idle"
    if high > 1:
        return "Idle, two or more inputs"
    return {set_: "Restore, set", read: "Restore, read", write: "Program", erase: "Erase"}[1]


def expected(combination, tripped):
    """Every output of the control block as the mode table gives it."""
    set_, read, write, erase = inputs(combination)
    one = set_ + read + write + erase == 1
    sg = one and (set_ or read or erase)
    we_l = one and write
    sae = one and read and tripped
    levels = {
        "sg": sg,
        "sg_b": not sg,
        "we_l": we_l,
        "we_b": not we_l,
        "re_l": one and (set_ or (read and not sae)),
        "pre_b": one and read,
        "sae": sae,
        "cap": sae,
        "set_l": one and set_,
    }
    return {name: int(bool(value)) for name, value in levels.items()}


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def parse_log(text, where):
    """Figures of one run log, by name; the last of a repeated name holds."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match and TROUBLE.search(line):
            raise TableError(f"{where}: {line.strip()}")
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "errors" not in figures:
        raise TableError(f"{where}: no 'errors' line, the run did not finish")
    return figures


def read_corner(log, corner):
    """The 32 slots of one corner, each with its levels and whether it is wrong."""
    where = f"{corner} ({log})"
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{where}: {error}")
    figures = parse_log(text, where)
    slots = []
    for slot in range(SLOTS):
        combination = slot % COMBINATIONS
        key = f"combo_{slot}"
        if figures.get(key) != combination:
            raise TableError(f"{where}: {key} is {figures.get(key)}, not {combination}")
        levels = {}
        for name in OUTPUTS:
            key = f"{name}_{slot}"
            if key not in figures:
                raise TableError(f"{where}: no '{key}' line")
            if figures[key] not in (LOW, HIGH, BETWEEN):
                raise TableError(f"{where}: {key} is {figures[key]:g}, not a level code")
            levels[name] = int(figures[key])
        tripped = slot >= COMBINATIONS
        wrong = levels != expected(combination, tripped)
        slots.append({"combination": combination, "tripped": tripped, "levels": levels, "wrong": wrong})
    wrong = sum(s["wrong"] for s in slots)
    if wrong != figures["errors"]:
        raise TableError(f"{where}: errors = {figures['errors']:g} but {wrong} slots differ from the mode table")
    return slots


def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{limits}: {error}")
    names = [c.get("name") for c in data.get("corner", [])]
    if not names or not all(isinstance(n, str) for n in names):
        raise TableError(f"{limits}: no corners")
    return names


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def level(results, slot, name):
    """One output at one slot over every corner, or the corners where it differs."""
    codes = {corner: slots[slot]["levels"][name] for corner, slots in results}
    text = {LOW: "0", HIGH: "1", BETWEEN: "between"}
    first = codes[results[0][0]]
    if all(code == first for code in codes.values()):
        return text[first]
    return ", ".join(f"{text[code]} at {corner}" for corner, code in codes.items())


def table(results, run):
    """RST list-table of [(corner, slots)], one row per combination."""
    lines = [
        f".. Generated by scripts/control_modes.py from {run}; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - SET",
        "     - RE",
        "     - WE",
        "     - ERASE",
        "     - Mode",
        "     - SG",
        "     - RE_L",
        "     - WE_L",
        "     - PRE_B",
        "     - SET_L",
        "     - SAE, tripped",
        "     - RE_L, tripped",
        "     - CAP, tripped",
        "     - Agrees",
    ]
    for combination in range(COMBINATIONS):
        tripped = combination + COMBINATIONS
        wrong = [corner for corner, slots in results if slots[combination]["wrong"] or slots[tripped]["wrong"]]
        lines += [f"   * - {inputs(combination)[0]}"]
        lines += [f"     - {bit}" for bit in inputs(combination)[1:]]
        lines += [f"     - {mode(combination)}"]
        lines += [f"     - {level(results, combination, name)}" for name in ("sg", "re_l", "we_l", "pre_b", "set_l")]
        lines += [f"     - {level(results, tripped, name)}" for name in ("sae", "re_l", "cap")]
        lines += [f"     - {'no, at ' + ', '.join(wrong) if wrong else 'yes'}"]
    return "\n".join(lines) + "\n"


def simulate(out, config=CONFIG):
    return signoff_sim.simulate(out, config, BENCH, [], TIMEOUT_S, ROOT)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mode table of nvctrl from its control bench")
    parser.add_argument("--logs", help="read CORNER/run.log here instead of running signoff sim")
    parser.add_argument("--table", default=str(OUT / "modes.rst"))
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration that holds the bench")
    args = parser.parse_args(argv)
    try:
        if args.logs:
            folder, run = Path(args.logs), f"the run logs in {args.logs}"
        else:
            folder, run = simulate(OUT, args.config)
        run = f"{run}, commit {signoff_sim.commit(ROOT)}"
        results = [(corner, read_corner(folder / corner / "run.log", corner)) for corner in corners()]
        text = table(results, run)
        path = Path(args.table)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except TableError as error:
        print(f"control_modes: {error}", file=sys.stderr)
        return 1
    wrong = sum(s["wrong"] for _, slots in results for s in slots)
    print(f"wrote {path}: {len(results)} corners, {wrong} slots differ from the mode table")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
