#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pattern_post.py : charge model and thin-oxide stress of the pattern bench
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Stated charge model, as libcage size states it (src/size, doc/nvreg8.rst section 4)
VSTORE = 5.0
PROGRAM_SHARE = 0.9
ERASE_SHARE = 0.9
DVTH = 0.1

# A Q within 10 % of a rail has settled
SETTLED = 0.1
BITS = 8
CELLS = [(bit, side) for bit in [str(b) for b in range(BITS)] + ["r"] for side in "ab"]
WORDS = (0x00, 0xFF, 0x55, 0xAA)

THIN = re.compile(r"^sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_hvt|pfet_01v8_lvt)$")
THICK = re.compile(r"^sky130_fd_pr__(nfet_g5v0d10v5|pfet_g5v0d10v5|nfet_05v0_nvt|nfet_03v3_nvt)$")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RECORDS = {
    "vdd": re.compile(rf"^vdd ({NUMBER})$"),
    "alpha": re.compile(rf"^alpha ([0-7r]) ([ab]) ({NUMBER})$"),
    "power": re.compile(r"^power (\d+)$"),
    "window": re.compile(rf"^window (\d+) (\S+\.raw) ({NUMBER}) ({NUMBER})$"),
    "pulse": re.compile(r"^pulse (\d+) (erase|program) (\d+)$"),
    "cell": re.compile(rf"^cell (\d+) ([0-7r]) ([ab]) ({NUMBER}) ({NUMBER}) ({NUMBER})$"),
    "restore": re.compile(r"^restore (\d+) (\d+) (\d+)$"),
    "q": re.compile(rf"^q (\d+) ([0-7]) ({NUMBER})$"),
    "pattern": re.compile(r"^pattern done$"),
}
STEPS_FILE = "pattern_steps.txt"
NOTES = 12


class PostError(Exception):
    pass


# ------------------------------------------------------------------------------
# Charge model
# ------------------------------------------------------------------------------

@dataclass
class Thresholds:
    program: float
    unwritten: float
    erase: float


def thresholds(alpha, vdd):
    """Program and erase thresholds of one cell, and the unwritten cell's level."""
    return Thresholds(
        program=PROGRAM_SHARE * alpha * VSTORE,
        unwritten=alpha * VSTORE - vdd,
        erase=ERASE_SHARE * vdd,
    )


def map_cell(kind, field_v, start, limits):
    """dVth after one pulse, or None for a program field between the unwritten
    level and the program threshold, which is a failed store."""
    if kind == "program":
        if field_v >= limits.program:
            return DVTH
        if field_v <= limits.unwritten:
            return start
        return None
    return 0.0 if field_v >= limits.erase else start


def same(a, b):
    return abs(a - b) < 1e-9


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

@dataclass
class Pulse:
    kind: str
    word: int
    cells: dict = field(default_factory=dict)


@dataclass
class Restore:
    word: int
    data: int
    levels: dict = field(default_factory=dict)


@dataclass
class Log:
    vdd: float = None
    alpha: dict = field(default_factory=dict)
    power: set = field(default_factory=set)
    windows: list = field(default_factory=list)
    steps: dict = field(default_factory=dict)
    done: bool = False


