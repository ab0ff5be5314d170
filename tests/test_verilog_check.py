#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_verilog_check.py : Verilog model of nvreg8 and its sequence runner
# ------------------------------------------------------------------------------
#
# Runs Icarus Verilog on the committed model, tests/verilog/nvreg8.v, which a
# unit test of src/views/verilog.rs holds equal to what libcage writes.

import contextlib
import importlib.util
import io
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("verilog_check", ROOT / "scripts" / "verilog_check.py")
verilog_check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(verilog_check)

MODEL = ROOT / "tests" / "verilog" / "nvreg8.v"
CASES = ROOT / "tests" / "cases"
# pattern_steps.txt of a run of benches/pattern.sp at tt on the extracted register
BENCH_STEPS = ROOT / "tests" / "fixtures" / "verilog" / "pattern_steps_tt.txt"
# short_restore_steps.txt of a run of benches/short_restore.sp at tt: 55 held,
# RE 5 ns, and the Q of the extracted register, ff
SHORT_STEPS = ROOT / "tests" / "fixtures" / "verilog" / "short_restore_steps_tt.txt"
# partial_cg_steps.txt of a run of benches/partial_cg.sp at tt: 55 held, RE
# 20 ns, CG at the read level from 17 ns after RE rises (late) or until 2 ns
# after it (early), and the Q of the extracted register, ff in both
PARTIAL_STEPS = ROOT / "tests" / "fixtures" / "verilog" / "partial_cg_steps_tt.txt"
PARTIAL_RESTORES = [line for line in PARTIAL_STEPS.read_text().splitlines() if line.startswith("restore ")]
LEVELS = {"VSTORE": 5.0, "VCG_READ": 1.4}


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.dir = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def file(self, name, text):
        path = self.dir / name
        path.write_text(text)
        return path

    def replay(self, sequence, model=MODEL):
        return verilog_check.check(model, self.file("case.seq", sequence))

    def refused(self, sequence, words, model=MODEL):
        with self.assertRaises(verilog_check.CheckError) as caught:
            self.replay(sequence, model)
        self.assertIn(words, str(caught.exception))
        return str(caught.exception)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

