#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# antenna.py : antenna ratios of every floating gate net
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"

# GDS layer and datatype, as src/kit/sky130a.rs draws them
GDS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li1":   (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via1":  (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
}
FG_LABELS = ((69, 5), (69, 16))
FG_NAME = re.compile(r"^FG[A-Z0-9]*$")

CONDUCTORS = ("poly", "li1", "met1", "met2", "met3")
CUT_ABOVE = {"poly": "licon", "li1": "mcon", "met1": "via1", "met2": "via2"}


@dataclass(frozen=True)
class Step:
    layer: str
    reach: str
    rule: str
    height: str


# Process order: layer, conductor it lands on, Magic antenna and height types.
# A cut is etched onto the net as it stands after the conductor below it, so
# both share one trace.
STEPS = (
    Step("poly",  "poly", "poly",    "allpoly"),
    Step("licon", "poly", "allcont", "pc"),
    Step("li1",   "li1",  "li",      "allli"),
    Step("mcon",  "li1",  "mcon",    "mcon"),
    Step("met1",  "met1", "m1",      "allm1"),
    Step("via1",  "met1", "v1",      "v1"),
    Step("met2",  "met2", "m2",      "allm2"),
    Step("via2",  "met2", "v2",      "v2"),
    Step("met3",  "met3", "m3",      "allm3"),
)


class AntennaError(Exception):
    pass


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Rule:
    mode: str
    limit: float
    thickness: float
    line: int


def tech_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TECH


def number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise AntennaError(f"{where}: '{token}' is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise AntennaError(f"{where}: '{token}' is not a finite number")
    return value


def extract_section(lines, path):
    start = next((k for k, line in enumerate(lines) if line.rstrip() == "extract"), None)
    if start is None:
        raise AntennaError(f"{path}: no extract section")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].rstrip() == "end"), None)
    if end is None:
        raise AntennaError(f"{path}: extract section has no end")
    return [(k + 1, lines[k]) for k in range(start + 1, end)]


def read_rules(path=None):
    """Antenna rule of every traced layer, without diode, with its thickness."""
    path = Path(path) if path else tech_path()
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AntennaError(f"{path}: cannot read the tech file ({error})")

    models, units = [], []
    antenna, height = {}, {}
    for line_number, line in extract_section(text.splitlines(), path):
        where = f"{path}:{line_number}"
        tokens = line.split()
        if not tokens or tokens[0].startswith("#"):
            continue
        keyword = tokens[0]

        if keyword == "model":
            models.append((tokens[1:], where))
        elif keyword == "units":
            units.append(tokens[1:])
        elif keyword == "antenna":
            if len(tokens) not in (5, 6) or tokens[2] not in ("sidewall", "surface"):
                raise AntennaError(f"{where}: antenna line not understood: {line.strip()}")
            limit = number(tokens[3], where)
            if limit <= 0:
                raise AntennaError(f"{where}: antenna ratio {tokens[3]} is not positive")
            if len(tokens) == 5 and tokens[4] != "none":
                raise AntennaError(f"{where}: antenna line not understood: {line.strip()}")
            if len(tokens) == 6:
                number(tokens[4], where)
                number(tokens[5], where)
            for kind in tokens[1].split(","):
                if kind in antenna:
                    raise AntennaError(f"{where}: second antenna rule for {kind}")
                antenna[kind] = (tokens[2], limit, line_number)
        elif keyword == "height":
            if len(tokens) != 4:
                raise AntennaError(f"{where}: height line not understood: {line.strip()}")
            number(tokens[2], where)
            thick = number(tokens[3], where)
            if thick <= 0:
                raise AntennaError(f"{where}: thickness {tokens[3]} is not positive")
            for kind in tokens[1].split(","):
                height[kind] = thick

    # Model and units
    if len(models) != 1:
        raise AntennaError(f"{path}: {len(models)} antenna model lines in the extract section, expected one")
    model, where = models[0]
    if model != ["partial"]:
        raise AntennaError(f"{where}: antenna model '{' '.join(model)}' is not handled, only 'partial'")
    if units != [["microns"]]:
        raise AntennaError(f"{path}: extract units are not 'microns', heights cannot be read")

    rules = {}
    for step in STEPS:
        if step.rule not in antenna:
            raise AntennaError(f"{path}: no antenna rule for {step.layer} ({step.rule})")
        mode, limit, line = antenna[step.rule]
        thick = height.get(step.height)
        if mode == "sidewall" and thick is None:
            raise AntennaError(f"{path}: no height for {step.layer} ({step.height}), needed by its sidewall rule")
        rules[step.layer] = Rule(mode, limit, thick or 0.0, line)
    return rules


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AntennaError(f"{path}: not a readable layout ({error})")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise AntennaError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise AntennaError(f"{path}: {len(tops)} top cells, name the one to check")
        cell = tops[0]
    cell.flatten(-1, True)
    return layout, cell


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*GDS[name])))


def fg_labels(layout, cell):
    """Every FG text on met2 as (name, place in um); repeats at one place once."""
    seen = []
    for layer_number, datatype in FG_LABELS:
        shapes = cell.begin_shapes_rec(layout.layer(layer_number, datatype))
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and FG_NAME.match(shape.text_string):
                at = shapes.trans() * shape.text_pos
                entry = (shape.text_string, db.DPoint(at.x * layout.dbu, at.y * layout.dbu))
                if entry not in seen:
                    seen.append(entry)
            shapes.next()
    return sorted(seen, key=lambda entry: (entry[0], entry[1].x, entry[1].y))