def read_log(path):
    """Records of the deck. A line that starts like a record must parse as one."""
    if not path.is_file():
        raise PostError(f"{path} is missing")
    log = Log()
    for number, raw_line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw_line.strip()
        head = line.split(" ", 1)[0]
        if head not in RECORDS:
            continue
        match = RECORDS[head].match(line)
        if not match:
            raise PostError(f"{path.name} line {number} is not a {head} record: '{line}'")
        values = match.groups()
        where = f"{path.name} line {number}"
        if head == "vdd":
            if log.vdd is not None:
                raise PostError(f"{where}: a second vdd record")
            log.vdd = float(values[0])
        elif head == "alpha":
            key = (values[0], values[1])
            if key in log.alpha:
                raise PostError(f"{where}: a second alpha of cell {key[0]}{key[1]}")
            log.alpha[key] = float(values[2])
        elif head == "power":
            log.power.add(int(values[0]))
        elif head == "window":
            log.windows.append((int(values[0]), values[1], float(values[2]), float(values[3])))
        elif head == "pulse":
            step = int(values[0])
            if step in log.steps:
                raise PostError(f"{where}: step {step} appears twice")
            log.steps[step] = Pulse(values[1], int(values[2]))
        elif head == "cell":
            step = int(values[0])
            pulse = log.steps.get(step)
            if not isinstance(pulse, Pulse):
                raise PostError(f"{where}: cell record of step {step}, which is not a pulse")
            key = (values[1], values[2])
            if key in pulse.cells:
                raise PostError(f"{where}: a second record of cell {key[0]}{key[1]} in step {step}")
            pulse.cells[key] = tuple(float(v) for v in values[3:])
        elif head == "restore":
            step = int(values[0])
            if step in log.steps:
                raise PostError(f"{where}: step {step} appears twice")
            log.steps[step] = Restore(int(values[1]), int(values[2]))
        elif head == "q":
            step = int(values[0])
            restore = log.steps.get(step)
            if not isinstance(restore, Restore):
                raise PostError(f"{where}: Q record of step {step}, which is not a restore")
            bit = int(values[1])
            if bit in restore.levels:
                raise PostError(f"{where}: a second Q{bit} in step {step}")
            restore.levels[bit] = float(values[2])
        else:
            log.done = True
    check_log(log, path.name)
    return log


def check_log(log, name):
    """Every record that the mapping needs, in the order of a store."""
    if not log.done:
        raise PostError(f"{name} ends before 'pattern done'")
    if log.vdd is None or not log.vdd > 0:
        raise PostError(f"{name} holds no supply voltage")
    for key in CELLS:
        alpha = log.alpha.get(key)
        if alpha is None:
            raise PostError(f"{name} holds no alpha of cell {key[0]}{key[1]}")
        if not 0 < alpha < 1:
            raise PostError(f"{name}: alpha of cell {key[0]}{key[1]} is {alpha}")
    if not log.steps:
        raise PostError(f"{name} holds no step")
    count = max(log.steps)
    if sorted(log.steps) != list(range(1, count + 1)) or count % 3:
        raise PostError(f"{name}: the steps are not 1 to a multiple of 3")
    stored = []
    for step in range(1, count + 1):
        entry = log.steps[step]
        kind = ("erase", "program", "restore")[(step - 1) % 3]
        found = entry.kind if isinstance(entry, Pulse) else "restore"
        if found != kind:
            raise PostError(f"{name}: step {step} is {found}, where a store takes {kind}")
        if isinstance(entry, Pulse):
            missing = [f"{b}{s}" for b, s in CELLS if (b, s) not in entry.cells]
            if missing:
                raise PostError(f"{name}: step {step} holds no field of cell {missing[0]}")
            if kind == "program":
                stored.append(entry.word)
        else:
            if entry.word != stored[-1]:
                raise PostError(f"{name}: step {step} restores {entry.word:02x}, but {stored[-1]:02x} was programmed")
            missing = [bit for bit in range(BITS) if bit not in entry.levels]
            if missing:
                raise PostError(f"{name}: step {step} holds no Q{missing[0]}")
        if not any(window[0] == step for window in log.windows):
            raise PostError(f"{name}: step {step} has no stress window")
    pairs = [(stored[k], stored[k + 1]) for k in range(0, len(stored) - 1, 2)]
    if len(stored) % 2 or any(second != 0xFF - first for first, second in pairs):
        raise PostError(f"{name}: the stores are not pairs of a word and its complement")
    firsts = {first for first, _ in pairs}
    for word in WORDS:
        if word not in firsts:
            raise PostError(f"{name}: pattern {word:02X} is never stored")


# ------------------------------------------------------------------------------
# Errors over the steps
# ------------------------------------------------------------------------------

