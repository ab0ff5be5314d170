#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sae_room.py : register SAE edge against the slice's read window
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = signoff_sim.LIMITS
LOGS = Path("build") / "signoff" / "nvreg8" / "spec" / "restore"
WINDOW = ROOT / "doc" / "slice_window.rst"
OUT = Path("build") / "sae_room" / "room.rst"
CG_LEVELS = ("1.3", "1.4", "1.5")
READ_LEVEL = "1.4"
ORDERS = (1, 2)

# In the slice bench PRE_B, RE and SG start to rise together with a 50 ps
# edge and the window counts from that start; the register's read start is
# where the last of them crosses half the supply, 25 ps into such an edge.
SLICE_EDGE_NS = 0.025

WINDOW_COLUMNS = 11


RoomError = signoff_sim.TableError


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def corners(limits=LIMITS):
    return signoff_sim.corners(limits)


def folder(corner, vcg):
    return corner if vcg == READ_LEVEL else f"{corner}_vcg_{vcg}"


def parse_window(text, where):
    """Window of every (corner, CG level) from the slice table: the latest
    opening and the earliest closing over both stored values."""
    rows = []
    row = None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("* - "):
            row = [stripped[4:].strip()]
            rows.append(row)
        elif stripped.startswith("- ") and row is not None:
            row.append(stripped[2:].strip())
    if len(rows) < 2:
        raise RoomError(f"{where}: no table rows")
    header, body = rows[0], rows[1:]
    if len(header) != WINDOW_COLUMNS or header[3] != "Window opens (ns)" or header[4] != "Window closes (ns)":
        raise RoomError(f"{where}: unexpected header {header}")
    windows = {}
    for cells in body:
        if len(cells) != WINDOW_COLUMNS:
            raise RoomError(f"{where}: row {cells} has {len(cells)} cells, not {WINDOW_COLUMNS}")
        corner, vcg, stored = cells[0], cells[1], cells[2]
        try:
            opens, closes = float(cells[3]), float(cells[4])
        except ValueError:
            raise RoomError(f"{where}: {corner} CG {vcg} stored {stored}: window '{cells[3]}' to '{cells[4]}' is not a number")
        if not (math.isfinite(opens) and math.isfinite(closes)) or closes <= opens:
            raise RoomError(f"{where}: {corner} CG {vcg} stored {stored}: window {opens} to {closes}")
        key = (corner, vcg)
        seen = windows.get(key)
        if seen is None:
            windows[key] = (opens, closes, {stored})
        else:
            if stored in seen[2]:
                raise RoomError(f"{where}: {corner} CG {vcg} stored {stored} twice")
            windows[key] = (max(seen[0], opens), min(seen[1], closes), seen[2] | {stored})
    for key, (_, _, stored) in windows.items():
        if stored != {"0", "1"}:
            raise RoomError(f"{where}: {key[0]} CG {key[1]} lacks stored {sorted({'0', '1'} - stored)}")
    return {key: (opens, closes) for key, (opens, closes, _) in windows.items()}


def parse_log(text, where):
    """SAE edges after the read start, one per order."""
    figures = signoff_sim.read_figures(text, where)
    edges = []
    for order in ORDERS:
        name = f"t_sae_read_ns_{order}"
        if name not in figures:
            raise RoomError(f"{where}: no {name}, SAE did not fire in order {order}")
        edges.append(figures[name])
    return edges


# ------------------------------------------------------------------------------
# Room
# ------------------------------------------------------------------------------

def room(edges, window):
    """Room before and after the SAE edges, the least over the orders."""
    opens, closes = window
    early = min(edge - (opens + SLICE_EDGE_NS) for edge in edges)
    late = min((closes + SLICE_EDGE_NS) - edge for edge in edges)
    return early, late


def measure(logs, windows, corner_names):
    points = []
    for corner in corner_names:
        for vcg in CG_LEVELS:
            if (corner, vcg) not in windows:
                raise RoomError(f"slice window table: no row for {corner} at CG {vcg}")
            log = Path(logs) / folder(corner, vcg) / "run.log"
            try:
                text = log.read_text(errors="replace")
            except OSError as error:
                raise RoomError(f"{log}: {error}")
            edges = parse_log(text, str(log))
            early, late = room(edges, windows[(corner, vcg)])
            points.append({"corner": corner, "vcg": vcg, "edges": edges, "window": windows[(corner, vcg)],
                           "early": early, "late": late})
    return points


def outside(points):
    return [p for p in points if p["early"] < 0 or p["late"] < 0]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(points, source):
    lines = [f".. Generated by scripts/sae_room.py from {source}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    header = ("Corner", "CG (V)", "Window (ns)", "SAE (ns)", "Room before (ns)", "Room after (ns)")
    lines.append(f"   * - {header[0]}")
    lines.extend(f"     - {cell}" for cell in header[1:])
    for p in points:
        edges = sorted(set(f"{edge:.2f}" for edge in p["edges"]))
        cells = (p["corner"], p["vcg"], f"{p['window'][0]:.2f} to {p['window'][1]:.2f}", ", ".join(edges),
                 f"{p['early']:.2f}", f"{p['late']:.2f}")
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines) + "\n"


def describe(logs, run):
    try:
        state = f"commit {signoff_sim.commit(ROOT)}"
    except signoff_sim.TableError:
        state = "unknown commit"
    return f"the restore runs of {run} in {logs} and the slice window table, {state}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="SAE edge of the register against the slice's read window")
    parser.add_argument("--logs", default=str(LOGS), help="CORNER[_vcg_LEVEL]/run.log of the restore bench")
    parser.add_argument("--window", default=str(WINDOW), help="slice window table")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--table", default=str(OUT))
    parser.add_argument("--run", default="signoff run signoff/nvreg8.toml", help="the run that wrote the logs")
    args = parser.parse_args(argv)
    try:
        try:
            text = Path(args.window).read_text()
        except OSError as error:
            raise RoomError(f"{args.window}: {error}")
        windows = parse_window(text, args.window)
        points = measure(args.logs, windows, corners(args.limits))
    except RoomError as error:
        print(f"sae_room: {error}", file=sys.stderr)
        return 1
    for p in points:
        print(f"{p['corner']:8} CG {p['vcg']} V  window {p['window'][0]:5.2f} to {p['window'][1]:5.2f} ns  "
              f"SAE {max(p['edges']):5.2f} ns  room {p['early']:5.2f} before, {p['late']:5.2f} after")
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text(table(points, describe(args.logs, args.run)))
    bad = outside(points)
    if bad:
        for p in bad:
            print(f"sae_room: SAE outside the slice window at {p['corner']}, CG {p['vcg']} V", file=sys.stderr)
        return 1
    print(f"sae_room: SAE inside the slice window at {len(points)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
