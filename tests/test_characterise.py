#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_characterise.py : parser and writer of scripts/characterise.py
# ------------------------------------------------------------------------------
#
# Fed with captured ngspice text; no ngspice runs here. Run with
# python3 -m unittest discover -s tests -p 'test_characterise.py'.

import importlib.util
import os
import statistics
import tempfile
import time
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("characterise", ROOT / "scripts" / "characterise.py")
characterise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(characterise)
CORNERS = characterise.read_corners(characterise.LIMITS)

# Captured from build/characterise/vth_tt/ngspice.log
VTH_LOG = """
Note: Compatibility modes selected: hs a


Circuit: vth : constant-current threshold voltage, one corner

option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 2001
vth_thick_a         =  7.898643e-01
vth_thick_b         =  7.851230e-01
vth_thick_c         =  7.862548e-01
vth_nmos_a          =  6.800245e-01
vth_nmos_b          =  5.922046e-01
vth_pmos_a          =  7.302825e-01
vth_pmos_b          =  9.086964e-01
fact vth nfet_g5v0d10v5 1 0.8 0.789864
fact vth nfet_g5v0d10v5 0.84 0.8 0.785123
fact vth nfet_g5v0d10v5 1 1 0.786255
fact vth nfet_01v8 1 0.15 0.680025
fact vth nfet_01v8 1 0.5 0.592205
fact vth pfet_01v8 1 0.15 0.730283
fact vth pfet_01v8 1 0.5 0.908696
Note: Simulation executed from .control section 
"""

# Captured from a run at a size without a model bin
REFUSAL_LOG = """
Note: Compatibility modes selected: hs a


Circuit: ioff : off current of the thick-oxide nmos

Error on line 12403 or its substitute:
  m.xoff.msky130_fd_pr__nfet_g5v0d10v5 drain 0 0 0 nhv_model l=    1.500000000000000e-01     w=    1.000000000000000e+00
could not find a valid modelname
    Simulation interrupted due to error!

Error: incomplete or empty netlist
       or no ".plot", ".print", or ".fourier" lines in batch mode;
no simulations run!
"""

# Captured from build/characterise/ioff_pfet_01v8_w0.42_l0.50/ngspice.log
IOFF_LOG = """
Circuit: ioff : off current of the thin-oxide pmos

No. of Data Rows : 1
fact ioff_vds1.70 pfet_01v8 0.42 0.5 1.91771
No. of Data Rows : 1
fact ioff_vds1.89 pfet_01v8 0.42 0.5 2.4991
No. of Data Rows : 1
fact ioff_vds2.08 pfet_01v8 0.42 0.5 3.71708
Note: Simulation executed from .control section
"""

MEAS_FAILURE = " meas dc vth_nmos_b when current_nmos_b=200e-9 failed!"
MEAS_ERROR = "Error: measure  vth_nmos_b  when(WHEN) : out of interval"
GOOD_LINE = "fact vth nfet_01v8 1 0.5 0.592205"


def run_named(name):
    return next(r for r in characterise.plan(CORNERS) if r.name == name)


def read_path_log(run, skip=None):
    """A read_path log holding every fact that the run expects, but the one named `skip`."""
    lines = ["No. of Data Rows : 594"]
    for quantity, device, w, l, _ in run.expected:
        if quantity != skip:
            lines.append(f"fact {quantity} {device} {w:g} {l:g} {1.5 if quantity == 'ion' else 2.25}")
    return "\n".join(lines) + "\n"


def stage_log(run, skip=None):
    """A stage_delay log holding every fact that the run expects, but the (quantity, device) named `skip`."""
    lines = ["No. of Data Rows : 32001"]
    for quantity, device, w, l, _ in run.expected:
        if (quantity, device) != skip:
            lines.append(f"fact {quantity} {device} {w:g} {l:g} {1.25 if quantity.startswith('c') else 150}")
    return "\n".join(lines) + "\n"


def bitline_log(run, skip=None):
    """A bitline_cap log holding every fact that the run expects, but the (quantity, device, W) named `skip`."""
    lines = ["No. of Data Rows : 1"]
    for quantity, device, w, l, _ in run.expected:
        if (quantity, device, w) != skip:
            lines.append(f"fact {quantity} {device} {w:g} {l:g} {32.5 if device == 'bitline_capacitor' else 0.75}")
    return "\n".join(lines) + "\n"


