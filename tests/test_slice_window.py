#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_slice_window.py : log reader and table of scripts/slice_window.py
# ------------------------------------------------------------------------------
#
# Fed with captured ngspice text; no simulation runs here.

import importlib.util
import subprocess
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("slice_window", ROOT / "scripts" / "slice_window.py")
slice_window = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(slice_window)

# Trimmed from a run of benches/slice_restore.sp at sf_cold, CG 1.5 V
LOG = """
Note: Compatibility modes selected: hs a
Circuit: slice restore: differential at sae, restored q and read window of nvslice
No. of Data Rows : 438
alpha_a = 0.920491
alpha_b = 0.92034
vdd_now             =  1.710000e+00
Reset re-loads circuit slice restore: differential at sae, restored q and read window of nvslice
v0a = -0
v0b = -0.092034
diff_pre            =  2.686971e-02
t_rise              =  1.730095e-09
t_drop              =  2.719481e-09
open_1 = 1
t_open_ns_1 = 0.030095
t_close_ns_1 = 1.01948
t_fall_ns_1 = 0.160553
t_sae_ns_1 = 0.05683
diff_sae_mv_1 = 68.2071
q_1 = 1.70985
v0a = -0.0920491
v0b = -0
open_2 = 1
t_open_ns_2 = 0.02791
t_close_ns_2 = 1.11661
t_fall_ns_2 = 0.158584
t_sae_ns_2 = 0.056335
diff_sae_mv_2 = 71.8347
q_2 = 0.000868913
errors = 0
Note: Simulation executed from .control section
"""


def edited(old, new):
    assert old in LOG, old
    return LOG.replace(old, new)


def read(text):
    with tempfile.TemporaryDirectory() as folder:
        log = Path(folder) / "run.log"
        log.write_text(text)
        return slice_window.read_point(log, "sf_cold", "1.5")


class ReadPoint(unittest.TestCase):
    def test_good_log(self):
        one, zero = read(LOG)
        self.assertEqual((one["bit"], one["read"]), ("1", "1"))
        self.assertEqual((zero["bit"], zero["read"]), ("0", "0"))
        self.assertAlmostEqual(one["t_close_ns"], 1.01948)
        self.assertAlmostEqual(zero["diff_sae_mv"], 71.8347)

    def test_every_measure_missing_fails(self):
        names = [f"{name}_{order}" for order in (1, 2) for name in ("open",) + slice_window.ALWAYS + slice_window.WINDOW]
        for name in names + ["alpha_a", "vdd_now", "errors"]:
            lines = [line for line in LOG.splitlines() if not line.strip().startswith(name + " ")]
            self.assertNotEqual(len(lines), len(LOG.splitlines()), name)
            with self.assertRaises(slice_window.TableError, msg=name):
                read("\n".join(lines))

    def test_garbled_value_fails(self):
        with self.assertRaises(slice_window.TableError):
            read(edited("q_2 = 0.000868913", "q_2 = 0.000868913x"))
        with self.assertRaises(slice_window.TableError):
            read(edited("t_close_ns_1 = 1.01948", "t_close_ns_1 = nan"))
        with self.assertRaises(slice_window.TableError):
            read(edited("open_2 = 1", "open_2 = 0.5"))

    def test_ngspice_error_fails(self):
        bad = edited("errors = 0", "Error: measure  t_rise  when(WHEN) : out of interval\nerrors = 0")
        with self.assertRaises(slice_window.TableError):
            read(bad)
        with self.assertRaises(slice_window.TableError):
            read(edited("No. of Data Rows : 438", "doAnalyses: TRAN:  Timestep too small"))

    def test_cut_log_fails(self):
        with self.assertRaises(slice_window.TableError):
            read(LOG[: LOG.index("errors = 0")])
        with self.assertRaises(slice_window.TableError):
            read("")

    def test_missing_file_fails(self):
        with self.assertRaises(slice_window.TableError):
            slice_window.read_point(Path("/nonexistent/run.log"), "tt", "1.4")

    def test_closed_window(self):
        text = edited("open_2 = 1\nt_open_ns_2 = 0.02791\nt_close_ns_2 = 1.11661\n", "open_2 = 0\n")
        _, zero = read(text)
        self.assertIsNone(zero["t_open_ns"])
        self.assertIsNone(zero["t_close_ns"])
        stray = edited("open_2 = 1\nt_open_ns_2 = 0.02791\n", "open_2 = 0\nt_open_ns_2 = 0.02791\n")
        with self.assertRaises(slice_window.TableError):
            read(stray)

    def test_window_inverted_or_negative_fails(self):
        with self.assertRaises(slice_window.TableError):
            read(edited("t_open_ns_1 = 0.030095", "t_open_ns_1 = 1.02"))
        with self.assertRaises(slice_window.TableError):
            read(edited("t_open_ns_2 = 0.02791", "t_open_ns_2 = -0.01"))
        one, _ = read(edited("t_open_ns_1 = 0.030095", "t_open_ns_1 = 1.01948"))
        self.assertEqual(one["t_open_ns"], one["t_close_ns"])

    def test_wrong_restore_each_order(self):
        one, _ = read(edited("q_1 = 1.70985", "q_1 = 0.85").replace("errors = 0", "errors = 1"))
        self.assertEqual(one["read"], "0")
        _, zero = read(edited("q_2 = 0.000868913", "q_2 = 0.86").replace("errors = 0", "errors = 1"))
        self.assertEqual(zero["read"], "1")
        one, zero = read(edited("q_1 = 1.70985", "q_1 = 0.86"))
        self.assertEqual(one["read"], "1")

    def test_errors_disagreeing_with_q_fails(self):
        with self.assertRaises(slice_window.TableError):
            read(LOG.replace("errors = 0", "errors = 1"))
        with self.assertRaises(slice_window.TableError):
            read(edited("q_1 = 1.70985", "q_1 = 0.1"))

    def test_repeated_name_keeps_the_last(self):
        one, _ = read(edited("q_1 = 1.70985", "q_1 = 0.1\nq_1 = 1.70985"))
        self.assertEqual(one["read"], "1")