class Cases(Scratch):
    def test_pattern_and_complements_pass(self):
        out = verilog_check.check(MODEL, CASES / "verilog_pattern.seq")
        self.assertIn("agrees at 8 restores", out)

    def test_modes_pass(self):
        out = verilog_check.check(MODEL, CASES / "verilog_modes.seq")
        self.assertIn("agrees at 8 restores", out)

    def test_model_with_two_bits_swapped_fails(self):
        text = MODEL.read_text()
        for old, new in (("assign Q0 = q[0];", "assign Q0 = q[1];"), ("assign Q1 = q[1];", "assign Q1 = q[0];")):
            self.assertEqual(text.count(old), 1, old)
            text = text.replace(old, new)
        swapped = self.file("nvreg8.v", text)
        with self.assertRaises(verilog_check.CheckError) as caught:
            verilog_check.check(swapped, CASES / "verilog_pattern.seq")
        self.assertIn("verilog_pattern.seq:13: Q 01010110, expected 01010101", str(caught.exception))

    def test_pattern_bench_steps_pass(self):
        out = verilog_check.check(MODEL, BENCH_STEPS)
        self.assertIn("agrees at 8 restores", out)

    def test_pattern_bench_steps_with_a_wrong_q_fail(self):
        text = BENCH_STEPS.read_text().replace("restore 15 aa 55", "restore 15 aa 56")
        self.refused(text, "Q 01010101, expected 01010110")

    def test_pattern_bench_steps_with_two_bits_swapped_in_the_model_fail(self):
        text = MODEL.read_text()
        for old, new in (("assign Q0 = q[0];", "assign Q0 = q[1];"), ("assign Q1 = q[1];", "assign Q1 = q[0];")):
            text = text.replace(old, new)
        swapped = self.file("nvreg8.v", text)
        with self.assertRaises(verilog_check.CheckError):
            verilog_check.check(swapped, BENCH_STEPS)

    def test_short_restore_bench_steps_pass(self):
        out = verilog_check.check(MODEL, SHORT_STEPS)
        self.assertIn("agrees at 1 restores", out)

    def test_short_restore_bench_steps_without_x_allowed_fail(self):
        text = SHORT_STEPS.read_text()
        self.assertEqual(text.count(" x-allowed"), 1)
        self.refused(text.replace(" x-allowed", ""), "Q xxxxxxxx, expected 11111111")

    def test_model_that_reads_within_any_re_fails_on_the_short_restore(self):
        text = MODEL.read_text()
        self.assertEqual(text.count("parameter real RE_MIN_NS  = 14.0000"), 1)
        anytime = self.file("nvreg8.v", text.replace("parameter real RE_MIN_NS  = 14.0000", "parameter real RE_MIN_NS  = 0.0000"))
        with self.assertRaises(verilog_check.CheckError) as caught:
            verilog_check.check(anytime, SHORT_STEPS)
        self.assertIn("Q 01010101, expected 11111111 or x", str(caught.exception))

    def test_partial_cg_bench_steps_pass(self):
        out = verilog_check.check(MODEL, PARTIAL_STEPS)
        self.assertIn("agrees at 2 restores", out)

    def test_partial_cg_bench_steps_each_pass(self):
        self.assertEqual(len(PARTIAL_RESTORES), 2)
        for restore in PARTIAL_RESTORES:
            self.replay(f"store 55\n{restore}\n")

    def test_partial_cg_bench_steps_without_x_allowed_fail(self):
        for restore in PARTIAL_RESTORES:
            self.assertEqual(restore.count(" x-allowed"), 1)
            self.refused(f"store 55\n{restore.replace(' x-allowed', '')}\n", "Q xxxxxxxx, expected 11111111")

    def test_model_that_ignores_cg_leaving_the_window_fails_on_the_partial_cg_restores(self):
        text = MODEL.read_text()
        self.assertEqual(text.count("held = 1'b0;"), 1)
        careless = self.file("nvreg8.v", text.replace("held = 1'b0;", "held = held;"))
        for restore in PARTIAL_RESTORES:
            with self.assertRaises(verilog_check.CheckError) as caught:
                verilog_check.check(careless, self.file("case.seq", f"store 55\n{restore}\n"))
            self.assertIn("Q 01010101, expected 11111111 or x", str(caught.exception))

    def test_pattern_bench_step_garbled_fails(self):
        self.refused("power\nerase one 00\nrestore 2 ff 00\n", "step number 'one'")
        self.refused("power\nprogram 1 0g\nrestore 2 ff 00\n", "0g")
        self.refused("power now\nrestore 2 ff 00\n", "power takes nothing")

    def test_garbled_sequence_fails(self):
        with self.assertRaises(verilog_check.CheckError) as caught:
            verilog_check.check(MODEL, CASES / "verilog_garbled.seq")
        self.assertIn("verilog_garbled.seq:5: 'a' is not 2 digits", str(caught.exception))

    def test_missing_files_fail(self):
        for model, sequence, testbench, words in (
            (MODEL, self.dir / "none.seq", verilog_check.TESTBENCH, "sequence"),
            (self.dir / "none.v", CASES / "verilog_pattern.seq", verilog_check.TESTBENCH, "model"),
            (MODEL, CASES / "verilog_pattern.seq", self.dir / "none_tb.v", "testbench"),
        ):
            with self.assertRaises(verilog_check.CheckError) as caught:
                verilog_check.check(model, sequence, testbench)
            self.assertIn(words, str(caught.exception))

    def test_no_icarus_fails(self):
        for name in ("iverilog", "vvp"):
            real = verilog_check.shutil.which
            with mock.patch.object(verilog_check.shutil, "which", lambda tool: None if tool == name else real(tool)):
                with self.assertRaises(verilog_check.CheckError) as caught:
                    verilog_check.check(MODEL, CASES / "verilog_pattern.seq")
            self.assertIn(f"{name} is not on the PATH", str(caught.exception))

    def test_model_that_does_not_compile_fails(self):
        broken = self.file("nvreg8.v", MODEL.read_text().replace("endmodule", "", 1))
        self.refused("store 55\nrestore 55\n", "iverilog refused", broken)

    def test_model_of_another_width_fails(self):
        other = self.file("nvreg8.v", MODEL.read_text().replace("BITS = 8;", "BITS = 4;"))
        self.refused("store 55\nrestore 55\n", "4 bits, the testbench drives 8", other)
        bare = self.file("bare.v", MODEL.read_text().replace("parameter real VCG_READ", "parameter real VREAD"))
        self.refused("store 55\nrestore 55\n", "no parameter VCG_READ", bare)

    def test_replay_cut_short_fails(self):
        result = mock.Mock(returncode=0, stdout="replayed 3 vectors, 1 checks\n", stderr="")
        with mock.patch.object(verilog_check, "run", return_value=result):
            with self.assertRaises(verilog_check.CheckError) as caught:
                verilog_check.check(MODEL, CASES / "verilog_pattern.seq")
        self.assertIn("replayed 3 vectors and 1 checks of 169 and 8", str(caught.exception))
        result.stdout = ""
        with mock.patch.object(verilog_check, "run", return_value=result):
            with self.assertRaises(verilog_check.CheckError) as caught:
                verilog_check.check(MODEL, CASES / "verilog_pattern.seq")
        self.assertIn("no summary", str(caught.exception))

    def test_command_line_exit_codes(self):
        for sequence, code in ((CASES / "verilog_pattern.seq", 0), (CASES / "verilog_garbled.seq", 1), (self.dir / "none.seq", 1)):
            out, err = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                self.assertEqual(verilog_check.main([str(MODEL), str(sequence)]), code)
            self.assertEqual(len((out.getvalue() + err.getvalue()).splitlines()), 1)