class Trace:
    """Nets of a cell with every conductor up to `reach` and the cut above it."""

    def __init__(self, layout, cell, reach):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        top = CONDUCTORS.index(reach)
        self.layers = {}
        below = None
        for conductor in CONDUCTORS[: top + 1]:
            self.layers[conductor] = self.l2n.make_layer(layout.layer(*GDS[conductor]), conductor)
            self.l2n.connect(self.layers[conductor])
            if below:
                self.l2n.connect(self.layers[below], self.layers[conductor])
            cut = CUT_ABOVE.get(conductor)
            if cut:
                self.layers[cut] = self.l2n.make_layer(layout.layer(*GDS[cut]), cut)
                self.l2n.connect(self.layers[conductor], self.layers[cut])
            below = cut
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)

    def at(self, layer, point):
        return self.l2n.probe_net(self.layers[layer], point)

    def nets(self):
        return list(self.circuit.each_net()) if self.circuit else []


# ------------------------------------------------------------------------------
# Ratios
# ------------------------------------------------------------------------------

@dataclass
class Line:
    name: str
    layer: str
    mode: str
    metal_um2: float
    gate_um2: float
    ratio: float
    limit: float

    @property
    def over(self):
        return self.ratio > self.limit


def metal_area(step, shapes, rule, diff, dbu):
    if rule.mode == "surface":
        return shapes.area() * dbu * dbu
    edges = shapes.edges()
    # Poly over diff is the channel, not poly, so its sides count as gate.
    if step.layer == "poly":
        edges = edges.outside_part(diff)
    return edges.length() * dbu * rule.thickness


def check_cell(path, cell_name, rules):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    diff = region(layout, cell, "diff")
    diffusion = diff + region(layout, cell, "tap")
    via3 = region(layout, cell, "via3")

    labels = fg_labels(layout, cell)
    if not labels:
        raise AntennaError(f"{path}: cell {cell.name} has no FG label on met2")

    full = Trace(layout, cell, "met3")
    traces = {reach: Trace(layout, cell, reach) for reach in CONDUCTORS[:-1]}
    traces["met3"] = full

    # One net per name
    gates = {}
    for name, at in labels:
        net = full.at("met2", at)
        if net is None:
            raise AntennaError(f"{path}: label {name} at ({at.x:.3f}, {at.y:.3f}) is not on met2")
        if name in gates and gates[name].cluster_id != net.cluster_id:
            raise AntennaError(f"{path}: label {name} names two nets")
        gates[name] = net

    lines = []
    for name, net in sorted(gates.items()):
        poly = full.shapes(net, "poly")
        if (poly & diff).is_empty():
            raise AntennaError(f"{path}: {name} net reaches no gate (no poly over diff)")
        if not full.shapes(net, "licon").interacting(diffusion).is_empty():
            raise AntennaError(f"{path}: {name} net contacts diff or tap, a diode the floating gate may not carry")
        if not full.shapes(net, "met3").interacting(via3).is_empty():
            raise AntennaError(f"{path}: {name} net continues through via3, above the traced layers")

        for step in STEPS:
            rule = rules[step.layer]
            trace = traces[step.reach]
            worst = None
            for part in trace.nets():
                part_poly = trace.shapes(part, "poly")
                gate = (part_poly & diff).area() * dbu * dbu
                if gate == 0 or part_poly.overlapping(poly).is_empty():
                    continue
                metal = metal_area(step, trace.shapes(part, step.layer), rule, diff, dbu)
                line = Line(name, step.layer, rule.mode, metal, gate, metal / gate, rule.limit)
                if worst is None or (line.ratio, line.metal_um2) > (worst.ratio, worst.metal_um2):
                    worst = line
            if worst is None:
                raise AntennaError(f"{path}: {name} net has no gate at the {step.layer} step")
            lines.append(worst)
    return cell.name, lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(path, cell, lines, tech):
    print(f"antenna: {path}, cell {cell}, rules {tech} (model partial, each layer on its own, no diode)")
    print(f"{'net':<8} {'layer':<6} {'area':<9} {'metal_um2':>11} {'gate_um2':>9} {'ratio':>9} {'limit':>7}  result")
    for line in lines:
        print(
            f"{line.name:<8} {line.layer:<6} {line.mode:<9} {line.metal_um2:>11.4f} {line.gate_um2:>9.4f} "
            f"{line.ratio:>9.3f} {line.limit:>7g}  {'OVER' if line.over else 'ok'}"
        )
    over = [line for line in lines if line.over]
    names = sorted({line.name for line in lines})
    print(f"antenna: {len(names)} floating gates ({', '.join(names)}), {len(over)} ratios over their limit")
    return 1 if over else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Antenna ratio of every floating gate net of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    args = parser.parse_args(argv)
    try:
        tech = tech_path()
        rules = read_rules(tech)
        cell, lines = check_cell(args.gds, args.cell, rules)
    except AntennaError as error:
        print(f"antenna: error: {error}", file=sys.stderr)
        return 2
    return report(args.gds, cell, lines, tech)


if __name__ == "__main__":
    sys.exit(main())
