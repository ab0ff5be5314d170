#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_pattern_post.py : charge model and stress of pattern_post.py
# ------------------------------------------------------------------------------
#
# Fed with the cases in tests/cases/pattern; no simulation runs.

import importlib.util
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pattern"
SCRIPT = ROOT / "scripts" / "pattern_post.py"
SPEC = importlib.util.spec_from_file_location("pattern_post", SCRIPT)
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

VDD = 1.8
ALPHA = 0.92
ALPHA_OTHER = {("r", "a"): 0.918, ("7", "b"): 0.9207}
WRITTEN, UNWRITTEN = 4.5, 2.7
ERASED_FROM_0, ERASED_FROM_DVTH = 1.78, 1.87
LOW, HIGH = -0.0135, 1.8003
WORDS = (0x00, 0xFF, 0xFF, 0x00, 0x55, 0xAA, 0xAA, 0x55)
SPANS = {"restore": (0, 1e-9), "program": (1e-9, 2e-9), "erase": (2e-9, 3e-9)}


# ------------------------------------------------------------------------------
# Log case
# ------------------------------------------------------------------------------

def data_bits(word):
    return [str(word >> bit & 1) for bit in range(8)] + ["1"]


def case_log(words=WORDS):
    """A run log in the deck's record format, every field inside its threshold."""
    lines = [
        "* Log case of tests/test_pattern_post.py, written by its case_log(); every field inside its threshold",
        "Circuit: * run at tt, 1.8 v, 27 c",
        "vdd_now             =  1.800000e+00",
        f"vdd {VDD}",
    ]
    for bit, side in post.CELLS:
        lines.append(f"alpha {bit} {side} {ALPHA_OTHER.get((bit, side), ALPHA)}")
    lines.append("power 1")
    lines.append(f"window 0 stress.raw {SPANS['restore'][0]} {SPANS['restore'][1]:g}")
    dvth_held = {"a": ["0"] * 9, "b": ["0"] * 9}
    for store, word in enumerate(words, 1):
        step = 3 * store - 2
        data = data_bits(word)
        lines.append(f"window {step} stress.raw {SPANS['erase'][0]:g} {SPANS['erase'][1]:g}")
        lines.append(f"pulse {step} erase {word if step == 1 else 0xFF - words[store - 2]}")
        for entry, (bit, side) in enumerate(post.CELLS):
            start = dvth_held[side][entry // 2]
            field = ERASED_FROM_DVTH if start == "0.1" else ERASED_FROM_0
            lines.append(f"cell {step} {bit} {side} {field} {start} 0")
        dvth_held = {"a": ["0"] * 9, "b": ["0"] * 9}

        step += 1
        lines.append(f"power {step}")
        lines.append(f"window {step} stress.raw {SPANS['program'][0]:g} {SPANS['program'][1]:g}")
        lines.append(f"pulse {step} program {word}")
        for entry, (bit, side) in enumerate(post.CELLS):
            one = data[entry // 2] == "1"
            written = one == (side == "b")
            end = "0.1" if written else "0"
            dvth_held[side][entry // 2] = end
            lines.append(f"cell {step} {bit} {side} {WRITTEN if written else UNWRITTEN} 0 {end}")

        step += 1
        lines.append(f"power {step}")
        lines.append(f"window {step} stress.raw {SPANS['restore'][0]} {SPANS['restore'][1]:g}")
        lines.append(f"restore {step} {word} {0xFF - word}")
        for bit in range(8):
            lines.append(f"q {step} {bit} {HIGH if word >> bit & 1 else LOW}")
    lines += ["pattern done", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def thresholds(cell=("0", "a")):
    return post.thresholds(ALPHA_OTHER.get(cell, ALPHA), VDD)


def with_field(text, step, bit, side, value):
    pattern = re.compile(rf"^cell {step} {bit} {side} \S+ ", re.MULTILINE)
    assert pattern.search(text), (step, bit, side)
    value = value if isinstance(value, str) else repr(value)
    return pattern.sub(f"cell {step} {bit} {side} {value} ", text)


def with_q(text, step, bit, value):
    pattern = re.compile(rf"^q {step} {bit} \S+$", re.MULTILINE)
    assert pattern.search(text), (step, bit)
    return pattern.sub(f"q {step} {bit} {value!r}", text)


def without(text, line):
    lines = text.splitlines()
    assert line in lines, line
    lines.remove(line)
    return "\n".join(lines) + "\n"


def binary(text):
    """The ASCII raw case as ngspice writes it in binary."""
    head, values = text.split("Values:\n")
    table = np.array([float(w) for w in values.split()])
    count = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    rows = table.reshape(-1, count + 1)[:, 1:]
    return (head + "Binary:\n").encode() + rows.astype("<f8").tobytes()


class Folder:
    """The cases copied into a run folder, with some changed."""

    def __init__(self, log=None, raw=None, cells=None):
        self.temp = tempfile.TemporaryDirectory()
        self.path = Path(self.temp.name)
        for name in ("cells.spice", "run.sp"):
            shutil.copy(CASES / name, self.path / name)
        shutil.copy(CASES / "stress_raw.txt", self.path / "stress.raw")
        (self.path / "run.log").write_text(log if log is not None else case_log())
        if raw is not None:
            target = self.path / "stress.raw"
            target.write_bytes(raw) if isinstance(raw, bytes) else target.write_text(raw)
        if cells is not None:
            (self.path / "cells.spice").write_text(cells)

    def __enter__(self):
        return self.path

    def __exit__(self, *args):
        self.temp.cleanup()


def run(**changes):
    with Folder(**changes) as folder:
        return post.run(folder, keep=True)


def raw_with(time_ns, vector, value):
    """The raw case with one value changed."""
    text = (CASES / "stress_raw.txt").read_text()
    head, values = text.split("Values:\n")
    names = [line.split()[1] for line in head.split("Variables:\n")[1].splitlines()]
    rows = [block for block in re.split(r"\n(?= \d+\t)", values.strip("\n"))]
    out = []
    for block in rows:
        words = block.split()
        if abs(float(words[1]) - time_ns * 1e-9) < 1e-15:
            words[1 + names.index(vector)] = f"{value:.15e}"
        out.append(f" {words[0]}\t{words[1]}\n" + "".join(f"\t{w}\n" for w in words[2:]))
    return head + "Values:\n" + "".join(out)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

class ModelTest(unittest.TestCase):
    def test_thresholds_from_alpha_and_supply(self):
        limits = post.thresholds(0.92, 1.8)
        self.assertAlmostEqual(limits.program, 0.9 * 0.92 * 5.0)
        self.assertAlmostEqual(limits.unwritten, 0.92 * 5.0 - 1.8)
        self.assertAlmostEqual(limits.erase, 0.9 * 1.8)

    def test_program_threshold_just_inside_and_just_past(self):
        limits = post.thresholds(0.92, 1.8)
        self.assertEqual(post.map_cell("program", limits.program, 0.0, limits), post.DVTH)
        self.assertIsNone(post.map_cell("program", limits.program - 1e-6, 0.0, limits))

    def test_unwritten_level_just_inside_and_just_past(self):
        limits = post.thresholds(0.92, 1.8)
        for start in (0.0, post.DVTH):
            self.assertEqual(post.map_cell("program", limits.unwritten, start, limits), start)
            self.assertIsNone(post.map_cell("program", limits.unwritten + 1e-6, start, limits))

    def test_erase_threshold_just_inside_and_just_past(self):
        limits = post.thresholds(0.92, 1.8)
        self.assertEqual(post.map_cell("erase", limits.erase, post.DVTH, limits), 0.0)
        self.assertEqual(post.map_cell("erase", limits.erase - 1e-6, post.DVTH, limits), post.DVTH)


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

class LogTest(unittest.TestCase):
    def test_committed_case_is_the_generated_one(self):
        self.assertEqual((CASES / "run_log.txt").read_text(), case_log())

    def test_case_holds_no_error(self):
        log, count, _ = run()
        self.assertEqual(count.errors, 0)
        self.assertEqual(count.words, {3 * k: word for k, word in enumerate(WORDS, 1)})

    def test_program_threshold_in_the_log(self):
        limits = thresholds(("4", "b"))
        # Step 5 programs FF, so cell 4b is written
        _, count, _ = run(log=with_field(case_log(), 5, 4, "b", limits.program + 1e-4))
        self.assertEqual(count.errors, 0)
        _, count, _ = run(log=with_field(case_log(), 5, 4, "b", limits.program - 1e-4))
        self.assertEqual((count.between, count.errors), (1, 1))

    def test_program_threshold_from_the_cell_own_alpha(self):
        limits = thresholds(("r", "b"))
        other = thresholds(("0", "b"))
        value = (limits.program + other.program) / 2
        _, count, _ = run(log=with_field(case_log(), 5, "r", "b", value))
        self.assertEqual(count.errors, 0)
        limits = thresholds(("7", "b"))
        _, count, _ = run(log=with_field(case_log(), 5, 7, "b", limits.program - 1e-5))
        self.assertEqual(count.between, 1)

    def test_unwritten_level_in_the_log(self):
        limits = thresholds(("4", "a"))
        _, count, _ = run(log=with_field(case_log(), 5, 4, "a", limits.unwritten - 1e-4))
        self.assertEqual(count.errors, 0)
        _, count, _ = run(log=with_field(case_log(), 5, 4, "a", limits.unwritten + 1e-4))
        self.assertEqual((count.between, count.errors), (1, 1))

    def test_erase_threshold_in_the_log(self):
        limits = thresholds()
        # Step 4 erases 00, so cell 0a starts programmed and 0b erased
        _, count, _ = run(log=with_field(case_log(), 4, 0, "a", limits.erase + 1e-4))
        self.assertEqual(count.errors, 0)
        _, count, _ = run(log=with_field(case_log(), 4, 0, "a", limits.erase - 1e-4))
        self.assertEqual((count.changed, count.errors), (1, 1))
        _, count, _ = run(log=with_field(case_log(), 4, 0, "b", limits.erase - 1e-4))
        self.assertEqual(count.errors, 0)

    def test_wrong_and_unsettled_q(self):
        _, count, _ = run(log=with_q(case_log(), 6, 3, LOW))
        self.assertEqual((count.q_wrong, count.errors), (1, 1))
        self.assertEqual(count.words[6], 0xF7)
        _, count, _ = run(log=with_q(case_log(), 3, 0, 0.1 * VDD - 1e-4))
        self.assertEqual(count.errors, 0)
        _, count, _ = run(log=with_q(case_log(), 3, 0, 0.1 * VDD + 1e-4))
        self.assertEqual(count.errors, 1)
        _, count, _ = run(log=with_q(case_log(), 6, 0, 0.9 * VDD + 1e-4))
        self.assertEqual(count.errors, 0)
        _, count, _ = run(log=with_q(case_log(), 6, 0, 0.9 * VDD - 1e-4))
        self.assertEqual(count.errors, 1)

    def test_failed_measure_fails(self):
        # ngspice echoes a failed measure as nothing
        text = case_log().replace(f"cell 2 0 a {WRITTEN} 0 0.1", "cell 2 0 a  0 0.1")
        with self.assertRaisesRegex(post.PostError, "not a cell record"):
            run(log=text)

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(post.PostError, "not a cell record"):
            run(log=with_field(case_log(), 2, 1, "b", "nan"))
        text = case_log().replace("q 6 2 1.8003", "q 6 2 1.8003 V")
        with self.assertRaisesRegex(post.PostError, "not a q record"):
            run(log=text)

    def test_missing_records_fail(self):
        cases = {
            "no field of cell 5b": without(case_log(), f"cell 8 5 b {WRITTEN} 0 0.1"),
            "no Q7": without(case_log(), "q 9 7 1.8003"),
            "no alpha of cell ra": without(case_log(), "alpha r a 0.918"),
            "before 'pattern done'": without(case_log(), "pattern done"),
            "no supply voltage": without(case_log(), f"vdd {VDD}"),
            "no stress window": without(case_log(), "window 11 stress.raw 1e-09 2e-09"),
        }
        for reason, text in cases.items():
            with self.subTest(reason), self.assertRaisesRegex(post.PostError, reason):
                run(log=text)

    def test_broken_sequence_fails(self):
        text = case_log().replace("restore 12 0 255", "restore 12 85 255")
        with self.assertRaisesRegex(post.PostError, "restores 55, but 00 was programmed"):
            run(log=text)
        text = case_log().replace("cell 4 0 a 1.87 0.1 0", "cell 4 0 a 1.87 0 0")
        with self.assertRaisesRegex(post.PostError, "starts at 0.0, but step 2 left 0.1"):
            run(log=text)
        with self.assertRaisesRegex(post.PostError, "pattern AA is never stored"):
            run(log=case_log((0x00, 0xFF, 0xFF, 0x00, 0x55, 0xAA, 0x55, 0xAA)))
        with self.assertRaisesRegex(post.PostError, "not pairs of a word and its complement"):
            run(log=case_log((0x00, 0xFF, 0xFF, 0x00, 0x55, 0xAA, 0xAA, 0x54)))

    def test_garbled_log_exits_nonzero_without_figures(self):
        text = case_log().replace("cell 2 0 a 4.5 0 0.1", "cell 2 0 a four 0 0.1")
        with Folder(log=text) as folder:
            done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
            self.assertEqual(done.returncode, 1)
            self.assertIn("not a cell record", done.stderr)
            self.assertNotIn("errors =", done.stdout)
            self.assertNotIn("v_thin_max =", done.stdout)
            self.assertTrue((folder / "stress.raw").is_file())

    def test_steps_file(self):
        with Folder() as folder:
            done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("errors = 0\n", done.stdout)
            self.assertIn("q_18 = 170\n", done.stdout)
            lines = [l for l in (folder / post.STEPS_FILE).read_text().splitlines() if not l.startswith("#")]
            self.assertEqual(lines[:8], ["power", "erase 1 00", "power", "program 2 00", "power", "restore 3 ff 00",
                                         "erase 4 ff", "power"])
            self.assertEqual(lines[-1], "restore 24 aa 55")
            self.assertFalse((folder / "stress.raw").exists())


# ------------------------------------------------------------------------------
# Thin-oxide stress
# ------------------------------------------------------------------------------

class StressTest(unittest.TestCase):
    def test_case_peaks(self):
        _, _, worst = run()
        self.assertAlmostEqual(worst["restore"].volts, 1.9)
        self.assertAlmostEqual(worst["program"].volts, 1.95)
        self.assertAlmostEqual(worst["erase"].volts, 1.97)
        self.assertEqual((worst["program"].device, worst["erase"].device), ("X0", "X1"))

    def test_binary_raw_gives_the_same_peaks(self):
        _, _, worst = run(raw=binary((CASES / "stress_raw.txt").read_text()))
        self.assertAlmostEqual(worst["erase"].volts, 1.97)
        self.assertAlmostEqual(worst["program"].volts, 1.95)

    def test_just_inside_and_just_past_the_limit(self):
        with Folder(raw=raw_with(2.5, "v(xdut.sa0)", -0.1801)) as folder:
            done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
        self.assertIn("v_thin_max = 1.9801\n", done.stdout)
        _, _, worst = run(raw=raw_with(2.5, "v(xdut.sa0)", -0.1799))
        self.assertAlmostEqual(worst["erase"].volts, 1.9799)

    def test_greatest_in_both_orders(self):
        # Across kinds: the program peak above the erase peak, and below it
        _, _, worst = run(raw=raw_with(1.5, "v(xdut.da0)", -0.2))
        self.assertEqual(max(worst.values(), key=lambda s: s.volts).device, "X0")
        _, _, worst = run()
        self.assertEqual(max(worst.values(), key=lambda s: s.volts).device, "X1")
        # Within one window: X0 under and over X1
        _, _, worst = run(raw=raw_with(2.5, "v(xdut.da0)", -0.16))
        self.assertEqual((worst["erase"].device, round(worst["erase"].volts, 6)), ("X1", 1.97))
        _, _, worst = run(raw=raw_with(2.5, "v(xdut.da0)", -0.18))
        self.assertEqual((worst["erase"].device, round(worst["erase"].volts, 6)), ("X0", 1.98))

    def test_body_terminal_counts(self):
        # X1's body is VDD, and sa0 at -0.17 V stands 1.97 V under it
        _, _, worst = run(raw=raw_with(2.5, "v(xdut.sg_b)", 0.0))
        self.assertAlmostEqual(worst["erase"].volts, 1.97)
        self.assertEqual(set(worst["erase"].nets), {"sa0", "VDD"})

    def test_missing_and_garbled_inputs_fail(self):
        text = (CASES / "stress_raw.txt").read_text()
        cases = {
            "stress.raw holds no v\\(xdut.sg_b\\)": dict(raw=text.replace("v(xdut.sg_b)", "v(xdut.other)")),
            "bytes of data": dict(raw=binary(text)[:-8]),
            "values, not": dict(raw=text.rsplit("\n", 2)[0] + "\n"),
            "not a number": dict(raw=text.replace("-1.700000000000000e-01", "-1.7e-01x")),
            "neither a thin nor a thick device": dict(cells=(CASES / "cells.spice").read_text().replace(
                "sky130_fd_pr__nfet_01v8 ", "nokit_nfet ")),
            "holds no subcircuit nvreg8": dict(cells="* empty\n"),
        }
        for reason, change in cases.items():
            with self.subTest(reason), self.assertRaisesRegex(post.PostError, reason):
                run(**change)

    def test_missing_files_fail(self):
        for name in ("stress.raw", "cells.spice", "run.sp", "run.log"):
            with self.subTest(name), Folder() as folder:
                (folder / name).unlink()
                with self.assertRaisesRegex(post.PostError, "is missing"):
                    post.run(folder, keep=True)

    def test_window_without_points_fails(self):
        text = case_log().replace("window 0 stress.raw 0 1e-09", "window 0 stress.raw 5e-09 6e-09")
        with self.assertRaisesRegex(post.PostError, "holds no point"):
            run(log=text)


def write_cases():
    (CASES / "run_log.txt").write_text(case_log())


if __name__ == "__main__":
    if sys.argv[1:] == ["--write-cases"]:
        write_cases()
    else:
        unittest.main()
