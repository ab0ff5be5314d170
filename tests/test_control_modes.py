#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_control_modes.py : mode table and log reader of control_modes.py
# ------------------------------------------------------------------------------
#
# Fed with logs written here; no simulation runs.

import importlib.util
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("control_modes", ROOT / "scripts" / "control_modes.py")
control_modes = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(control_modes)

# The mode table of doc/nvreg8.rst section 3, one row per input alone:
# SG, WE_L, RE_L, PRE_B, SET_L with the replica bitline high
ALONE = {
    "SET": (1, 0, 1, 0, 1),
    "RE": (1, 0, 1, 1, 0),
    "WE": (0, 1, 0, 0, 0),
    "ERASE": (1, 0, 0, 0, 0),
}
IDLE = (0, 0, 0, 0, 0)


def by_hand(combination, tripped):
    """Levels written out from the table, apart from the script's own rule."""
    high = [name for name, bit in zip(("SET", "RE", "WE", "ERASE"), f"{combination:04b}") if bit == "1"]
    sg, we_l, re_l, pre_b, set_l = ALONE[high[0]] if len(high) == 1 else IDLE
    sae = int(high == ["RE"] and tripped)
    if sae:
        re_l = 0
    return {"sg": sg, "sg_b": 1 - sg, "we_l": we_l, "we_b": 1 - we_l, "re_l": re_l, "pre_b": pre_b,
            "sae": sae, "cap": sae, "set_l": set_l}


