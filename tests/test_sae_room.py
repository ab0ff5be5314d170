#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_sae_room.py : SAE edge against the slice window, scripts/sae_room.py
# ------------------------------------------------------------------------------
#
# Fed with a trimmed restore log of the extracted register at tt (SAE 3.556 ns
# after the read start in both orders) and small window tables; no
# simulation runs here.

import importlib.util
import io
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("sae_room", ROOT / "scripts" / "sae_room.py")
sae_room = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sae_room)

LOG = (ROOT / "tests" / "cases" / "sae_room" / "restore_tt.txt").read_text()
EDGE = 3.55616
HEADER = ("Corner", "CG (V)", "Stored", "Window opens (ns)", "Window closes (ns)", "Bitline peak after PRE_B (V)",
          "SAE (ns)", "Differential at SAE (mV)", "Bitline drop after SAE (mV)", "Latch decides after SAE (ns)",
          "Restored")


def window_table(rows):
    """rows: (corner, vcg, stored, opens, closes)"""
    lines = [".. Generated for a test", "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append(f"   * - {HEADER[0]}")
    lines.extend(f"     - {cell}" for cell in HEADER[1:])
    for corner, vcg, stored, opens, closes in rows:
        cells = (corner, vcg, stored, opens, closes, "1.865", "2.46", "182", "75", "0.52", stored)
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines) + "\n"


def full_window(opens="0.77", closes="8.90"):
    return window_table([("tt", vcg, stored, opens, closes) for vcg in ("1.3", "1.4", "1.5") for stored in "10"])