@dataclass
class Count:
    between: int = 0
    changed: int = 0
    q_wrong: int = 0
    words: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    @property
    def errors(self):
        return self.between + self.changed + self.q_wrong


def count_errors(log):
    """Cells whose mapped dVth differs from the one assumed, cells between the
    unwritten level and the program threshold, and wrong or unsettled Qs."""
    count = Count()
    limits = {key: thresholds(log.alpha[key], log.vdd) for key in CELLS}
    held = {}
    for step in sorted(log.steps):
        entry = log.steps[step]
        if isinstance(entry, Pulse):
            for key in CELLS:
                field_v, start, assumed = entry.cells[key]
                for value in (start, assumed):
                    if not (same(value, 0.0) or same(value, DVTH)):
                        raise PostError(f"step {step}: cell {key[0]}{key[1]} holds dVth {value}, neither 0 nor {DVTH}")
                if key in held and not same(start, held[key][0]):
                    raise PostError(f"step {step}: cell {key[0]}{key[1]} starts at {start}, "
                                    f"but step {held[key][1]} left {held[key][0]}")
                held[key] = (assumed, step)
                mapped = map_cell(entry.kind, field_v, start, limits[key])
                if mapped is None:
                    count.between += 1
                    count.notes.append(f"step {step} {entry.kind}: cell {key[0]}{key[1]} at {field_v:.4f} V, between "
                                       f"{limits[key].unwritten:.4f} and {limits[key].program:.4f} V")
                elif not same(mapped, assumed):
                    count.changed += 1
                    count.notes.append(f"step {step} {entry.kind}: cell {key[0]}{key[1]} at {field_v:.4f} V maps to "
                                       f"{mapped:.1f} V, not {assumed:.1f} V")
        else:
            word = 0
            for bit in range(BITS):
                level = entry.levels[bit]
                high = level > log.vdd / 2
                settled = level < SETTLED * log.vdd or level > (1 - SETTLED) * log.vdd
                word |= high << bit
                if not settled or high != bool(entry.word >> bit & 1):
                    count.q_wrong += 1
                    count.notes.append(f"step {step} restore: Q{bit} at {level:.4f} V for a stored {entry.word >> bit & 1}")
            count.words[step] = word
    return count


# ------------------------------------------------------------------------------
# Thin-oxide stress
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def thin_devices(path, top="nvreg8"):
    """Ports of the top cell and the terminal nets (d, g, s, b) of every
    thin-oxide device in the extracted netlist."""
    if not path.is_file():
        raise PostError(f"{path} is missing")
    ports, devices, inside = None, [], False
    for line in logical_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] == top:
                ports, inside = words[2:], True
            elif inside:
                raise PostError(f"{path.name}: a subcircuit inside {top}")
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] in "cr":
            continue
        if keyword[0] != "x":
            raise PostError(f"{path.name}: element {words[0]} of {top} is not a kit device")
        plain = [w for w in words[1:] if "=" not in w]
        model, nets = plain[-1], plain[:-1]
        if THICK.match(model):
            continue
        if not THIN.match(model):
            raise PostError(f"{path.name}: {words[0]} is a {model}, neither a thin nor a thick device")
        if len(nets) != 4:
            raise PostError(f"{path.name}: {words[0]} has {len(nets)} terminals, not 4")
        devices.append((words[0], nets, model))
    if ports is None:
        raise PostError(f"{path.name} holds no subcircuit {top}")
    if not devices:
        raise PostError(f"{path.name} holds no thin-oxide device")
    return ports, devices


def instance_nets(deck, ports, top="nvreg8"):
    """The deck's net on each port of the top cell, from its instance line."""
    if not deck.is_file():
        raise PostError(f"{deck} is missing")
    for line in logical_lines(deck.read_text()):
        words = line.split()
        if len(words) == len(ports) + 2 and words[0].lower() == "xdut" and words[-1] == top:
            return dict(zip(ports, [w.lower() for w in words[1:-1]]))
    raise PostError(f"{deck.name} holds no instance Xdut of {top} with {len(ports)} ports")


