#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_antenna.py : floating gate antenna check of scripts/antenna.py
# ------------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "antenna.py"
SPEC = importlib.util.spec_from_file_location("antenna", SCRIPT)
antenna = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(antenna)

RULES = antenna.read_rules()
GATE_UM2 = 1.0 * 0.8
VIA1_UM2 = 0.15 * 0.15
VIA1_PITCH = 0.32


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*antenna.GDS[layer])
        self.cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, name, x, y, datatype=5):
        index = self.layout.layer(69, datatype)
        self.cell.shapes(index).insert(db.DText(name, x, y))

    def fg(self, x, y, name="FG", met1_length=0.6, met2=None, vias=1, met3=False):
        """An nfet_g5v0d10v5 of 1.0 x 0.8 um with its gate taken up to met2."""
        self.box("diff", x, y, x + 2.8, y + 1.0)
        self.box("poly", x + 1.0, y - 0.3, x + 1.8, y + 1.9)
        self.box("licon", x + 1.315, y + 1.5, x + 1.485, y + 1.67)
        self.box("li1", x + 1.2, y + 1.4, x + 1.6, y + 1.77)
        self.box("mcon", x + 1.315, y + 1.5, x + 1.485, y + 1.67)
        run = max(met1_length, vias * VIA1_PITCH + 0.2)
        self.box("met1", x + 1.1, y + 1.3, x + 1.1 + run, y + 1.87)
        for k in range(vias):
            left = x + 1.325 + k * VIA1_PITCH
            self.box("via1", left, y + 1.51, left + 0.15, y + 1.66)
        if met2 is None:
            met2 = (x + 1.1, y + 1.3, x + 1.1 + max(2.0, run), y + 1.87)
        if met2:
            self.box("met2", *met2)
        if met3:
            self.box("via2", x + 1.3, y + 1.49, x + 1.5, y + 1.69)
            self.box("met3", x + 1.1, y + 1.3, x + 1.8, y + 2.0)
        if name:
            self.label(name, x + 1.4, y + 1.6)

    def write(self, folder, file="cell.gds"):
        path = Path(folder) / file
        self.layout.write(str(path))
        return path


def run(path, *extra, env=None):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), *extra],
        capture_output=True,
        text=True,
        env=env,
        timeout=120,
    )
    return result.returncode, result.stdout, result.stderr


def row(stdout, name, layer):
    for line in stdout.splitlines():
        fields = line.split()
        if fields[:2] == [name, layer]:
            return {"metal": float(fields[3]), "gate": float(fields[4]), "ratio": float(fields[5]),
                    "limit": float(fields[6]), "result": fields[7]}
    raise AssertionError(f"no {name} {layer} line in:\n{stdout}")


def strip_for(ratio):
    """Length of a 0.5 um wide met2 strip whose sidewall over the gate is `ratio`."""
    thick = RULES["met2"].thickness
    perimeter = ratio * GATE_UM2 / thick
    return round(perimeter / 2 - 0.5, 3)


# ------------------------------------------------------------------------------
# Ratios
# ------------------------------------------------------------------------------