def stack_log(count, levels=None):
    """A stack mismatch log: the FG sweep and `count` instances, each 30 uA/V about 10 uA at 1.3 V, +/- 2 %."""
    levels = characterise.STACK_SWEEP if levels is None else levels
    lines = ["sweep stack_fg read_stack 1 0.8 " + " ".join(f"{v:g}" for v in levels)]
    for k in range(count):
        spread = 1.02 if k % 2 else 0.98
        lines.append("sweep stack_current read_stack 1 0.8 " + " ".join(f"{(10 + 30 * (v - 1.3)) * spread:.9g}" for v in levels))
    return "\n".join(lines) + "\n"


LIMITS_TEXT = characterise.LIMITS.read_text()


def corners_of(text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "limits.toml"
        path.write_text(text)
        return characterise.read_corners(path)


def sample_log(count, w="1", l="0.8"):
    lines = [f"fact vth_sample nfet_g5v0d10v5 {w} {l} {0.79 + 0.001 * (k % 7)}" for k in range(count)]
    return "No. of Data Rows : 1501\n" + "\n".join(lines) + "\n"


def table(rows):
    head = "# generated\nquantity\tdevice\tw_um\tl_um\tcorner\tvalue\tunit\n"
    return head + "".join("\t".join(r) + "\n" for r in rows) + "# Refused by the models (no bin), so left out: none.\n"


class ParseLog(unittest.TestCase):
    def setUp(self):
        self.run = run_named("vth_tt")

    def test_good_sample_passes(self):
        facts = characterise.parse_log(VTH_LOG, 0, self.run)
        self.assertEqual(len(facts), 7)
        self.assertAlmostEqual(facts[0].value, 0.789864)
        self.assertEqual((facts[1].device, facts[1].w_um, facts[1].l_um), ("nfet_g5v0d10v5", 0.84, 0.8))

    def test_error_line_fails(self):
        with self.assertRaisesRegex(characterise.RunError, "out of interval"):
            characterise.parse_log(VTH_LOG + MEAS_ERROR + "\n", 0, self.run)

    def test_failed_measure_fails(self):
        with self.assertRaisesRegex(characterise.RunError, "failed"):
            characterise.parse_log(VTH_LOG + MEAS_FAILURE + "\n", 0, self.run)

    def test_missing_value_fails(self):
        empty_echo = VTH_LOG.replace(GOOD_LINE, "fact vth nfet_01v8 1 0.5 ")
        with self.assertRaises(characterise.RunError):
            characterise.parse_log(empty_echo, 0, self.run)
        dropped = VTH_LOG.replace(GOOD_LINE + "\n", "")
        with self.assertRaisesRegex(characterise.RunError, "0 values of vth of nfet_01v8"):
            characterise.parse_log(dropped, 0, self.run)

    def test_garbled_line_fails(self):
        for garble in ("fact vth nfet_01v8 1 0.5 0.59x2205", "fact vth nfet_01v8 1 0.5 0.592205 V", "fact vth nfet_01v8 1 0.5 nan"):
            with self.subTest(garble=garble), self.assertRaises(characterise.RunError):
                characterise.parse_log(VTH_LOG.replace(GOOD_LINE, garble), 0, self.run)

    def test_crash_fails(self):
        with self.assertRaisesRegex(characterise.RunError, "signal 11"):
            characterise.parse_log(VTH_LOG, -11, self.run)
        with self.assertRaisesRegex(characterise.RunError, "exited with 1"):
            characterise.parse_log(VTH_LOG, 1, self.run)

    def test_duplicate_and_unexpected_fail(self):
        with self.assertRaises(characterise.RunError):
            characterise.parse_log(VTH_LOG + GOOD_LINE + "\n", 0, self.run)
        with self.assertRaisesRegex(characterise.RunError, "unexpected"):
            characterise.parse_log(VTH_LOG + "fact vth nfet_01v8 2 0.5 0.6\n", 0, self.run)

    def test_sign_error_fails(self):
        with self.assertRaisesRegex(characterise.RunError, "not positive"):
            characterise.parse_log(VTH_LOG.replace(GOOD_LINE, "fact vth nfet_01v8 1 0.5 -0.592205"), 0, self.run)

    def test_size_just_past_tolerance_fails(self):
        past = 0.5 + characterise.SIZE_TOLERANCE_UM * 1.1
        within = 0.5 + characterise.SIZE_TOLERANCE_UM * 0.9
        with self.assertRaises(characterise.RunError):
            characterise.parse_log(VTH_LOG.replace(GOOD_LINE, f"fact vth nfet_01v8 1 {past} 0.592205"), 0, self.run)
        characterise.parse_log(VTH_LOG.replace(GOOD_LINE, f"fact vth nfet_01v8 1 {within} 0.592205"), 0, self.run)

    def test_refusal_is_told_apart(self):
        run = run_named("ioff_nfet_g5v0d10v5_w1.00_l0.50")
        with self.assertRaises(characterise.Refused):
            characterise.parse_log(REFUSAL_LOG, 1, run)

    def test_every_drain_level_of_a_size(self):
        run = run_named("ioff_pfet_01v8_w0.42_l0.50")
        facts = characterise.parse_log(IOFF_LOG, 0, run)
        self.assertEqual([f.quantity for f in facts], list(characterise.IOFF_QUANTITIES))
        dropped = IOFF_LOG.replace("fact ioff_vds2.08 pfet_01v8 0.42 0.5 3.71708\n", "")
        with self.assertRaisesRegex(characterise.RunError, "0 values of ioff_vds2.08"):
            characterise.parse_log(dropped, 0, run)

    def test_read_path_at_every_corner(self):
        corners = [r.corner for r in characterise.plan(CORNERS) if r.deck == "read_path.sp"]
        self.assertEqual(corners, list(CORNERS))
        run = run_named("read_path_ss_cold")
        self.assertEqual(len(run.expected), 4 + 33 * 18)
        facts = characterise.parse_log(read_path_log(run), 0, run)
        ion = next(f for f in facts if f.quantity == "ion")
        self.assertEqual((ion.device, ion.value), ("nfet_g5v0d10v5", 1.5))
        self.assertIn(("iread_fg0.700_bl0.20", "read_stack"), [(f.quantity, f.device) for f in facts])
        self.assertIn(("iread_fg1.500_bl1.90", "read_stack"), [(f.quantity, f.device) for f in facts])
        with self.assertRaisesRegex(characterise.RunError, "not positive"):
            characterise.parse_log(read_path_log(run).replace(" 1.5\n", " -1.5\n"), 0, run)

    def test_every_read_point_is_needed(self):
        run = run_named("read_path_tt")
        for skip in ("iread_fg1.225_bl0.90", "tpd_inv", "ion", "tpd_delay", "vm_detect"):
            with self.subTest(skip=skip), self.assertRaisesRegex(characterise.RunError, f"0 values of {skip}"):
                characterise.parse_log(read_path_log(run, skip), 0, run)
        skew = read_path_log(run) + "error: sweep point 17 is not V_FG 1.125, V_BL 0.20\n"
        with self.assertRaisesRegex(characterise.RunError, "sweep point 17"):
            characterise.parse_log(skew, 0, run)

    def test_bitline_cap_at_every_corner(self):
        corners = [r.corner for r in characterise.plan(CORNERS) if r.deck == "bitline_cap.sp"]
        self.assertEqual(corners, list(CORNERS))
        run = run_named("bitline_cap_ff_hot")
        self.assertEqual(len(run.expected), 16 * (4 + len(characterise.SENSE_WIDTHS)))
        facts = characterise.parse_log(bitline_log(run), 0, run)
        self.assertIn(("cbl_drop0.00", "bitline_capacitor", 4.0, 1.0), [(f.quantity, f.device, f.w_um, f.l_um) for f in facts])
        self.assertIn(("cbl_drop1.50", "bitline_sense", 0.55, 0.5), [(f.quantity, f.device, f.w_um, f.l_um) for f in facts])
        self.assertIn(("cbl_drop0.70", "bitline_detect", 3.0, 0.5), [(f.quantity, f.device, f.w_um, f.l_um) for f in facts])
        rows, _ = characterise.reduce([(run, facts)], CORNERS)
        self.assertEqual({r.unit for r in rows}, {"fF"})
        self.assertEqual({r.corner for r in rows}, {"ff_hot"})

    def test_every_bitline_level_is_needed(self):
        run = run_named("bitline_cap_tt")
        for skip in (("cbl_drop1.50", "bitline_sense", 2.0), ("cbl_drop0.00", "bitline_read", 0.42), ("cbl_drop0.60", "bitline_detect", 3.0)):
            with self.subTest(skip=skip), self.assertRaisesRegex(characterise.RunError, f"0 values of {skip[0]} of {skip[1]}"):
                characterise.parse_log(bitline_log(run, skip), 0, run)
        with self.assertRaisesRegex(characterise.RunError, "not positive"):
            characterise.parse_log(bitline_log(run).replace(" 32.5\n", " -32.5\n", 1), 0, run)
        with self.assertRaisesRegex(characterise.RunError, "garbled"):
            characterise.parse_log(bitline_log(run).replace(" 32.5\n", " 32.5 fF\n", 1), 0, run)
        level = bitline_log(run) + "error: the bitline at drop 0.30 does not sit at its level\n"
        with self.assertRaisesRegex(characterise.RunError, "drop 0.30"):
            characterise.parse_log(level, 0, run)

    def test_stage_delay_at_tt_only(self):
        runs = [r for r in characterise.plan(CORNERS) if r.deck == "stage_delay.sp"]
        self.assertEqual([r.corner for r in runs], ["tt"])
        run = runs[0]
        points = len(characterise.STAGE_LOADS) * len(characterise.STAGE_RAMPS)
        self.assertEqual(len(run.expected), 2 * len(characterise.GATE_SIZES) + len(characterise.JUNCTION_SIZES) + 3 * 4 * points)
        facts = characterise.parse_log(stage_log(run), 0, run)
        found = [(f.quantity, f.device, f.w_um, f.l_um) for f in facts]
        self.assertIn(("delay_rise_c300_t10000", "delay_stage", 0.42, 1.0), found)
        self.assertIn(("slew_fall_c1_t20", "detector", 3.0, 0.5), found)
        self.assertIn(("cgate_fall", "pfet_01v8", 1.0, 1.0), found)
        self.assertIn(("cjunction", "nfet_01v8", 1.0, 0.15), found)
        rows, _ = characterise.reduce([(run, facts)], CORNERS)
        self.assertEqual({r.unit for r in rows}, {"ps", "fF/um"})

    def test_every_stage_point_is_needed(self):
        run = run_named("stage_delay_tt")
        for skip in (("delay_fall_c30_t3000", "inverter"), ("slew_rise_c1_t20", "detector"), ("cgate_rise", "nfet_01v8"), ("cjunction", "pfet_01v8")):
            with self.subTest(skip=skip), self.assertRaisesRegex(characterise.RunError, f"0 values of {skip[0]} of {skip[1]}"):
                characterise.parse_log(stage_log(run, skip), 0, run)
        with self.assertRaisesRegex(characterise.RunError, "not positive"):
            characterise.parse_log(stage_log(run).replace(" 150\n", " -150\n", 1), 0, run)
        with self.assertRaisesRegex(characterise.RunError, "failed"):
            characterise.parse_log(stage_log(run) + " meas tran t_rise when v(detector)=0.9 rise=1 failed!\n", 0, run)

    def test_stack_sweeps_counted(self):
        run = run_named("mismatch_read_stack")
        facts = characterise.parse_log(stack_log(characterise.STACK_SAMPLES), 0, run)
        self.assertEqual(len(facts), characterise.STACK_SAMPLES + 1)
        for count in (characterise.STACK_SAMPLES - 1, characterise.STACK_SAMPLES + 1):
            with self.subTest(count=count), self.assertRaises(characterise.RunError):
                characterise.parse_log(stack_log(count), 0, run)

    def test_garbled_sweep_fails(self):
        run = run_named("mismatch_read_stack")
        good = stack_log(characterise.STACK_SAMPLES)
        for garble in ("sweep stack_current read_stack 1 0.8", "sweep stack_current read_stack 1 0.8 10.0 ten 11.0"):
            with self.subTest(garble=garble), self.assertRaises(characterise.RunError):
                characterise.parse_log(good + garble + "\n", 0, run)
        with self.assertRaisesRegex(characterise.RunError, "not positive"):
            characterise.parse_log(good.replace(" 10.2 ", " -10.2 ", 1), 0, run)

    def test_sample_count_is_exact(self):
        run = run_named("mismatch_nfet_g5v0d10v5")
        self.assertEqual(len(characterise.parse_log(sample_log(characterise.SAMPLES), 0, run)), characterise.SAMPLES)
        for count in (characterise.SAMPLES - 1, characterise.SAMPLES + 1):
            with self.subTest(count=count), self.assertRaises(characterise.RunError):
                characterise.parse_log(sample_log(count), 0, run)


class Table(unittest.TestCase):
    def test_reduce_renders_sorted_rows(self):
        vth_run = run_named("vth_tt")
        mismatch_run = run_named("mismatch_nfet_g5v0d10v5")
        refused_run = run_named("ioff_pfet_01v8_hvt_w0.42_l0.35")
        samples = characterise.parse_log(sample_log(characterise.SAMPLES), 0, mismatch_run)
        rows, refused = characterise.reduce(
            [(vth_run, characterise.parse_log(VTH_LOG, 0, vth_run)), (mismatch_run, samples), (refused_run, None)], CORNERS
        )
        self.assertEqual(rows, sorted(rows, key=lambda r: (r.quantity, r.device, r.w_um, r.l_um)))
        sigma = statistics.stdev(f.value for f in samples) * 1e3
        avt = next(r for r in rows if r.quantity == "avt")
        self.assertAlmostEqual(avt.value, sigma * 0.8 ** 0.5)
        self.assertEqual(avt.unit, "mV um")
        self.assertEqual(refused, [("ioff", "pfet_01v8_hvt", 0.42, 0.35)])

        text = characterise.render(rows, refused, "ngspice-45", CORNERS)
        lines = text.splitlines()
        body = lines.index("\t".join(characterise.COLUMNS))
        self.assertTrue(all(line.startswith("#") for line in lines[:body]))
        self.assertIn("do not edit", text)
        self.assertIn("ngspice-45", text)
        self.assertIn("ioff pfet_01v8_hvt W 0.42 L 0.35", text)
        self.assertIn("from signoff/nvreg8.limits.toml", text)
        self.assertIn("sf_cold = sf -40 C 1.71 V", text)
        self.assertIn("Sampling error of a sigma from 400 samples, 1 / sqrt(2 (n - 1)): 3.5 %", text)
        self.assertTrue(all(len(line.split("\t")) == 7 for line in lines[body + 1:]))
        self.assertEqual(characterise.compare(text, text), [])

    def test_value_just_past_tolerance_fails(self):
        committed = table([("vth", "nfet_g5v0d10v5", "1.00", "0.80", "ss_cold", "100.0", "V")])
        past = table([("vth", "nfet_g5v0d10v5", "1.00", "0.80", "ss_cold", "100.51", "V")])
        within = table([("vth", "nfet_g5v0d10v5", "1.00", "0.80", "ss_cold", "99.51", "V")])
        self.assertEqual(len(characterise.compare(past, committed)), 1)
        self.assertEqual(characterise.compare(within, committed), [])

    def test_value_just_past_tolerance_low_side_fails(self):
        committed = table([("vth", "nfet_g5v0d10v5", "1.00", "0.80", "ss_cold", "100.0", "V")])
        past = table([("vth", "nfet_g5v0d10v5", "1.00", "0.80", "ss_cold", "99.49", "V")])
        within = table([("vth", "nfet_g5v0d10v5", "1.00", "0.80", "ss_cold", "100.49", "V")])
        self.assertEqual(len(characterise.compare(past, committed)), 1)
        self.assertEqual(characterise.compare(within, committed), [])

    def test_row_or_unit_change_fails(self):
        committed = table([("ioff", "pfet_01v8", "0.42", "0.15", "ff_hot", "3400.5", "pA")])
        missing = table([])
        other_unit = table([("ioff", "pfet_01v8", "0.42", "0.15", "ff_hot", "3400.5", "nA")])
        self.assertEqual(len(characterise.compare(missing, committed)), 1)
        self.assertEqual(len(characterise.compare(committed, missing)), 1)
        self.assertEqual(len(characterise.compare(other_unit, committed)), 1)

    def test_garbled_table_fails(self):
        with self.assertRaises(characterise.RunError):
            characterise.read_table("vth\tnfet_01v8\t1.00\t0.50\ttt\tabc\tV\n")
        with self.assertRaises(characterise.RunError):
            characterise.read_table("vth\tnfet_01v8\t1.00\t0.50\ttt\n")

    def test_writer_leaves_whole_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.tsv"
            characterise.write_table(path, "# one\nrow\n")
            self.assertEqual(path.read_text(), "# one\nrow\n")
            self.assertEqual([p.name for p in Path(folder).iterdir()], ["table.tsv"])

    def test_stack_statistics_by_hand(self):
        run = run_named("mismatch_read_stack")
        facts = characterise.parse_log(stack_log(characterise.STACK_SAMPLES), 0, run)
        rows, _ = characterise.reduce([(run, facts)], CORNERS)
        value = {r.quantity: r.value for r in rows}
        self.assertEqual(value["stack_samples"], 400)
        # Half the samples at 0.98 and half at 1.02 of 10 uA: mean 10 uA,
        # sigma 0.2 uA x sqrt(400 / 399), 2.0025 % of the mean; slope 30 uA/V
        self.assertAlmostEqual(value["stack_current_fg1.30"], 10.0, places=6)
        self.assertAlmostEqual(value["stack_sigma_fg1.30"], 2.0 * (400 / 399) ** 0.5, places=6)
        self.assertAlmostEqual(value["stack_gm_fg1.30"], 30.0, places=4)
        self.assertAlmostEqual(value["stack_current_fg1.45"], 14.5, places=6)
        self.assertEqual(len(rows), 1 + 3 * len(characterise.STACK_LEVELS))

    def test_stack_sweep_must_hold_the_levels(self):
        sweeps = [(1.0,) * len(characterise.STACK_SWEEP)] * characterise.STACK_SAMPLES
        with self.assertRaisesRegex(characterise.RunError, "does not hold the 32"):
            characterise.stack_rows(sweeps, characterise.STACK_SWEEP[:-1], "tt")
        shifted = tuple(v + 0.002 for v in characterise.STACK_SWEEP)
        with self.assertRaisesRegex(characterise.RunError, "not the one"):
            characterise.stack_rows(sweeps, shifted, "tt")
        with self.assertRaisesRegex(characterise.RunError, "does not hold"):
            characterise.stack_rows(sweeps[:-1] + [(1.0,)], characterise.STACK_SWEEP, "tt")
        with self.assertRaisesRegex(characterise.RunError, "399 sweeps"):
            characterise.stack_rows(sweeps[:-1], characterise.STACK_SWEEP, "tt")

    def test_unit_of_every_quantity(self):
        self.assertEqual(characterise.unit("iread_fg1.200_bl0.50"), "uA")
        self.assertEqual(characterise.unit("stack_sigma_fg1.30"), "%")
        self.assertEqual(characterise.unit("tpd_inv"), "ps")
        self.assertEqual(characterise.unit("cbl_drop0.60"), "fF")
        self.assertEqual(characterise.unit("delay_rise_c10_t300"), "ps")
        self.assertEqual(characterise.unit("slew_fall_c300_t20"), "ps")
        self.assertEqual(characterise.unit("cgate_rise"), "fF/um")
        self.assertEqual(characterise.unit("cjunction"), "fF/um")
        with self.assertRaises(characterise.RunError):
            characterise.unit("banana")

    def test_significant_digits(self):
        self.assertEqual(characterise.significant(43943.07), "43943")
        self.assertEqual(characterise.significant(2.499098), "2.4991")
        self.assertEqual(characterise.significant(0.789864), "0.78986")


class Corners(unittest.TestCase):
    def test_specification_corners_in_order(self):
        self.assertEqual(list(CORNERS), ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold", "sf_cold", "fs_hot"])
        self.assertEqual(CORNERS["sf_cold"], characterise.Corner("sf", -40, 1.71))
        self.assertEqual(CORNERS["ff_hot"].supply, 1.89)
        runs = characterise.plan(CORNERS)
        self.assertEqual(run_named("read_path_ss_hot").supply, 1.71)
        self.assertTrue(all(r.supply == 1.89 for r in runs if r.deck.startswith("ioff")))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(characterise.RunError, "cannot read the corners"):
            characterise.read_corners(Path(tempfile.gettempdir()) / "no_such_limits.toml")

    def test_garbled_file_fails(self):
        for text in ("[[corner]\nname = 'tt'\n", "kind = 'analog'\n", "[[corner]]\nname = 'tt'\nprocess = 'tt'\n"):
            with self.subTest(text=text), self.assertRaises(characterise.RunError):
                corners_of(text)

    def test_values_just_past_their_limits(self):
        good = 'name    = "ff_hot"\nprocess = "ff"\nvdd     = 1.89\ntemp    = 85'
        for old, new, passes in (
            ("vdd     = 1.89", "vdd     = 2.5", True),
            ("vdd     = 1.89", "vdd     = 2.51", False),
            ("vdd     = 1.89", "vdd     = 0.99", False),
            ("vdd     = 1.89", 'vdd     = "1.89"', False),
            ("temp    = 85", "temp    = 150", True),
            ("temp    = 85", "temp    = 151", False),
            ("temp    = 85", "temp    = -61", False),
            ('process = "ff"', 'process = "nokit"', False),
            ('name    = "ff_hot"', 'name    = "tt"', False),
            ('name    = "ff_hot"', 'name    = "ff hot"', False),
        ):
            self.assertIn(good, LIMITS_TEXT)
            text = LIMITS_TEXT.replace(good, good.replace(old, new))
            with self.subTest(line=new):
                if passes:
                    self.assertEqual(len(corners_of(text)), 7)
                else:
                    with self.assertRaises(characterise.RunError):
                        corners_of(text)

    def test_needed_corner_missing_fails(self):
        start = LIMITS_TEXT.index('name    = "ff_hot"')
        text = LIMITS_TEXT[:start] + 'name    = "ff_warm"' + LIMITS_TEXT[start + len('name    = "ff_hot"'):]
        with self.assertRaisesRegex(characterise.RunError, "no corner named ff_hot"):
            corners_of(text)

    def test_worker_count(self):
        self.assertEqual(characterise.worker_count(None), characterise.WORKERS)
        self.assertEqual(characterise.worker_count("1"), 1)
        self.assertEqual(characterise.worker_count("2"), 2)
        for bad in ("0", "-1", "two", "", "1.5"):
            with self.subTest(bad=bad), self.assertRaises(characterise.RunError):
                characterise.worker_count(bad)


class Hang(unittest.TestCase):
    """A stand-in ngspice that sleeps, against a one-second limit."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        sleeper = Path(self.folder.name) / "ngspice"
        sleeper.write_text("#!/bin/sh\nexec sleep 30\n")
        sleeper.chmod(0o755)
        for name, value in (("NGSPICE", str(sleeper)), ("RUN_TIMEOUT_S", 1), ("BUILD", Path(self.folder.name) / "build")):
            patcher = mock.patch.object(characterise, name, value)
            patcher.start()
            self.addCleanup(patcher.stop)
        # BUILD is named relative to ROOT in the reasons
        patcher = mock.patch.object(characterise, "ROOT", Path(self.folder.name))
        patcher.start()
        self.addCleanup(patcher.stop)

    def test_hung_run_fails(self):
        start = time.monotonic()
        run, facts, reason = characterise.execute(run_named("vth_tt"), Path(os.devnull))
        self.assertLess(time.monotonic() - start, 10)
        self.assertIsNone(facts)
        self.assertIn("did not finish within 1 s", reason)

    def test_hung_version_fails(self):
        with self.assertRaisesRegex(characterise.RunError, "did not finish"):
            characterise.ngspice_version()


if __name__ == "__main__":
    unittest.main()