def vector_name(net, port_nets):
    """Ports are the deck's nets, and every inner net is xdut.<net> in lower
    case, as ngspice names a subcircuit's nodes. Ground is None."""
    outer = port_nets.get(net)
    if outer is not None:
        return None if outer in ("0", "gnd") else f"v({outer})"
    return f"v(xdut.{net.lower()})"


def read_raw(path):
    """Names and values of an ngspice raw file, binary or ASCII, real only."""
    if not path.is_file():
        raise PostError(f"{path} is missing")
    data = path.read_bytes()
    binary = data.find(b"Binary:\n")
    ascii_ = data.find(b"Values:\n")
    start = binary if binary >= 0 else ascii_
    if start < 0:
        raise PostError(f"{path.name} holds no data section")
    head = data[:start].decode(errors="replace")
    flags = re.search(r"^Flags:\s*(.*)$", head, re.MULTILINE)
    if flags is None or "complex" in flags.group(1):
        raise PostError(f"{path.name} is not a real raw file")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.MULTILINE).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", head, re.MULTILINE).group(1))
        listed = head.split("\nVariables:\n", 1)[1].splitlines()
    except (AttributeError, IndexError):
        raise PostError(f"{path.name} has a garbled header")
    names = []
    for position, line in enumerate(listed[:count]):
        words = line.split()
        if len(words) < 3 or words[0] != str(position):
            raise PostError(f"{path.name} has a garbled variable list at '{line.strip()}'")
        names.append(words[1])
    if len(names) != count or not names or names[0] != "time":
        raise PostError(f"{path.name} does not list {count} variables from time on")
    if binary >= 0:
        body = data[start + len(b"Binary:\n"):]
        if len(body) != 8 * count * points:
            raise PostError(f"{path.name} holds {len(body)} bytes of data, not {8 * count * points}")
        values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = data[start + len(b"Values:\n"):].split()
        if len(words) != (count + 1) * points:
            raise PostError(f"{path.name} holds {len(words)} values, not {(count + 1) * points}")
        try:
            table = np.array([float(w) for w in words]).reshape(points, count + 1)
        except ValueError:
            raise PostError(f"{path.name} holds a value that is not a number")
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise PostError(f"{path.name} numbers its points out of order")
        values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise PostError(f"{path.name} holds a value that is not finite")
    return names, values


@dataclass
class Stress:
    volts: float
    device: str
    nets: tuple
    time: float
    raw: str


def window_kind(log, step):
    """Erase, program or restore; step 0 is the restore of the fresh register."""
    entry = log.steps.get(step)
    if step == 0 or isinstance(entry, Restore):
        return "restore"
    if isinstance(entry, Pulse):
        return entry.kind
    raise PostError(f"stress window of step {step}, which the log does not hold")


def thin_stress(folder, log, devices, port_nets):
    """Largest voltage between two terminals of any thin-oxide device over
    the windows of each kind of step, each window a span of one raw file."""
    spans = {}
    for step, name, start, end in log.windows:
        if not end > start:
            raise PostError(f"window of {name} from {start} to {end} s is empty")
        spans.setdefault(name, set()).add((start, end, window_kind(log, step)))
    worst = {}
    for name in sorted(spans):
        names, values = read_raw(folder / name)
        column = {n: k for k, n in enumerate(names)}
        time = values[:, 0]
        for start, end, kind in sorted(spans[name]):
            inside = (time >= start) & (time <= end)
            if not inside.any():
                raise PostError(f"{name} holds no point from {start} to {end} s")
            levels = {}
            for device, nets, _ in devices:
                traces = []
                for net in nets:
                    vector = vector_name(net, port_nets)
                    if vector is None:
                        traces.append(np.zeros(inside.sum()))
                        continue
                    if vector not in column:
                        raise PostError(f"{name} holds no {vector} of {device}")
                    if vector not in levels:
                        levels[vector] = values[inside, column[vector]]
                    traces.append(levels[vector])
                for first in range(4):
                    for second in range(first + 1, 4):
                        across = np.abs(traces[first] - traces[second])
                        peak = int(np.argmax(across))
                        if kind not in worst or across[peak] > worst[kind].volts:
                            worst[kind] = Stress(float(across[peak]), device, (nets[first], nets[second]),
                                                 float(time[inside][peak]), name)
    for kind in ("erase", "program", "restore"):
        if kind not in worst:
            raise PostError(f"no stress window of a {kind}")
    return worst


