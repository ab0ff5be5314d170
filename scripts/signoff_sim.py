#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# signoff_sim.py : sim runs, run logs, corners and git state for tables
# ------------------------------------------------------------------------------

import math
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "nvreg8.limits.toml"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^([a-z][a-z0-9_]*)\s*=\s*({NUMBER})\s*$")
TROUBLE = re.compile(r"error|fatal|aborted|failed|doesn't converge|timestep too small", re.IGNORECASE)


class TableError(Exception):
    pass


def corners(limits=LIMITS):
    """Corner names of the specification, in its order."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{limits}: {error}")
    names = [c.get("name") for c in data.get("corner", [])]
    if not names or not all(isinstance(n, str) for n in names):
        raise TableError(f"{limits}: no corners")
    return names


def read_figures(text, where):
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


def commit(root=ROOT):
    """Short hash of HEAD, and whether tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True, timeout=60)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True, timeout=60)
    except (OSError, subprocess.SubprocessError) as error:
        raise TableError(f"git: {error}")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def netlists(output, where):
    """What signoff sim simulated, from its closing line."""
    for line in reversed(output.splitlines()):
        match = re.match(r"^Not a sign-off\. ([^;]+);", line.strip())
        if match:
            return match.group(1).rstrip(".")
    raise TableError(f"{where}: no closing line that names the netlists")


def simulate(out, config, bench, extra, timeout, root=ROOT):
    """Runs one bench through signoff sim; its run folder and a description."""
    command = ["signoff", "sim", "-j", "2", "--out", str(out), config, bench] + list(extra)
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TableError(f"{' '.join(command)}: {error}")
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise TableError(f"{' '.join(command)} exited with {result.returncode}: {' / '.join(tail)}")
    kind = netlists(result.stdout, " ".join(command))
    return root / out / "spec" / bench, f"{' '.join(command)} ({kind})"
