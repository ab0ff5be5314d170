#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# signoff_sim.py : signoff sim runs and git state for the table scripts
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TableError(Exception):
    pass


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