# ------------------------------------------------------------------------------
# Port sequence for the Verilog testbench
# ------------------------------------------------------------------------------

# pattern_steps.txt lists the port operations of the pattern bench in order,
# one a line, after comment lines that start with '#':
#   power                  VDD rises from 0 V with every input low, the cells
#                          keeping their charge, and Q undefined until a restore
#   erase   STEP D         ERASE pulse with SL at VDD and CG at 0 V
#   program STEP D         WE pulse with CG ramped to 5.0 V and back inside it
#   restore STEP D Q       SET pulse, CG to the read level, RE pulse; Q as the
#                          extracted register gave it at the end
# D and Q are two hex digits, bit 0 the least significant. The bench's first
# transient restores the fresh register to measure alpha before step 1. That
# restore is left out, because its pairs are equal and its Q is not compared.
def write_steps(path, log, count, source):
    lines = [
        f"# Port sequence of the pattern bench, written by scripts/pattern_post.py from {source}",
        "# operation step D Q",
    ]
    for step in sorted(log.steps):
        if step in log.power:
            lines.append("power")
        entry = log.steps[step]
        if isinstance(entry, Pulse):
            lines.append(f"{entry.kind} {step} {entry.word:02x}")
        else:
            lines.append(f"restore {step} {entry.data:02x} {count.words[step]:02x}")
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run(folder, keep=False):
    log = read_log(folder / "run.log")
    count = count_errors(log)
    ports, devices = thin_devices(folder / "cells.spice")
    port_nets = instance_nets(folder / "run.sp", ports)
    worst = thin_stress(folder, log, devices, port_nets)
    write_steps(folder / STEPS_FILE, log, count, folder / "run.log")
    # A corner's raw files hold about 40 MB, so they go once read
    if not keep:
        for name in {window[1] for window in log.windows}:
            (folder / name).unlink()
    return log, count, worst


def main():
    parser = argparse.ArgumentParser(description="Charge model and thin-oxide stress of benches/pattern.sp")
    parser.add_argument("folder", nargs="?", help="run folder, $SIGNOFF_DIR when left out")
    parser.add_argument("--keep", action="store_true", help="keep the raw files, which are removed once read")
    args = parser.parse_args()
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pattern_post: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        log, count, worst = run(Path(folder), args.keep)
    except PostError as error:
        print(f"pattern_post: {error}", file=sys.stderr)
        return 1
    for note in count.notes[:NOTES]:
        print(note)
    if len(count.notes) > NOTES:
        print(f"and {len(count.notes) - NOTES} more")
    for kind, peak in worst.items():
        print(f"thin-oxide peak in {kind}: {peak.volts:.4f} V on {peak.device} from {peak.nets[0]} to {peak.nets[1]} "
              f"at {peak.time * 1e9:.3f} ns of {peak.raw}")
    for step, word in sorted(count.words.items()):
        print(f"q_{step} = {word}")
    print(f"errors_between = {count.between}")
    print(f"errors_changed = {count.changed}")
    print(f"errors_q = {count.q_wrong}")
    print(f"errors = {count.errors}")
    for kind in ("erase", "program", "restore"):
        print(f"v_thin_{kind} = {worst[kind].volts:.9g}")
    print(f"v_thin_max = {max(peak.volts for peak in worst.values()):.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
