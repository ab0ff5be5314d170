#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# slice_window.py : SAE window table of the slice restore bench
# ------------------------------------------------------------------------------

import argparse
import math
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
BENCH = "slice_restore"
OUT = Path("build") / "slice_window"
CG_LEVELS = ("1.3", "1.4", "1.5")
ORDERS = ((1, "1"), (2, "0"))
TIMEOUT_S = 3600

# Printed by the bench for every order; a flag set to 1 brings its figures
ALWAYS = ("v_pre_peak", "t_sae_ns", "diff_sae_mv", "kick_sae_mv", "q", "q_hold")
FLAGGED = {"open": ("t_open_ns", "t_close_ns"), "decided": ("t_decide_ns",)}

# Q after CAP counts as settled outside this span of VDD
SETTLED = (0.1, 0.9)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^([a-z][a-z0-9_]*)\s*=\s*({NUMBER})\s*$")
TROUBLE = re.compile(r"error|fatal|aborted|failed|doesn't converge|timestep too small", re.IGNORECASE)


TableError = signoff_sim.TableError


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{limits}: {error}")
    names = [c.get("name") for c in data.get("corner", [])]
    if not names or not all(isinstance(n, str) for n in names):
        raise TableError(f"{limits}: no corners")
    return names


def points(corner_names):
    return [(corner, vcg) for corner in corner_names for vcg in CG_LEVELS]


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
            value = float(match.group(2))
            if not math.isfinite(value):
                raise TableError(f"{where}: {line.strip()}")
            figures[match.group(1)] = value
    if "errors" not in figures:
        raise TableError(f"{where}: no 'errors' line, the run did not finish")
    return figures


def order_row(figures, order, where):
    def need(name):
        key = f"{name}_{order}"
        if key not in figures:
            raise TableError(f"{where}: no '{key}' line")
        return figures[key]

    row = {name: need(name) for name in ALWAYS}
    for flag, names in FLAGGED.items():
        value = need(flag)
        if value not in (0.0, 1.0):
            raise TableError(f"{where}: {flag}_{order} is {value}, not 0 or 1")
        if value:
            row.update({name: need(name) for name in names})
        else:
            stray = [f"{name}_{order}" for name in names if f"{name}_{order}" in figures]
            if stray:
                raise TableError(f"{where}: {', '.join(stray)} printed with {flag}_{order} = 0")
            row.update({name: None for name in names})
    if row["t_open_ns"] is not None and not 0 <= row["t_open_ns"] <= row["t_close_ns"]:
        raise TableError(f"{where}: window of order {order} runs from {row['t_open_ns']} to {row['t_close_ns']} ns")
    if row["t_decide_ns"] is not None and not row["t_decide_ns"] > 0:
        raise TableError(f"{where}: latch of order {order} decides {row['t_decide_ns']} ns after SAE")
    return row


def read_point(log, corner, vcg):
    where = f"{corner} CG {vcg} V ({log})"
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{where}: {error}")
    figures = parse_log(text, where)
    for name in ("alpha_a", "alpha_b", "vdd_now"):
        if name not in figures:
            raise TableError(f"{where}: no '{name}' line")
    rows = [order_row(figures, order, where) for order, _ in ORDERS]
    vdd = figures["vdd_now"]
    if not vdd > 0:
        raise TableError(f"{where}: vdd_now is {vdd}")
    low, high = (share * vdd for share in SETTLED)
    for row, (_, bit) in zip(rows, ORDERS):
        row["bit"] = bit
        row["read"] = "1" if row["q"] > high else "0" if row["q"] < low else None
        row["held"] = "1" if row["q_hold"] > vdd / 2 else "0"
        row["wrong"] = not row["read"] == row["held"] == bit
    wrong = sum(row["wrong"] for row in rows)
    if wrong != figures["errors"]:
        raise TableError(f"{where}: errors = {figures['errors']:g} but {wrong} orders read wrong")
    return rows


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def cell(value, digits, missing="none"):
    return missing if value is None else f"{value:.{digits}f}"


def restored(row):
    if not row["wrong"]:
        return row["read"]
    read = "unsettled" if row["read"] is None else row["read"]
    return f"{read}, held {row['held']} (wrong)"


def table(results, run):
    """RST list-table of (corner, vcg, rows) in order; run names what made it."""
    lines = [
        f".. Generated by scripts/slice_window.py from {run}; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - CG (V)",
        "     - Stored",
        "     - Window opens (ns)",
        "     - Window closes (ns)",
        "     - Bitline peak after PRE_B (V)",
        "     - SAE (ns)",
        "     - Differential at SAE (mV)",
        "     - Bitline drop after SAE (mV)",
        "     - Latch decides after SAE (ns)",
        "     - Restored",
    ]
    for corner, vcg, rows in results:
        for row in rows:
            lines += [
                f"   * - {corner}",
                f"     - {vcg}",
                f"     - {row['bit']}",
                f"     - {cell(row['t_open_ns'], 2)}",
                f"     - {cell(row['t_close_ns'], 2)}",
                f"     - {cell(row['v_pre_peak'], 3)}",
                f"     - {cell(row['t_sae_ns'], 2)}",
                f"     - {cell(row['diff_sae_mv'], 0)}",
                f"     - {cell(row['kick_sae_mv'], 0)}",
                f"     - {cell(row['t_decide_ns'], 2, 'never')}",
                f"     - {restored(row)}",
            ]
    return "\n".join(lines) + "\n"


def simulate(out, config=CONFIG):
    return signoff_sim.simulate(out, config, BENCH, ["--at", "vcg=" + ",".join(CG_LEVELS)], TIMEOUT_S, ROOT)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SAE window table of the slice restore bench")
    parser.add_argument("--logs", help="read CORNER_vcg_V/run.log here instead of running signoff sim")
    parser.add_argument("--table", default=str(OUT / "window.rst"))
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration that holds the bench")
    args = parser.parse_args(argv)
    try:
        if args.logs:
            folder, run = Path(args.logs), f"the run logs in {args.logs}"
        else:
            folder, run = simulate(OUT, args.config)
        run = f"{run}, commit {signoff_sim.commit(ROOT)}"
        results = []
        for corner, vcg in points(corners()):
            rows = read_point(folder / f"{corner}_vcg_{vcg}" / "run.log", corner, vcg)
            results.append((corner, vcg, rows))
        text = table(results, run)
        path = Path(args.table)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except TableError as error:
        print(f"slice_window: {error}", file=sys.stderr)
        return 1
    wrong = sum(row["wrong"] for _, _, rows in results for row in rows)
    print(f"wrote {path}: {len(results)} points, {wrong} wrong restores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