class Tree:
    """A limits file with tt alone, the window table and three restore logs."""

    def __init__(self, window=None, logs=None):
        self.dir = tempfile.TemporaryDirectory()
        root = Path(self.dir.name)
        (root / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
        (root / "window.rst").write_text(full_window() if window is None else window)
        logs = {"tt": LOG, "tt_vcg_1.3": LOG, "tt_vcg_1.5": LOG} if logs is None else logs
        for name, text in logs.items():
            (root / "logs" / name).mkdir(parents=True)
            (root / "logs" / name / "run.log").write_text(text)
        self.root = root

    def run(self):
        args = ["--logs", str(self.root / "logs"), "--window", str(self.root / "window.rst"),
                "--limits", str(self.root / "limits.toml"), "--table", str(self.root / "room.rst")]
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = sae_room.main(args)
        return status, out.getvalue(), err.getvalue()

    def close(self):
        self.dir.cleanup()


class Window(unittest.TestCase):
    def test_latest_opening_and_earliest_closing_over_both_stored_values(self):
        for rows in ([("tt", "1.4", "1", "0.80", "8.90"), ("tt", "1.4", "0", "0.77", "8.95")],
                     [("tt", "1.4", "1", "0.77", "8.95"), ("tt", "1.4", "0", "0.80", "8.90")]):
            windows = sae_room.parse_window(window_table(rows), "case")
            self.assertEqual(windows[("tt", "1.4")], (0.80, 8.90))

    def test_a_missing_stored_value_fails(self):
        with self.assertRaises(sae_room.RoomError):
            sae_room.parse_window(window_table([("tt", "1.4", "1", "0.77", "8.90")]), "case")

    def test_a_window_that_is_no_number_fails(self):
        rows = [("tt", "1.4", "1", "n/a", "8.90"), ("tt", "1.4", "0", "0.77", "8.90")]
        with self.assertRaises(sae_room.RoomError):
            sae_room.parse_window(window_table(rows), "case")

    def test_a_shut_window_fails(self):
        rows = [("tt", "1.4", "1", "8.90", "0.77"), ("tt", "1.4", "0", "0.77", "8.90")]
        with self.assertRaises(sae_room.RoomError):
            sae_room.parse_window(window_table(rows), "case")

    def test_another_table_fails(self):
        with self.assertRaises(sae_room.RoomError):
            sae_room.parse_window(window_table([]).replace("Window opens (ns)", "Opens"), "case")
        with self.assertRaises(sae_room.RoomError):
            sae_room.parse_window("no table here\n", "case")


class Log(unittest.TestCase):
    def test_both_orders_are_read(self):
        self.assertEqual(sae_room.parse_log(LOG, "case"), [3.55616, 3.55615])

    def test_a_missing_order_fails(self):
        text = "\n".join(line for line in LOG.splitlines() if not line.startswith("t_sae_read_ns_2"))
        with self.assertRaises(sae_room.RoomError):
            sae_room.parse_log(text, "case")

    def test_an_unfinished_run_fails(self):
        text = "\n".join(line for line in LOG.splitlines() if not line.startswith("errors"))
        with self.assertRaises(sae_room.RoomError):
            sae_room.parse_log(text, "case")

    def test_a_simulator_error_fails(self):
        with self.assertRaises(sae_room.RoomError):
            sae_room.parse_log(LOG + "doAnalyses: TRAN:  Timestep too small\n", "case")

    def test_a_value_that_is_no_number_fails(self):
        with self.assertRaises(sae_room.RoomError):
            sae_room.parse_log(LOG.replace("t_sae_read_ns_1 = 3.55616", "t_sae_read_ns_1 = nan"), "case")


class Room(unittest.TestCase):
    def test_least_room_over_unequal_orders_in_both_orders(self):
        for edges in ([3.0, 4.0], [4.0, 3.0]):
            early, late = sae_room.room(edges, (1.0, 6.0))
            self.assertAlmostEqual(early, 3.0 - 1.025)
            self.assertAlmostEqual(late, 6.025 - 4.0)

    def test_the_register_at_tt_is_inside(self):
        tree = Tree()
        try:
            status, out, err = tree.run()
            self.assertEqual(status, 0, err)
            self.assertIn("inside the slice window at 3 points", out)
            text = (tree.root / "room.rst").read_text()
            self.assertIn("2.76", text)
            self.assertIn("5.37", text)
        finally:
            tree.close()

    def test_just_past_the_opening_fails(self):
        opens = f"{EDGE - sae_room.SLICE_EDGE_NS + 0.001:.5f}"
        tree = Tree(window=full_window(opens=opens))
        try:
            status, _, err = tree.run()
            self.assertEqual(status, 1)
            self.assertIn("outside the slice window", err)
        finally:
            tree.close()

    def test_just_inside_the_opening_passes(self):
        opens = f"{EDGE - sae_room.SLICE_EDGE_NS - 0.001:.5f}"
        tree = Tree(window=full_window(opens=opens))
        try:
            self.assertEqual(tree.run()[0], 0)
        finally:
            tree.close()

    def test_just_past_the_closing_fails(self):
        closes = f"{EDGE - sae_room.SLICE_EDGE_NS - 0.001:.5f}"
        tree = Tree(window=full_window(opens="0.5", closes=closes))
        try:
            status, _, err = tree.run()
            self.assertEqual(status, 1)
            self.assertIn("outside the slice window", err)
        finally:
            tree.close()

    def test_just_inside_the_closing_passes(self):
        closes = f"{EDGE - sae_room.SLICE_EDGE_NS + 0.001:.5f}"
        tree = Tree(window=full_window(opens="0.5", closes=closes))
        try:
            self.assertEqual(tree.run()[0], 0)
        finally:
            tree.close()

    def test_a_missing_log_fails(self):
        tree = Tree(logs={"tt": LOG, "tt_vcg_1.3": LOG})
        try:
            status, _, err = tree.run()
            self.assertEqual(status, 1)
            self.assertIn("tt_vcg_1.5", err)
        finally:
            tree.close()

    def test_a_corner_missing_from_the_window_table_fails(self):
        rows = [("tt", vcg, stored, "0.77", "8.90") for vcg in ("1.3", "1.4") for stored in "10"]
        tree = Tree(window=window_table(rows))
        try:
            status, _, err = tree.run()
            self.assertEqual(status, 1)
            self.assertIn("no row for tt at CG 1.5", err)
        finally:
            tree.close()


if __name__ == "__main__":
    unittest.main()