def log(changes=None, errors=0):
    """A finished run log as the bench prints it, with some levels changed."""
    lines = ["Circuit: * run at tt, 1.8 v, 27 c", "vdd_now             =  1.800000e+00"]
    for slot in range(32):
        lines.append(f"combo_{slot} = {slot % 16}")
        levels = by_hand(slot % 16, slot >= 16)
        levels.update((changes or {}).get(slot, {}))
        lines += [f"{name}_{slot} = {levels[name]}" for name in control_modes.OUTPUTS]
    lines += [f"errors = {errors}", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def read(text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.log"
        path.write_text(text)
        return control_modes.read_corner(path, "tt")


class ModeTable(unittest.TestCase):
    def test_every_combination_by_hand(self):
        for combination in range(16):
            for tripped in (False, True):
                self.assertEqual(control_modes.expected(combination, tripped), by_hand(combination, tripped),
                                 (combination, tripped))

    def test_modes(self):
        self.assertEqual(control_modes.mode(0), "Idle")
        self.assertEqual(control_modes.mode(0b1000), "Restore, set")
        self.assertEqual(control_modes.mode(0b0100), "Restore, read")
        self.assertEqual(control_modes.mode(0b0010), "Program")
        self.assertEqual(control_modes.mode(0b0001), "Erase")
        for combination in (0b1100, 0b0011, 0b0101, 0b1010, 0b1111, 0b0110):
            self.assertEqual(control_modes.mode(combination), "Idle, two or more inputs", combination)


class ReadCorner(unittest.TestCase):
    def test_good_log(self):
        slots = read(log())
        self.assertEqual(len(slots), 32)
        self.assertFalse(any(s["wrong"] for s in slots))
        self.assertEqual(slots[20]["levels"]["sae"], 1)
        self.assertEqual(slots[4]["levels"]["sae"], 0)

    def test_each_output_wrong_in_both_senses(self):
        for slot in (1, 4, 8, 20, 27):
            for name in control_modes.OUTPUTS:
                good = by_hand(slot % 16, slot >= 16)[name]
                for bad in (1 - good, control_modes.BETWEEN):
                    slots = read(log({slot: {name: bad}}, errors=1))
                    self.assertEqual([s["wrong"] for s in slots].count(True), 1, (slot, name, bad))
                    self.assertTrue(slots[slot]["wrong"])

    def test_two_inputs_that_act_are_wrong(self):
        # SET and RE together must leave the source gates off
        slots = read(log({12: {"sg": 1, "sg_b": 0}}, errors=1))
        self.assertTrue(slots[12]["wrong"])

    def test_errors_disagreeing_fails(self):
        with self.assertRaises(control_modes.TableError):
            read(log(errors=1))
        with self.assertRaises(control_modes.TableError):
            read(log({20: {"cap": 0}}, errors=0))

    def test_missing_and_garbled_lines_fail(self):
        good = log()
        for line in ("sae_20 = 1", "combo_31 = 15", "errors = 0", "set_l_0 = 0"):
            self.assertIn(line, good)
            with self.assertRaises(control_modes.TableError, msg=line):
                read(good.replace(line + "\n", ""))
        for old, new in (("cap_20 = 1", "cap_20 = 0.5"), ("cap_20 = 1", "cap_20 = 3"), ("cap_20 = 1", "cap_20 = x"),
                         ("combo_3 = 3", "combo_3 = 4")):
            with self.assertRaises(control_modes.TableError, msg=new):
                read(good.replace(old, new))

    def test_ngspice_trouble_and_cut_log_fail(self):
        good = log()
        with self.assertRaises(control_modes.TableError):
            read(good.replace("combo_5 = 5", "doAnalyses: TRAN:  Timestep too small\ncombo_5 = 5"))
        with self.assertRaises(control_modes.TableError):
            read(good[: good.index("combo_20")])
        with self.assertRaises(control_modes.TableError):
            read("")
        with self.assertRaises(control_modes.TableError):
            control_modes.read_corner(Path("/nonexistent/run.log"), "tt")


class Table(unittest.TestCase):
    def test_rows_and_disagreement(self):
        good = read(log())
        bad = read(log({20: {"cap": 2}}, errors=1))
        text = control_modes.table([("tt", good), ("ss_hot", bad)], "signoff sim X (Schematic of nvctrl), commit abc1234")
        self.assertTrue(text.startswith(".. Generated by scripts/control_modes.py from signoff sim X"))
        self.assertEqual(text.count("   * - "), 17)
        self.assertIn("     - 1 at tt, between at ss_hot\n", text)
        self.assertIn("     - no, at ss_hot\n", text)
        self.assertEqual(text.count("     - yes\n"), 15)
        self.assertIn("     - Idle, two or more inputs\n", text)


class Main(unittest.TestCase):
    def test_missing_corner_fails_and_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            logs = Path(folder) / "logs"
            for corner in control_modes.corners()[1:]:
                (logs / corner).mkdir(parents=True)
                (logs / corner / "run.log").write_text(log())
            table = Path(folder) / "modes.rst"
            self.assertEqual(control_modes.main(["--logs", str(logs), "--table", str(table)]), 1)
            self.assertFalse(table.exists())
            first = control_modes.corners()[0]
            (logs / first).mkdir()
            (logs / first / "run.log").write_text(log())
            self.assertEqual(control_modes.main(["--logs", str(logs), "--table", str(table)]), 0)
            self.assertEqual(table.read_text().count("   * - "), 17)
            (logs / first / "run.log").write_text(log({4: {"pre_b": 0}}, errors=1))
            self.assertEqual(control_modes.main(["--logs", str(logs), "--table", str(table)]), 1)

    def test_failed_signoff_run_fails(self):
        failed = subprocess.CompletedProcess([], 1, stdout="", stderr="SIGNOFF ERROR: no such bench\n")
        with mock.patch.object(control_modes.subprocess, "run", return_value=failed):
            with self.assertRaises(control_modes.TableError):
                control_modes.simulate(control_modes.OUT)
        with mock.patch.object(control_modes.subprocess, "run", side_effect=subprocess.TimeoutExpired("signoff", 1)):
            with self.assertRaises(control_modes.TableError):
                control_modes.simulate(control_modes.OUT)
        quiet = subprocess.CompletedProcess([], 0, stdout="control_modes tt: errors=0\n", stderr="")
        with mock.patch.object(control_modes.subprocess, "run", return_value=quiet):
            with self.assertRaises(control_modes.TableError):
                control_modes.simulate(control_modes.OUT)


if __name__ == "__main__":
    unittest.main()
