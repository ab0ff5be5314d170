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
Circuit: * run at sf, 1.71 v, -40 c
No. of Data Rows : 438
alpha_a = 0.920689
alpha_b = 0.920671
vdd_now             =  1.710000e+00
Reset re-loads circuit * run at sf, 1.71 v, -40 c
v0a = -0
v0b = -0.0920671
diff_pre            =  4.266671e-02
t_rise              =  1.753239e-09
t_drop              =  4.352344e-09
open_1 = 1
t_open_ns_1 = 0.053239
t_close_ns_1 = 2.65234
v_pre_peak_1 = 1.29647
t_sae_ns_1 = 0.268718
diff_sae_mv_1 = 75.9921
kick_sae_mv_1 = 62.35
decided_1 = 1
t_decide_ns_1 = 0.330361
q_1 = 1.70973
q_hold_1 = 1.70992
v0a = -0.0920689
v0b = -0
open_2 = 1
t_open_ns_2 = 0.161387
t_close_ns_2 = 2.6326
v_pre_peak_2 = 1.29006
t_sae_ns_2 = 0.279914
diff_sae_mv_2 = 64.2712
kick_sae_mv_2 = 62.248
decided_2 = 1
t_decide_ns_2 = 0.358335
q_2 = -0.000212089
q_hold_2 = 1.61943E-05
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
        self.assertEqual((one["bit"], one["read"], one["held"], one["wrong"]), ("1", "1", "1", False))
        self.assertEqual((zero["bit"], zero["read"], zero["held"], zero["wrong"]), ("0", "0", "0", False))
        self.assertAlmostEqual(one["t_close_ns"], 2.65234)
        self.assertAlmostEqual(zero["diff_sae_mv"], 64.2712)
        self.assertAlmostEqual(zero["t_decide_ns"], 0.358335)
        self.assertAlmostEqual(zero["q_hold"], 1.61943e-05)

    def test_every_measure_missing_fails(self):
        printed = slice_window.ALWAYS + tuple(slice_window.FLAGGED) + sum(slice_window.FLAGGED.values(), ())
        names = [f"{name}_{order}" for order in (1, 2) for name in printed]
        for name in names + ["alpha_a", "alpha_b", "vdd_now", "errors"]:
            lines = [line for line in LOG.splitlines() if not line.strip().startswith(name + " ")]
            self.assertNotEqual(len(lines), len(LOG.splitlines()), name)
            with self.assertRaises(slice_window.TableError, msg=name):
                read("\n".join(lines))

    def test_garbled_value_fails(self):
        for old, new in [
            ("q_2 = -0.000212089", "q_2 = -0.000212089x"),
            ("t_close_ns_1 = 2.65234", "t_close_ns_1 = nan"),
            ("kick_sae_mv_2 = 62.248", "kick_sae_mv_2 = inf"),
            ("open_2 = 1", "open_2 = 0.5"),
            ("decided_1 = 1", "decided_1 = 2"),
            ("vdd_now             =  1.710000e+00", "vdd_now             =  0"),
        ]:
            with self.assertRaises(slice_window.TableError, msg=new):
                read(edited(old, new))

    def test_ngspice_error_fails(self):
        bad = edited("errors = 0", "Error: measure  t_rise  when(WHEN) : out of interval\nerrors = 0")
        with self.assertRaises(slice_window.TableError):
            read(bad)
        with self.assertRaises(slice_window.TableError):
            read(edited("No. of Data Rows : 438", "doAnalyses: TRAN:  Timestep too small"))
        with self.assertRaises(slice_window.TableError):
            read(edited("decided_2 = 1", " meas tran t_split when split=0.855 rise=1 failed!\ndecided_2 = 1"))

    def test_cut_log_fails(self):
        with self.assertRaises(slice_window.TableError):
            read(LOG[: LOG.index("errors = 0")])
        with self.assertRaises(slice_window.TableError):
            read("")

    def test_missing_file_fails(self):
        with self.assertRaises(slice_window.TableError):
            slice_window.read_point(Path("/nonexistent/run.log"), "tt", "1.4")

    def test_closed_window(self):
        _, zero = read(edited("open_2 = 1\nt_open_ns_2 = 0.161387\nt_close_ns_2 = 2.6326\n", "open_2 = 0\n"))
        self.assertIsNone(zero["t_open_ns"])
        self.assertIsNone(zero["t_close_ns"])
        with self.assertRaises(slice_window.TableError):
            read(edited("open_2 = 1\nt_open_ns_2 = 0.161387\n", "open_2 = 0\nt_open_ns_2 = 0.161387\n"))

    def test_window_inverted_or_negative_fails(self):
        with self.assertRaises(slice_window.TableError):
            read(edited("t_open_ns_1 = 0.053239", "t_open_ns_1 = 2.66"))
        with self.assertRaises(slice_window.TableError):
            read(edited("t_open_ns_2 = 0.161387", "t_open_ns_2 = -0.01"))
        one, _ = read(edited("t_open_ns_1 = 0.053239", "t_open_ns_1 = 2.65234"))
        self.assertEqual(one["t_open_ns"], one["t_close_ns"])

    def test_latch_that_never_decides(self):
        _, zero = read(edited("decided_2 = 1\nt_decide_ns_2 = 0.358335\n", "decided_2 = 0\n"))
        self.assertIsNone(zero["t_decide_ns"])
        with self.assertRaises(slice_window.TableError):
            read(edited("decided_2 = 1\n", "decided_2 = 0\n"))
        for value in ("0", "-0.01"):
            with self.assertRaises(slice_window.TableError, msg=value):
                read(edited("t_decide_ns_1 = 0.330361", f"t_decide_ns_1 = {value}"))
        one, _ = read(edited("t_decide_ns_1 = 0.330361", "t_decide_ns_1 = 0.001"))
        self.assertAlmostEqual(one["t_decide_ns"], 0.001)

    def test_settled_q_limits_each_order(self):
        # VDD 1.71 V: Q after CAP settles above 1.539 V or below 0.171 V
        one, _ = read(edited("q_1 = 1.70973", "q_1 = 1.540"))
        self.assertEqual((one["read"], one["wrong"]), ("1", False))
        one, _ = read(edited("q_1 = 1.70973", "q_1 = 1.538").replace("errors = 0", "errors = 1"))
        self.assertEqual((one["read"], one["wrong"]), (None, True))
        _, zero = read(edited("q_2 = -0.000212089", "q_2 = 0.170"))
        self.assertEqual((zero["read"], zero["wrong"]), ("0", False))
        _, zero = read(edited("q_2 = -0.000212089", "q_2 = 0.172").replace("errors = 0", "errors = 1"))
        self.assertEqual((zero["read"], zero["wrong"]), (None, True))

    def test_wrong_restore_each_order(self):
        one, zero = read(edited("q_1 = 1.70973", "q_1 = 0.01").replace("errors = 0", "errors = 1"))
        self.assertEqual((one["read"], one["wrong"], zero["wrong"]), ("0", True, False))
        one, zero = read(edited("q_2 = -0.000212089", "q_2 = 1.70").replace("errors = 0", "errors = 1"))
        self.assertEqual((zero["read"], zero["wrong"], one["wrong"]), ("1", True, False))
        both = edited("q_1 = 1.70973", "q_1 = 0.01").replace("q_2 = -0.000212089", "q_2 = 1.70")
        one, zero = read(both.replace("errors = 0", "errors = 2"))
        self.assertTrue(one["wrong"] and zero["wrong"])

    def test_q_lost_in_the_second_precharge_each_order(self):
        # Held Q is judged at half of VDD, 0.855 V
        one, _ = read(edited("q_hold_1 = 1.70992", "q_hold_1 = 0.86"))
        self.assertEqual((one["held"], one["wrong"]), ("1", False))
        one, _ = read(edited("q_hold_1 = 1.70992", "q_hold_1 = 0.85").replace("errors = 0", "errors = 1"))
        self.assertEqual((one["held"], one["wrong"]), ("0", True))
        _, zero = read(edited("q_hold_2 = 1.61943E-05", "q_hold_2 = 0.85"))
        self.assertEqual((zero["held"], zero["wrong"]), ("0", False))
        _, zero = read(edited("q_hold_2 = 1.61943E-05", "q_hold_2 = 0.86").replace("errors = 0", "errors = 1"))
        self.assertEqual((zero["held"], zero["wrong"]), ("1", True))

    def test_errors_disagreeing_with_q_fails(self):
        with self.assertRaises(slice_window.TableError):
            read(LOG.replace("errors = 0", "errors = 1"))
        with self.assertRaises(slice_window.TableError):
            read(edited("q_1 = 1.70973", "q_1 = 0.1"))
        with self.assertRaises(slice_window.TableError):
            read(edited("q_hold_2 = 1.61943E-05", "q_hold_2 = 1.7"))

    def test_repeated_name_keeps_the_last(self):
        one, _ = read(edited("q_1 = 1.70973", "q_1 = 0.1\nq_1 = 1.70973"))
        self.assertEqual(one["read"], "1")