class Table(unittest.TestCase):
    def test_rows_and_run(self):
        one, zero = read(LOG)
        zero.update(t_open_ns=None, t_close_ns=None, read="1")
        text = slice_window.table([("sf_cold", "1.5", [one, zero])], "signoff sim X, commit abc1234")
        self.assertTrue(text.startswith(".. Generated by scripts/slice_window.py from signoff sim X, commit abc1234"))
        self.assertIn(".. list-table::", text)
        self.assertEqual(text.count("   * - "), 3)
        self.assertIn("     - 1.02\n", text)
        self.assertIn("     - closed\n", text)
        self.assertIn("     - 1 (wrong)\n", text)
        self.assertIn("     - 68\n", text)


class Points(unittest.TestCase):
    def test_corners_of_the_limits(self):
        names = slice_window.corners()
        self.assertEqual(names[0], "tt")
        self.assertEqual(len(names), 7)
        self.assertEqual(len(slice_window.points(names)), 21)

    def test_corners_missing_or_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "limits.toml"
            with self.assertRaises(slice_window.TableError):
                slice_window.corners(path)
            path.write_text("kind = \"analog\"\n")
            with self.assertRaises(slice_window.TableError):
                slice_window.corners(path)
            path.write_text("[[corner]\nname = \"tt\"\n")
            with self.assertRaises(slice_window.TableError):
                slice_window.corners(path)


class Main(unittest.TestCase):
    def test_missing_point_fails_and_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            logs = Path(folder) / "logs"
            for corner in slice_window.corners():
                for vcg in slice_window.CG_LEVELS:
                    if (corner, vcg) != ("fs_hot", "1.5"):
                        (logs / f"{corner}_vcg_{vcg}").mkdir(parents=True)
                        (logs / f"{corner}_vcg_{vcg}" / "run.log").write_text(LOG)
            table = Path(folder) / "window.rst"
            self.assertEqual(slice_window.main(["--logs", str(logs), "--table", str(table)]), 1)
            self.assertFalse(table.exists())
            (logs / "fs_hot_vcg_1.5").mkdir()
            (logs / "fs_hot_vcg_1.5" / "run.log").write_text(LOG)
            self.assertEqual(slice_window.main(["--logs", str(logs), "--table", str(table)]), 0)
            self.assertEqual(table.read_text().count("   * - "), 43)

    def test_failed_signoff_run_fails(self):
        failed = subprocess.CompletedProcess([], 1, stdout="", stderr="SIGNOFF ERROR: no such bench\n")
        with mock.patch.object(slice_window.subprocess, "run", return_value=failed):
            with self.assertRaises(slice_window.TableError):
                slice_window.simulate(slice_window.OUT)
        with mock.patch.object(slice_window.subprocess, "run", side_effect=subprocess.TimeoutExpired("signoff", 1)):
            with self.assertRaises(slice_window.TableError):
                slice_window.simulate(slice_window.OUT)


if __name__ == "__main__":
    unittest.main()