# ------------------------------------------------------------------------------
# Sequence reader
# ------------------------------------------------------------------------------

class Sequence(unittest.TestCase):
    def parse(self, text):
        return verilog_check.parse_sequence(text, "s")

    def refused(self, text, words):
        with self.assertRaises(verilog_check.CheckError) as caught:
            self.parse(text)
        self.assertIn(words, str(caught.exception))

    def test_steps_comments_and_blank_lines(self):
        steps = self.parse("# head\n\nstore 5A  # data\nrestore 5a\nrestore b0101101x\nerase\nprogram ff\n"
                           "power-off\npower-on\ncheck xx\ndrive D=0f CG=1.25 SL=1 ERASE=x\n")
        self.assertEqual(steps[0], (3, "store", "01011010"))
        self.assertEqual(steps[1], (4, "restore", "01011010"))
        self.assertEqual(steps[2], (5, "restore", "0101101x"))
        self.assertEqual(steps[7], (10, "check", "xxxxxxxx"))
        self.assertEqual(steps[8], (11, "drive", {"D": "00001111", "CG": 1.25, "SL": "1", "ERASE": "x"}))

    def test_widths_just_inside_and_just_past(self):
        self.parse("store 00\nrestore 0x\nrestore b0000000x\n")
        for text in ("store 5\nrestore 55\n", "store 555\nrestore 55\n", "restore 5\n", "restore 555\n",
                     "restore b0101010\n", "restore b010101010\n", "restore b0101z101\n", "store x5\nrestore 55\n"):
            self.refused(text, "s:1:")

    def test_restore_widths_and_compare_flag(self):
        steps = self.parse("restore 55\nrestore 55 set=1.5 re=5 x-allowed\nrestore 3 aa 55 re=20\n"
                           "restore b0101010x x-allowed set=3\n")
        self.assertEqual([s[2] for s in steps], ["01010101", "01010101", "01010101", "0101010x"])
        widths = [(s[2].set_ns, s[2].re_ns, s[2].flag) for s in steps]
        exact, loose = verilog_check.EXACT, verilog_check.X_ALLOWED
        self.assertEqual(widths, [(2.5, 14.0, exact), (1.5, 5.0, loose), (2.5, 20.0, exact), (3.0, 14.0, loose)])

    def test_restore_gap_and_cg_times(self):
        steps = self.parse("restore 55\nrestore 55 set=10 gap=5 re=20 cg=17,25 x-allowed\n"
                           "restore 55 cg=-10,2 re=20\nrestore 55 gap=0.5\n")
        times = [(s[2].set_ns, s[2].gap_ns, s[2].re_ns, s[2].cg_ns) for s in steps]
        self.assertEqual(times, [(2.5, 1.7, 14.0, (-1.2, 18.0)), (10.0, 5.0, 20.0, (17.0, 25.0)),
                                 (2.5, 1.7, 20.0, (-10.0, 2.0)), (2.5, 0.5, 14.0, (-1.2, 18.0))])

    def test_restore_options_garbled(self):
        for text, words in (
            ("restore 55 gap=0\n", "width '0' is not a positive number"),
            ("restore 55 gap=1 gap=2\n", "'gap=2' given twice"),
            ("restore 55 cg=1\n", "cg '1' is not FROM,TO"),
            ("restore 55 cg=1,2,3\n", "cg '1,2,3' is not FROM,TO"),
            ("restore 55 cg=a,2\n", "cg 'a,2' is not FROM,TO"),
            ("restore 55 cg=2,2\n", "cg '2,2' is not FROM,TO in ns with FROM before TO"),
            ("restore 55 cg=3,2\n", "cg '3,2' is not FROM,TO in ns with FROM before TO"),
            ("restore 55 cg=nan,2\n", "cg 'nan,2' is not FROM,TO in ns with FROM before TO"),
            ("restore 55 cg=-inf,2\n", "cg '-inf,2' is not FROM,TO in ns with FROM before TO"),
            ("restore 55 cg=0,1 cg=0,2\n", "'cg=0,2' given twice"),
            ("restore 55 re=abc\n", "width 'abc' is not a number"),
            ("restore 55 re=0\n", "width '0' is not a positive number"),
            ("restore 55 set=-1\n", "width '-1' is not a positive number"),
            ("restore 55 re=nan\n", "width 'nan' is not a positive number"),
            ("restore 55 re=inf\n", "width 'inf' is not a positive number"),
            ("restore 55 set=1 set=2\n", "'set=2' given twice"),
            ("restore 55 x-allowed x-allowed\n", "'x-allowed' given twice"),
            ("restore re=5 55\n", "'55' is not set=NS"),
            ("restore 55 we=5\n", "'we=5' is not set=NS"),
            ("restore 55 re=5 aa\n", "'aa' is not set=NS"),
            ("restore re=5\n", "restore takes one expected Q"),
            ("store 55 re=5\nrestore 55\n", "store takes one data word"),
        ):
            self.refused(text, words)

    def test_garbled_lines(self):
        for text, words in (
            ("stor 55\nrestore 55\n", "unknown step 'stor'"),
            ("store\nrestore 55\n", "store takes one data word"),
            ("store 55 aa\nrestore 55\n", "store takes one data word"),
            ("restore\n", "restore takes one expected Q"),
            ("erase now\nrestore 55\n", "erase takes nothing"),
            ("drive\nrestore 55\n", "drive names no port"),
            ("drive CS=1\nrestore 55\n", "'CS=1' is not PORT=VALUE"),
            ("drive WE\nrestore 55\n", "'WE' is not PORT=VALUE"),
            ("drive WE=2\nrestore 55\n", "WE '2' is not 0, 1, x or z"),
            ("drive CG=high\nrestore 55\n", "CG 'high' is not a number"),
            ("drive CG=nan\nrestore 55\n", "CG 'nan' is not a number"),
            ("drive WE=1 WE=0\nrestore 55\n", "WE driven twice"),
            ("drive D=5g\nrestore 55\n", "'5g' is not 2 hex digits"),
            ("store 55\n", "no restore or check"),
            ("store 55\npower-off\n", "no restore or check"),
            ("", "no restore or check"),
        ):
            self.refused(text, words)

    def test_restore_replays_the_pattern_bench_widths(self):
        text, count, checks = verilog_check.vectors([(1, "restore", verilog_check.Restore("01010101"))], LEVELS)
        rows = [line.split() for line in text.splitlines()]
        self.assertEqual((count, checks), (7, 1))
        set_rows = [row for row in rows if row[2] == "1"]
        re_rows = [row for row in rows if row[3] == "1"]
        self.assertEqual([float(row[10]) for row in set_rows], [2.5])
        self.assertEqual([float(row[10]) for row in re_rows], [14.0])
        self.assertEqual([float(row[9]) for row in re_rows], [1.4])
        self.assertEqual(rows[-1][11:], ["1", "01010101"])
        short = verilog_check.Restore("11111111", 2.5, 5.0, verilog_check.X_ALLOWED)
        rows = [line.split() for line in verilog_check.vectors([(1, "restore", short)], LEVELS)[0].splitlines()]
        self.assertEqual([float(row[10]) for row in rows if row[3] == "1"], [5.0])
        self.assertEqual(rows[-1][11:], ["2", "11111111"])

    def test_restore_edges_in_time_order(self):
        # late: CG steps up after RE rises and down after RE falls; early: CG
        # steps up during SET and down while RE is high
        late = verilog_check.Restore("11111111", 10.0, 20.0, verilog_check.X_ALLOWED, 5.0, (17.0, 25.0))
        early = verilog_check.Restore("11111111", 10.0, 20.0, verilog_check.X_ALLOWED, 5.0, (-10.0, 2.0))
        for restore, times, columns in (
            (late, [10.0, 5.0, 17.0, 3.0, 5.0, 20.0],
             [("1", "0", 0.0), ("0", "0", 0.0), ("0", "1", 0.0), ("0", "1", 1.4), ("0", "0", 1.4), ("0", "0", 0.0)]),
            (early, [5.0, 5.0, 5.0, 2.0, 18.0, 20.0],
             [("1", "0", 0.0), ("1", "0", 1.4), ("0", "0", 1.4), ("0", "1", 1.4), ("0", "1", 0.0), ("0", "0", 0.0)]),
        ):
            text, count, checks = verilog_check.vectors([(1, "restore", restore)], LEVELS)
            rows = [line.split() for line in text.splitlines()][1:]
            self.assertEqual((count, checks), (7, 1))
            self.assertEqual([float(row[10]) for row in rows], times)
            self.assertEqual([(row[2], row[3], float(row[9])) for row in rows], columns)
            self.assertEqual(rows[-1][11:], ["2", "11111111"])
        # edges at one time make one vector
        same = verilog_check.Restore("01010101", 2.5, 14.0, verilog_check.EXACT, 1.7, (0.0, 14.0))
        rows = [line.split() for line in verilog_check.vectors([(1, "restore", same)], LEVELS)[0].splitlines()][1:]
        self.assertEqual([float(row[10]) for row in rows], [2.5, 1.7, 14.0, 20.0])
        self.assertEqual([(row[2], row[3], float(row[9])) for row in rows],
                         [("1", "0", 0.0), ("0", "0", 0.0), ("0", "1", 1.4), ("0", "0", 0.0)])

    def test_widths_are_those_of_the_benches(self):
        for bench in ("pattern.sp", "restore.sp", "short_restore.sp", "partial_cg.sp"):
            text = (ROOT / "benches" / bench).read_text()
            self.assertIn(f".param set_len = {verilog_check.RESTORE_SET_NS:g}n\n", text, bench)
        for bench in ("pattern.sp", "restore.sp", "partial_cg.sp"):
            text = (ROOT / "benches" / bench).read_text()
            self.assertIn(f".param re_len  = {verilog_check.RESTORE_RE_NS:g}n\n", text, bench)

    def test_store_raises_we_before_cg_and_drops_it_after(self):
        text, count, checks = verilog_check.vectors([(1, "store", "01010101")], LEVELS)
        rows = [line.split() for line in text.splitlines()]
        self.assertEqual((count, checks), (len(rows), 0))
        we = [row[4] for row in rows]
        cg = [float(row[9]) for row in rows]
        sl = [row[6] for row in rows]
        erase = [row[5] for row in rows]
        first_we, last_we = we.index("1"), len(we) - 1 - we[::-1].index("1")
        raised = [i for i, v in enumerate(cg) if v > 0]
        self.assertLess(first_we, raised[0])
        self.assertGreater(last_we, raised[-1])
        self.assertEqual(max(cg), 5.0)
        high = [i for i, v in enumerate(erase) if v == "1"]
        self.assertTrue(high and all(sl[i] == "1" and cg[i] == 0.0 for i in high))
        self.assertTrue(all(row[1] == "01010101" for row in rows[first_we:]))


