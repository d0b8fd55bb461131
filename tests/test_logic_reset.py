"""Tests of the logic's reset test (benches/logic/reset_tb.sv in Icarus, as `make reset-test` runs it).

The reset test counts the output bits of pll_ctrl that are x or z from one reference period after
pgood falls until 80 periods after it rises. Known answers: the RTL as it is gives 0; a copy with
one reset removed gives exactly the outputs behind that register; a missing or garbled report
fails. Icarus must be on PATH: without it these tests fail (a check that cannot run is no pass).
"""
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LINE = re.compile(r"^reset_unknowns = (\d+)$", re.M)


def parse_report(text):
    """The count and the names of the unknown outputs in the reset test's output; raises ValueError
    on a report with no count, two counts, or a count that disagrees with the names listed."""
    counts = LINE.findall(text)
    if len(counts) != 1:
        raise ValueError(f"expected one 'reset_unknowns = N' line, found {len(counts)}")
    names = re.findall(r"^unknown output: (\S+)$", text, re.M)
    n = int(counts[0])
    if n != len(names):
        raise ValueError(f"reset_unknowns = {n} but {len(names)} outputs listed")
    return n, names


def run_reset_test(rtl_dir):
    """Compile and run the reset bench on the .sv files of rtl_dir; returns the report's text."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog or vvp is not on PATH")
    sources = sorted(str(p) for p in pathlib.Path(rtl_dir).glob("*.sv"))
    with tempfile.TemporaryDirectory() as tmp:
        vvp = pathlib.Path(tmp) / "reset_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp),
                        str(ROOT / "benches/logic/reset_tb.sv"), *sources],
                       check=True, capture_output=True, text=True)
        out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True)
    return out.stdout


def planted_copy(tmp, file, old, new=""):
    """A copy of rtl/ in tmp with one edit in one file; the edit must find its text exactly once."""
    dst = pathlib.Path(tmp) / "rtl"
    shutil.copytree(ROOT / "rtl", dst)
    path = dst / file
    text = path.read_text()
    if text.count(old) != 1:
        raise AssertionError(f"the planted edit finds {text.count(old)} matches in {file}")
    path.write_text(text.replace(old, new))
    return dst


class ReportParsing(unittest.TestCase):
    def test_a_clean_report(self):
        self.assertEqual(parse_report("reset_unknowns = 0\n"), (0, []))

    def test_a_report_with_names(self):
        text = "unknown output: lock\nunknown output: lor\nreset_unknowns = 2\n"
        self.assertEqual(parse_report(text), (2, ["lock", "lor"]))

    def test_missing_garbled_or_inconsistent_reports_fail(self):
        for text in ("", "reset_unknowns = \n", "reset_unknowns = two\n",
                     "reset_unknowns = 0\nreset_unknowns = 0\n",
                     "unknown output: lock\nreset_unknowns = 0\n", "reset_unknowns = 3\n"):
            with self.assertRaises(ValueError, msg=repr(text)):
                parse_report(text)


class ResetTest(unittest.TestCase):
    def test_the_rtl_leaves_no_unknown_output(self):
        self.assertEqual(parse_report(run_reset_test(ROOT / "rtl")), (0, []))

    def test_a_register_without_reset_is_found(self):
        # nsel (CTRL[1:0]) with no reset value: ndiv1..0 and the read data's bits 1..0 are unknown
        with tempfile.TemporaryDirectory() as tmp:
            rtl = planted_copy(tmp, "regs.sv", "      nsel     <= 2'd3;\n")
            n, names = parse_report(run_reset_test(rtl))
        self.assertEqual(n, 4)
        self.assertEqual(sorted(names), ["ndiv0", "ndiv1", "reg_rdata0", "reg_rdata1"])

    def test_an_fb_domain_register_without_reset_is_found(self):
        # the loss-of-reference flag (fb domain) with no reset value: lor, and lock and ss_en
        # (which it masks), are unknown while pgood is low
        with tempfile.TemporaryDirectory() as tmp:
            rtl = planted_copy(tmp, "lockdet.sv", "      lor_fb <= 1'b0;\n    end else begin\n",
                               "    end else begin\n")
            n, names = parse_report(run_reset_test(rtl))
        self.assertGreaterEqual(n, 1)
        self.assertIn("lor", names)


if __name__ == "__main__":
    unittest.main()