class Ratios(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def check(self, drawing, *extra, env=None):
        return run(drawing.write(self.folder.name), *extra, env=env)

    def test_clean_gate_passes_with_every_layer(self):
        d = Drawing()
        d.fg(0, 0)
        code, out, err = self.check(d)
        self.assertEqual(code, 0, out + err)
        for step in antenna.STEPS:
            line = row(out, "FG", step.layer)
            self.assertEqual(line["result"], "ok")
            self.assertAlmostEqual(line["gate"], GATE_UM2, places=4)
        # Poly outside diff: 0.8 x 2.2 um less the 2 x 1.0 um over the channel
        self.assertAlmostEqual(row(out, "FG", "poly")["metal"], (2 * (0.8 + 2.2) - 2.0) * RULES["poly"].thickness, places=4)
        self.assertAlmostEqual(row(out, "FG", "via1")["metal"], VIA1_UM2, places=4)

    def test_met2_sidewall_just_past_the_limit_fails(self):
        limit = RULES["met2"].limit
        length = strip_for(limit * 1.001)
        d = Drawing()
        d.fg(0, 0, met2=(1.1, 1.3, 1.1 + length, 1.8))
        code, out, err = self.check(d)
        line = row(out, "FG", "met2")
        self.assertAlmostEqual(line["metal"], 2 * (length + 0.5) * RULES["met2"].thickness, places=3)
        self.assertGreater(line["ratio"], limit)
        self.assertEqual(line["result"], "OVER")
        self.assertEqual(code, 1, out + err)

    def test_met2_sidewall_just_under_the_limit_passes(self):
        limit = RULES["met2"].limit
        length = strip_for(limit * 0.999)
        d = Drawing()
        d.fg(0, 0, met2=(1.1, 1.3, 1.1 + length, 1.8))
        code, out, err = self.check(d)
        line = row(out, "FG", "met2")
        self.assertLess(line["ratio"], limit)
        self.assertGreater(line["ratio"], limit * 0.998)
        self.assertEqual(code, 0, out + err)

    def test_via1_surface_just_past_the_limit_fails(self):
        limit = RULES["via1"].limit
        cuts = math.floor(limit * GATE_UM2 / VIA1_UM2) + 1
        d = Drawing()
        d.fg(0, 0, vias=cuts)
        code, out, err = self.check(d)
        line = row(out, "FG", "via1")
        self.assertAlmostEqual(line["metal"], cuts * VIA1_UM2, places=4)
        self.assertEqual(line["result"], "OVER")
        self.assertEqual(code, 1, out + err)

        d = Drawing()
        d.fg(0, 0, vias=cuts - 1)
        code, out, err = self.check(d)
        self.assertEqual(row(out, "FG", "via1")["result"], "ok")
        self.assertEqual(code, 0, out + err)

    def test_two_labels_both_reported(self):
        d = Drawing()
        d.fg(0, 0, name="FGA")
        d.fg(10, 0, name="FGB")
        d.label("FGB", 11.4, 1.6, datatype=16)
        code, out, err = self.check(d)
        self.assertEqual(code, 0, out + err)
        for name in ("FGA", "FGB"):
            self.assertEqual(row(out, name, "met2")["result"], "ok")
        self.assertIn("2 floating gates (FGA, FGB)", out)

    def test_one_over_of_two_fails(self):
        length = strip_for(RULES["met2"].limit * 1.01)
        for first, second in (("FGA", "FGB"), ("FGB", "FGA")):
            d = Drawing()
            d.fg(0, 0, name=first, met2=(1.1, 1.3, 1.1 + length, 1.8))
            d.fg(0, 10, name=second)
            code, out, err = self.check(d)
            self.assertEqual(code, 1, out + err)
            self.assertEqual(row(out, first, "met2")["result"], "OVER")
            self.assertEqual(row(out, second, "met2")["result"], "ok")

    def test_worst_part_of_a_net_is_reported_in_both_orders(self):
        # Two gates on one net, joined only on met2: until met2 each gate sees
        # its own met1, and the longer met1 must be the reported one.
        long_um, short_um = 60.0, 0.6
        expected = 2 * (long_um + 0.57) * RULES["met1"].thickness / GATE_UM2
        for a, b in ((long_um, short_um), (short_um, long_um)):
            d = Drawing()
            d.fg(0, 0, name="FG", met1_length=a, met2=False)
            d.fg(0, 5, name=None, met1_length=b, met2=False)
            d.box("met2", 1.1, 1.3, 1.6, 7.0)
            code, out, err = self.check(d)
            self.assertEqual(code, 0, out + err)
            met1 = row(out, "FG", "met1")
            self.assertAlmostEqual(met1["ratio"], expected, places=2)
            self.assertAlmostEqual(met1["gate"], GATE_UM2, places=4)
            self.assertAlmostEqual(row(out, "FG", "met2")["gate"], 2 * GATE_UM2, places=4)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

class Refusals(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def refused(self, path, words, *extra, env=None):
        code, out, err = run(path, *extra, env=env)
        self.assertNotEqual(code, 0, out + err)
        self.assertNotIn(" ok", out)
        self.assertIn(words, err)

    def test_no_label(self):
        d = Drawing()
        d.fg(0, 0, name=None)
        d.label("FG_B", 1.4, 1.6)
        self.refused(d.write(self.folder.name), "no FG label")

    def test_label_off_met2(self):
        d = Drawing()
        d.fg(0, 0, name=None)
        d.label("FG", 20.0, 20.0)
        self.refused(d.write(self.folder.name), "is not on met2")

    def test_net_with_no_gate(self):
        d = Drawing()
        d.fg(0, 0, name="FGA")
        d.box("met2", 10, 0, 12, 2)
        d.label("FGB", 11, 1)
        self.refused(d.write(self.folder.name), "FGB net reaches no gate")

    def test_diode_on_the_net(self):
        d = Drawing()
        d.fg(0, 0)
        d.box("diff", 2.0, 1.3, 2.6, 1.9)
        d.box("licon", 2.215, 1.515, 2.385, 1.685)
        d.box("li1", 1.2, 1.4, 2.5, 1.77)
        self.refused(d.write(self.folder.name), "contacts diff or tap")

    def test_net_above_met3(self):
        d = Drawing()
        d.fg(0, 0, met3=True)
        d.box("via3", 1.3, 1.5, 1.5, 1.7)
        self.refused(d.write(self.folder.name), "via3")

    def test_missing_and_unreadable_file(self):
        self.refused(Path(self.folder.name) / "none.gds", "no such file")
        junk = Path(self.folder.name) / "junk.gds"
        junk.write_bytes(b"not a layout\x00\x01")
        self.refused(junk, "not a readable layout")

    def test_missing_cell(self):
        d = Drawing()
        d.fg(0, 0)
        self.refused(d.write(self.folder.name), "no cell named nocell", "nocell")


# ------------------------------------------------------------------------------
# Tech file
# ------------------------------------------------------------------------------

class Tech(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        d = Drawing()
        d.fg(0, 0)
        self.gds = d.write(self.folder.name)
        self.text = antenna.tech_path().read_text()
        self.copies = 0

    def kit_with(self, old, new):
        self.assertIn(old, self.text)
        self.copies += 1
        root = Path(self.folder.name) / f"pdk{self.copies}"
        tech = root / antenna.TECH
        tech.parent.mkdir(parents=True)
        tech.write_text(self.text.replace(old, new))
        return dict(os.environ, PDK_ROOT=str(root))

    def refused(self, env, words):
        code, out, err = run(self.gds, env=env)
        self.assertNotEqual(code, 0, out + err)
        self.assertIn(words, err)

    def test_kit_rules_read(self):
        self.assertEqual((RULES["met2"].mode, RULES["met2"].limit, RULES["met2"].thickness), ("sidewall", 400, 0.36))
        self.assertEqual((RULES["via1"].mode, RULES["via1"].limit), ("surface", 3))

    def test_unchanged_copy_passes(self):
        code, out, err = run(self.gds, env=self.kit_with("model partial", "model partial"))
        self.assertEqual(code, 0, out + err)

    def test_garbled_ratio(self):
        env = self.kit_with("antenna m1,m2,m3 sidewall 400 2200 400", "antenna m1,m2,m3 sidewall 4OO 2200 400")
        self.refused(env, "'4OO' is not a number")

    def test_garbled_layout_of_a_line(self):
        env = self.kit_with("antenna v1 surface 3 0 18", "antenna v1 surface 3 0")
        self.refused(env, "antenna line not understood")

    def test_missing_rule_and_height(self):
        self.refused(self.kit_with(" antenna v2 surface 6 0 36\n", ""), "no antenna rule for via2")
        self.refused(self.kit_with(" height allm2", " height nothing"), "no height for met2")

    def test_cumulative_model_is_not_taken(self):
        self.refused(self.kit_with("model partial", "model cumulative"), "not handled")

    def test_missing_tech_file(self):
        env = dict(os.environ, PDK_ROOT=str(Path(self.folder.name) / "nokit"))
        self.refused(env, "cannot read the tech file")


if __name__ == "__main__":
    unittest.main()