# ------------------------------------------------------------------------------
# Model levels, just inside and just past
# ------------------------------------------------------------------------------

def program_at(word, cg):
    return f"drive D={word} WE=1\ndrive CG={cg}\ndrive CG=0\ndrive WE=0\n"


def restore_at(cg, sl="0"):
    return f"drive SET=1\ndrive SET=0\ndrive CG={cg} SL={sl}\ndrive RE=1\ndrive RE=0\ndrive CG=0 SL=0\n"


class Levels(Scratch):
    def test_program_threshold(self):
        self.replay("erase\n" + program_at("55", 4.51) + "restore 55\n")
        self.refused("erase\n" + program_at("55", 4.49) + "restore 55\n", "Q xxxxxxxx")

    def test_unwritten_cell(self):
        self.replay("store 55\n" + program_at("55", 5.0) + "restore 55\n")
        self.refused("store 55\n" + program_at("55", 5.01) + "restore 55\n", "Q xxxxxxxx")

    def test_written_cell_kept(self):
        self.replay("store 55\n" + program_at("aa", 3.02) + "restore 55\n")
        self.refused("store 55\n" + program_at("aa", 3.03) + "restore 55\n", "Q xxxxxxxx")

    def test_cg_outside_program(self):
        self.replay("store 55\ndrive CG=3.02\ndrive CG=0\nrestore 55\n")
        self.refused("store 55\ndrive CG=3.03\ndrive CG=0\nrestore 55\n", "Q xxxxxxxx")
        self.refused("store 55\ndrive CG=5.0 SET=1 WE=1\ndrive CG=0 SET=0 WE=0\nrestore 55\n", "Q xxxxxxxx")

    def test_erase_threshold(self):
        erase = "drive CG={}\ndrive SL=1\ndrive ERASE=1\ndrive ERASE=0\ndrive SL=0\ndrive CG=0\n"
        self.replay("store 55\n" + erase.format(0.29) + program_at("aa", 5.0) + "restore aa\n")
        self.refused("store 55\n" + erase.format(0.30) + program_at("aa", 5.0) + "restore aa\n", "Q xxxxxxxx")
        self.refused("store 55\n" + erase.replace("SL=1", "SL=0").format(0.0) + program_at("aa", 5.0) + "restore aa\n",
                     "Q xxxxxxxx")

    def test_read_window(self):
        for cg in (1.3, 1.4, 1.5):
            self.replay("store 55\n" + restore_at(cg) + "check 55\n")
        for cg in (1.29, 1.51):
            self.refused("store 55\n" + restore_at(cg) + "check 55\n", "Q xxxxxxxx")

    def test_read_with_cg_low_or_sl_high(self):
        self.refused("store 55\n" + restore_at(0.0) + "check 55\n", "Q xxxxxxxx")
        self.refused("store 55\n" + restore_at(1.4, "1") + "check 55\n", "Q xxxxxxxx")
        self.refused("store 55\n" + restore_at(1.4, "1") + "restore 55\n", "Q xxxxxxxx")

    def test_least_set_width(self):
        # Bits that read 1 and were 0 before the set need the whole SET
        self.replay("store 55\nrestore 55\nstore aa\nrestore aa set=2.5\n")
        self.refused("store 55\nrestore 55\nstore aa\nrestore aa set=2.499\n", "Q x0x0x0x0, expected 10101010")
        self.replay("store 55\nrestore 55\nstore aa\nrestore bx0x0x0x0 set=2.499\n")

    def test_cg_for_the_whole_read(self):
        # CG at the read level from RE rising to RE falling, just inside and
        # just past at each end
        timing = "set=10 gap=5 re=20"
        self.replay(f"store 55\nrestore 55 {timing} cg=0,20\n")
        self.replay(f"store 55\nrestore 55 {timing} cg=-10,25\n")
        for cg in ("0.001,25", "-10,19.999", "17,25", "-10,2", "5,15"):
            self.refused(f"store 55\nrestore 55 {timing} cg={cg}\n", "Q xxxxxxxx, expected 01010101")
            self.replay(f"store 55\nrestore xx {timing} cg={cg}\n")
        # a read that misses CG leaves 0 where Q was 0 before it
        self.replay("store 55\nrestore 55\ndrive CG=1.4\ndrive RE=1\ndrive CG=0\ndrive RE=0\ncheck b0x0x0x0x\n")

    def test_least_re_width(self):
        self.replay("store 55\nrestore 55 re=14\n")
        self.refused("store 55\nrestore 55 re=13.999\n", "Q xxxxxxxx, expected 01010101")
        self.replay("store 55\nrestore xx re=13.999\n")
        # Both short: every Q is x
        self.replay("store 55\nrestore 55\nstore aa\nrestore xx set=1 re=5\n")

    def test_q_while_a_pulse_lasts(self):
        # x wherever the pulse can change Q, until it ends
        self.replay("store 55\nrestore 55\ndrive SET=1\ncheck bx1x1x1x1\ndrive SET=0\ncheck ff\n"
                    "drive CG=1.4\ndrive RE=1\ncheck xx\ndrive RE=0\ncheck 55\ndrive CG=0\ncheck 55\n")

    def test_x_allowed_compare(self):
        # x of the model passes against 0 or 1 only where the line allows it
        self.replay("store 55\nrestore ff re=5 x-allowed\n")
        self.replay("store 55\nrestore 00 re=5 x-allowed\n")
        self.refused("store 55\nrestore ff re=5\n", "Q xxxxxxxx, expected 11111111")
        # a 0 or 1 of the model must still equal the expected bit, in both orders
        self.refused("store 55\nrestore 54 x-allowed\n", "Q 01010101, expected 01010100 or x")
        self.refused("store 54\nrestore 55 x-allowed\n", "Q 01010100, expected 01010101 or x")
        # an expected x asks for x
        self.refused("store 55\nrestore 5x x-allowed\n", "Q 01010101, expected 0101xxxx or x")

    def test_power_off_q_is_x(self):
        self.replay("store 55\nrestore 55\ndrive VDD=0\ncheck xx\ndrive VDD=1\ncheck xx\nrestore 55\n")
        self.refused("store 55\nrestore 55\ndrive VDD=0\ncheck 55\nrestore 55\n", "Q xxxxxxxx")
        self.replay("store 55\nrestore 55\ndrive VSS=1\ncheck xx\ndrive VSS=0\nrestore 55\n")

    def test_biases_during_power_off(self):
        self.replay("store 55\npower-off\nerase\npower-on\nrestore 55\n")
        self.replay("store 55\npower-off\nstore aa\npower-on\nrestore xx\n")


if __name__ == "__main__":
    unittest.main()