class Table(unittest.TestCase):
    def test_rows_and_run(self):
        one, zero = read(LOG)
        zero.update(t_open_ns=None, t_close_ns=None, t_decide_ns=None, read=None, held="1", wrong=True)
        text = slice_window.table([("sf_cold", "1.5", [one, zero])], "signoff sim X (Extracted netlists), commit abc1234")
        self.assertTrue(text.startswith(".. Generated by scripts/slice_window.py from signoff sim X (Extracted netlists), commit abc1234"))
        self.assertIn(".. list-table::", text)
        self.assertEqual(text.count("   * - "), 3)
        self.assertIn("     - 2.65\n", text)
        self.assertIn("     - 1.296\n", text)
        self.assertIn("     - none\n", text)
        self.assertIn("     - never\n", text)
        self.assertIn("     - 0.33\n", text)
        self.assertIn("     - unsettled, held 1 (wrong)\n", text)
        self.assertIn("     - 76\n", text)
        header = text.split("   * - sf_cold")[0].count("     - ")
        self.assertEqual(header + 1, len(text.split("   * - sf_cold")[1].split("   * - ")[0].split("     - ")))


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

    def test_run_names_its_netlists_and_config(self):
        closing = "row x, met\nNot a sign-off. Extracted netlists; runs in build/slice_window/spec\n"
        done = subprocess.CompletedProcess([], 0, stdout=closing, stderr="")
        with mock.patch.object(slice_window.subprocess, "run", return_value=done) as run:
            folder, text = slice_window.simulate(slice_window.OUT, "build/other.toml")
        command = run.call_args.args[0]
        self.assertEqual(command[:3], ["signoff", "sim", "-j"])
        self.assertIn("build/other.toml", command)
        self.assertEqual(command[-2:], ["--at", "vcg=1.3,1.4,1.5"])
        self.assertEqual(folder, slice_window.ROOT / slice_window.OUT / "spec" / "slice_restore")
        self.assertTrue(text.endswith("(Extracted netlists)"))
        schematic = "Not a sign-off. Schematic of nvslice; runs in build/slice_window/spec"
        self.assertEqual(slice_window.signoff_sim.netlists(schematic, "x"), "Schematic of nvslice")

    def test_run_without_its_closing_line_fails(self):
        for stdout in ("", "row x, met\n", "Not a sign-off, runs in build/slice_window/spec\n"):
            done = subprocess.CompletedProcess([], 0, stdout=stdout, stderr="")
            with mock.patch.object(slice_window.subprocess, "run", return_value=done):
                with self.assertRaises(slice_window.TableError, msg=stdout):
                    slice_window.simulate(slice_window.OUT)


if __name__ == "__main__":
    unittest.main()
