"""Tests of docs/results.py: the worst figure of a row, and failures on a missing or garbled input."""
import importlib.util
import math
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("results", os.path.join(ROOT, "docs", "results.py"))
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)


class Worst(unittest.TestCase):
    def test_max_row_takes_the_largest_in_both_orders(self):
        row = {"max": 14}
        self.assertEqual(results.worst(row, [(9.0, "tt"), (12.0, "ss")]), (12.0, "ss"))
        self.assertEqual(results.worst(row, [(12.0, "ss"), (9.0, "tt")]), (12.0, "ss"))

    def test_min_row_takes_the_smallest_in_both_orders(self):
        row = {"min": 800}
        self.assertEqual(results.worst(row, [(1900.0, "tt"), (820.0, "ss")]), (820.0, "ss"))
        self.assertEqual(results.worst(row, [(820.0, "ss"), (1900.0, "tt")]), (820.0, "ss"))

    def test_negative_max_row(self):
        row = {"max": -35}
        self.assertEqual(results.worst(row, [(-50.0, "a"), (-38.0, "b")]), (-38.0, "b"))
        self.assertEqual(results.worst(row, [(-38.0, "b"), (-50.0, "a")]), (-38.0, "b"))

    def test_band_row_takes_the_figure_furthest_outside(self):
        row = {"min": 2, "max": 5}
        self.assertEqual(results.worst(row, [(1.0, "low"), (5.5, "high")]), (1.0, "low"))
        self.assertEqual(results.worst(row, [(5.5, "high"), (1.0, "low")]), (1.0, "low"))

    def test_no_values(self):
        self.assertIsNone(results.worst({"max": 1}, []))


class ShortSource(unittest.TestCase):
    def test_sources(self):
        self.assertEqual(results.short_source("model", "extracted layout"), "model")
        self.assertEqual(results.short_source("loop", results.MIXED), "transistors, extracted")
        self.assertEqual(results.short_source("gate", "schematic"), "transistors, schematic")
        self.assertEqual(results.short_source("vco", None), "transistors")
        self.assertEqual(results.short_source("flow", None), "flow bench")


class FigureText(unittest.TestCase):
    def test_the_core_supply_rows_say_the_logic_is_left_out(self):
        power = {"name": "power", "unit": "mW", "max": 14}
        self.assertEqual(results.figure_text(power, (12.12, "tt", "layout")),
                         "12.12 mW (analog core; logic not included)")
        self.assertIn("logic not included", results.figure_text({"name": "ssc_power", "unit": "mW"}, (13.0, "tt", "x")))
        self.assertEqual(results.figure_text({"name": "jitter", "unit": "ps"}, (8.2, "ss_hot", "x")), "8.2 ps")
        self.assertEqual(results.figure_text(power, None), "not measured")


class Budget(unittest.TestCase):
    NOTE = "* ngspice CPU of this bench: {} s in {} runs (wall time {} s)\n"

    def write(self, folder, path, text):
        os.makedirs(os.path.join(folder, path), exist_ok=True)
        with open(os.path.join(folder, path, "command.log"), "w") as handle:
            handle.write(text)

    def test_sums_by_part_and_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "spec/vco/tt_temp_-40", "f_min_mhz = 1\n" + self.NOTE.format(100.5, 13, 90))
            self.write(folder, "spec/vco/tt_temp_125", self.NOTE.format(50.0, 13, 40))
            self.write(folder, "spec/logic/tt", "failures = 0\n")
            # the model bench's own form: wall time, then its parts
            self.write(folder, "spec/model/tt", "* budget.py: ngspice CPU of this budget: 9 s in 2 runs (wall time 5 s)\n"
                       "* ngspice CPU of this bench: 300.0 s in 25 runs (wall time 400 s; block benches 291.0 s in 23,"
                       " budget 9.0 s in 2)\n")
            self.write(folder, "faults/lpf_long_resistor/spec/model/tt", self.NOTE.format(200, 20, 300))
            got = results.bench_cpu(folder)
            self.assertEqual(sorted(got[("spec", "vco")]), [("tt_temp_-40", 100.5, 13, 90.0), ("tt_temp_125", 50.0, 13, 40.0)])
            self.assertEqual(got[("spec", "model")], [("tt", 300.0, 25, 400.0)])
            self.assertEqual(got[("fault lpf_long_resistor", "model")], [("tt", 200.0, 20, 300.0)])
            self.assertEqual(got[("spec", "logic")], [("tt", None, None, None)])
            text = results.budget_text(folder)
            self.assertIn("| spec | vco | 2 | 150 | 90 | 26 |", text)
            self.assertIn("| spec | logic | 1 | no ngspice | | |", text)
            self.assertIn("650 (11 core-minutes)", text)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                results.budget_text(folder)


class Inputs(unittest.TestCase):
    def test_missing_values_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                results.main(folder, "no run")

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "spec"))
            with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
                handle.write("row,where,value,unit,netlist\nrange_low,tt,abc,MHz,schematic\n")
            with self.assertRaises(ValueError):
                results.main(folder, "no run")


if __name__ == "__main__":
    unittest.main()


class BenchLogs(unittest.TestCase):
    """read_log and figures_text: a bench run's printed figures into the datasheet's tables."""

    def write(self, folder, bench, point, text):
        path = os.path.join(folder, "spec", bench, point)
        os.makedirs(path, exist_ok=True)
        with open(os.path.join(path, "command.log"), "w") as handle:
            handle.write(text)

    def test_figures_in_order_and_notes_skipped(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "vco", "tt", "* a note = 5\nf_min_mhz = 362.2\n\nvdd_sens_mhz_per_v = -47.6\n")
            got = results.read_log(os.path.join(folder, "spec", "vco", "tt", "command.log"))
            self.assertEqual(got, [("f_min_mhz", 362.2), ("vdd_sens_mhz_per_v", -47.6)])

    def test_a_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "vco", "tt", "f_min_mhz = 362.2\nTraceback (most recent call last):\n")
            with self.assertRaises(ValueError):
                results.read_log(os.path.join(folder, "spec", "vco", "tt", "command.log"))
            self.write(folder, "vco", "ss", "f_min_mhz = abc\n")
            with self.assertRaises(ValueError):
                results.read_log(os.path.join(folder, "spec", "vco", "ss", "command.log"))

    def test_a_column_a_run_and_a_missing_bench_said(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "model", "tt", "jitter_ps = 26.1\nshare_ring_pct = 99.9\n")
            self.write(folder, "model", "ss_hot", "jitter_ps = 23.3\n")
            text = results.figures_text(folder)
            self.assertIn("| figure | ss_hot | tt |", text)
            self.assertIn("| jitter_ps | 23.3 | 26.1 |", text)
            self.assertIn("| share_ring_pct |  | 99.9 |", text)
            self.assertIn("**vco**: no run of this bench", text)


class FailedRuns(unittest.TestCase):
    def test_progress_lines_skipped_and_a_failed_run_said(self):
        with tempfile.TemporaryDirectory() as folder:
            BenchLogs.write(self, folder, "model", "tt", "blocks: ring_800 97 s\njitter_ps = 17.5\n")
            BenchLogs.write(self, folder, "model", "ss_hot", "blocks: ring_800 97 s\npll bench: model/budget.py failed\n")
            text = results.figures_text(folder)
            self.assertIn("| jitter_ps | 17.5 |", text)
            self.assertIn("left out: ss_hot", text)


class Areas(unittest.TestCase):
    def report(self, base, cell, figures):
        import json
        os.makedirs(os.path.join(base, cell), exist_ok=True)
        with open(os.path.join(base, cell, "report.json"), "w") as handle:
            json.dump({"figures": figures}, handle)

    def test_areas_and_the_ring(self):
        with tempfile.TemporaryDirectory() as base:
            self.report(base, "ring_stage", {"ring_stage.area_um2": 265.0, "ring_stage.wiring_fF": 62.4})
            self.report(base, "band_array", {"band_array.area_um2": 9000.0, "band_array.wiring_fF": 900.0})
            self.report(base, "isobuf", {"isobuf.area_um2": 1277.4, "isobuf.wiring_fF": 100.9})
            ring = os.path.join(base, "ring.spice")
            with open(ring, "w") as handle:
                handle.write("* a ring\n.subckt ring a b vdd vss\nxba a b vdd vss band_array\n"
                             "xs1 a b vdd vss ring_stage\nxs2 a b vdd vss ring_stage\n"
                             "xs3 a b vdd vss ring_stage\ncw a vss 4f\n.ends ring\n")
            text = results.areas_text(base, ring)
            with open(ring, "w") as handle:                 # an instance continued on a second line
                handle.write(".subckt ring a b vdd vss\nxba a b vdd\n+ vss band_array\n"
                             "xs1 a b vdd vss ring_stage\n.ends ring\n")
            self.assertEqual(results.ring_cells(ring), {"ring_stage": 1, "band_array": 1})
            self.assertIn("| ring_stage | 265.0 | 62.4 |", text)
            self.assertIn("| isobuf | 1277.4 | 100.9 |", text)
            # three stages and one band array, not the other way round (3 x 9000 + 265 = 27265)
            self.assertIn("| ring (3 ring_stage + 1 band_array, drawn cells' sum) | 9795.0 |", text)
            # the product's ring: every instance counted (6 x 265 + 2 x 9000 = 19590)
            text = results.areas_text(base)
            self.assertIn("| ring (6 ring_stage + 2 band_array, drawn cells' sum) | 19590.0 |", text)

    def test_a_ring_without_its_cells_fails(self):
        with tempfile.TemporaryDirectory() as base:
            ring = os.path.join(base, "ring.spice")
            with open(ring, "w") as handle:
                handle.write(".subckt ring a b vdd vss\nxs1 a b vdd vss ring_stage\n.ends ring\n")
            with self.assertRaises(SystemExit):
                results.ring_cells(ring)
            with open(ring, "w") as handle:
                handle.write("xs1 a b vdd vss ring_stage\nxba a b vdd vss band_array\n")
            with self.assertRaises(SystemExit):          # no subcircuit
                results.ring_cells(ring)
            with self.assertRaises(SystemExit):
                results.ring_cells(os.path.join(base, "missing.spice"))

    def test_a_missing_report_or_figure_fails(self):
        with tempfile.TemporaryDirectory() as base:
            self.report(base, "ring_stage", {"ring_stage.area_um2": 265.0, "ring_stage.wiring_fF": 62.4})
            self.report(base, "band_array", {"band_array.area_um2": 9000.0})
            with self.assertRaises(SystemExit):
                results.areas_text(base)
            self.report(base, "band_array", {"band_array.area_um2": 9000.0, "band_array.wiring_fF": 1.0})
            with self.assertRaises(SystemExit):         # no isobuf report
                results.areas_text(base)

    def test_extracted_netlist_named(self):
        self.assertEqual(results.NETLIST["layout"], "extracted layout")

    def test_a_bench_with_a_drawn_cell_reads_mixed(self):
        config = {"cell": [{"name": "ring_stage", "extracted": "x.spice"}, {"name": "vref"}],
                  "bench": [{"name": "vco", "cell": ["ring_stage", "vref"]}, {"name": "gate", "cell": ["vref"]},
                            {"name": "logic"}]}
        mixed = results.drawn_benches(config)
        self.assertEqual(mixed, {"vco"})
        self.assertEqual(results.netlist_name("vco", "schematic", mixed), results.MIXED)
        self.assertEqual(results.netlist_name("gate", "schematic", mixed), "schematic")
        self.assertEqual(results.netlist_name("vco", "layout", mixed), "extracted layout")

    def test_the_configuration_s_drawn_benches(self):
        import tomllib
        config = tomllib.load(open(os.path.join(ROOT, "signoff", "coreclk.toml"), "rb"))
        got = results.drawn_benches(config)
        self.assertTrue({"vco", "model", "loop", "bias"} <= got)
        self.assertNotIn("gate", got)


class Generated(unittest.TestCase):
    """The datasheet's generated parts added with the logic's flow: the routed logic, the noise
    budget's contributors at the datasheet's offsets, the start-up times."""

    def write(self, folder, bench, point, name, text):
        path = os.path.join(folder, "spec", bench, point)
        os.makedirs(path, exist_ok=True)
        with open(os.path.join(path, name), "w") as handle:
            handle.write(text)

    def noise_csv(self, rows):
        # a ring falling 20 dB a decade from -100 dBc/Hz at 10 kHz, a flat reference at -130
        head = "# phase noise (a test's file)\nf_hz,ring,reference,total,ring_free\n"
        return head + "".join(f"{f:g},{-100 - 20 * math.log10(f / 1e4):.3f},-130,{-99:.3f},0\n" for f in rows)

    def test_spot_noise_known_and_interpolated(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "model", "tt", "phase_noise.csv", self.noise_csv([1e3, 1e4, 1e5, 1e6, 1e7, 1e8]))
            path = os.path.join(folder, "spec", "model", "tt", "phase_noise.csv")
            sources, spots = results.spot_noise(path)
            self.assertEqual(sources, ["ring", "reference", "total", "ring_free"])
            self.assertAlmostEqual(spots[1e5][0], -120.0, places=6)
            self.assertAlmostEqual(spots[1e7][0], -160.0, places=6)
            self.assertAlmostEqual(spots[1e6][1], -130.0, places=6)
            # between rows: linear in log f (3.162e4 lies half a decade up: -110, not -101 or -119)
            _, half = results.spot_noise(path, spots=(10 ** 4.5,))
            self.assertAlmostEqual(half[10 ** 4.5][0], -110.0, places=6)

    def test_spot_noise_bad_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "spec", "model", "tt", "phase_noise.csv")
            with self.assertRaises(SystemExit):                       # missing file
                results.spot_noise(path)
            self.write(folder, "model", "tt", "phase_noise.csv", self.noise_csv([1e4, 1e5, 1e6]))
            with self.assertRaises(SystemExit):                       # does not reach 10 MHz
                results.spot_noise(path)
            text = self.noise_csv([1e3, 1e5, 1e8]).replace("-130", "x", 1)
            self.write(folder, "model", "tt", "phase_noise.csv", text)
            with self.assertRaises(SystemExit):                       # garbled cell
                results.spot_noise(path)
            text = self.noise_csv([1e3, 1e8]).replace(",0\n", "\n", 1)
            self.write(folder, "model", "tt", "phase_noise.csv", text)
            with self.assertRaises(SystemExit):                       # short row
                results.spot_noise(path)

    def test_noise_table_shares_and_missing_share(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "model", "tt", "phase_noise.csv", self.noise_csv([1e3, 1e4, 1e5, 1e6, 1e7, 1e8]))
            notes = ("* budget.py: free ring L(f) (dBc/Hz, S_phi / 2): 0.01 MHz -31.3, 1 MHz -86.5\n"
                     "* budget.py: free ring FoM at 1 MHz: -138.2 dB, with f0 777.64 MHz and P 4.076 mW (x)\n"
                     "* budget.py: ring contributor 1: band_array X9: 55.48 % of the jitter variance\n"
                     "* budget.py: ring contributor 2: ring_stage X2 (3 stages): 16.95 % of the jitter variance\n")
            self.write(folder, "model", "tt", "command.log",
                       notes + "jitter_ps = 16.9\nshare_ring_pct = 99.9\nshare_reference_pct = 0.1\n")
            text = results.noise_text(folder)
            self.assertIn("FoM -138.2 dB at 1 MHz (777.6 MHz, 4.08 mW)", text)
            self.assertIn("L(f) 0.01 MHz -31.3, 1 MHz -86.5 dBc/Hz", text)
            self.assertIn("1. band_array X9: 55.48 %", text)
            self.assertLess(text.index("1. band_array X9"), text.index("2. ring_stage X2"))
            self.write(folder, "model", "tt", "command.log",
                       notes.replace("contributor 2", "contributor 3") + "jitter_ps = 16.9\nshare_ring_pct = 99.9\n"
                       "share_reference_pct = 0.1\n")
            with self.assertRaises(SystemExit):                       # a rank out of order
                results.noise_text(folder)
            self.write(folder, "model", "tt", "command.log",
                       "jitter_ps = 16.9\nshare_ring_pct = 99.9\nshare_reference_pct = 0.1\n")
            with self.assertRaises(SystemExit):                       # no contributors
                results.noise_text(folder)
            self.write(folder, "model", "tt", "command.log",
                       notes + "jitter_ps = 16.9\nshare_ring_pct = 99.9\nshare_reference_pct = 0.1\n")
            text = results.noise_text(folder)
            self.assertIn("| ring | -100.0 | -120.0 | -140.0 | -160.0 | 99.9 % |", text)
            self.assertIn("| reference | -130.0 | -130.0 | -130.0 | -130.0 | 0.1 % |", text)
            self.assertIn("jitter 16.9 ps", text)
            self.assertNotIn("ring_free", text)
            self.write(folder, "model", "tt", "command.log", "jitter_ps = 16.9\nshare_ring_pct = 99.9\n")
            with self.assertRaises(SystemExit):
                results.noise_text(folder)

    def test_startup_and_logic_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "model", "tt", "command.log", relock_log(1.2, 1.9)
                       + "coldstart_us = 4.87\nrelock_us = 0.859\nlor_periods = 2.04\nstandby_search_steps = 0\n")
            self.write(folder, "model", "ss_hot", "command.log", relock_log(1.4, None)
                       + "coldstart_us = 5.93\nrelock_us = 0.9\nlor_periods = 2.9\nstandby_search_steps = 0\n")
            text = results.startup_text(folder)
            self.assertIn("| figure (model) | ss_hot | tt |", text)
            self.assertIn("| 5.93 | 4.87 |", text)
            self.assertIn("| relock after a standby of 5, 10 or 35 us, under the logic's KEPT_MAX (us) | 1.4 | 1.2 |", text)
            self.assertIn("| relock after a standby of 70 us, over KEPT_MAX, through the helper (us) | never came | 1.9 |", text)
            self.write(folder, "model", "ss_hot", "command.log", "coldstart_us = 5.93\n")
            with self.assertRaises(SystemExit):
                results.startup_text(folder)
            with self.assertRaises(SystemExit):                       # no flow bench run
                results.logic_text(folder)
            self.write(folder, "flow", "tt", "command.log",
                       "route_violations = 0\nsetup_slack_ns = 0.96\nhold_slack_ns = 0.0923\n"
                       "area_um2 = 14222.4\ncells = 1708\ndie_area_um2 = 34117.8\n")
            text = results.logic_text(folder)
            self.assertIn("| 14222.4 |", text)
            self.assertIn("| 1708 |", text)
            self.assertIn("| 0.092 |", text)
            self.write(folder, "flow", "tt", "command.log", "route_violations = 0\n")
            with self.assertRaises(SystemExit):
                results.logic_text(folder)


def relock_log(under, over, prefix="* run.py: "):
    """A model bench log's two relock notes (None: a relock that never came)."""
    def us(v):
        return "none (a relock never came)" if v is None else f"{v:.3f} us"
    return (f"{prefix}relock_us after the standbys under the logic's KEPT_MAX (5, 10, 35 us): worst over N {us(under)}\n"
            f"{prefix}relock_us after the standbys over the logic's KEPT_MAX (70 us): worst over N {us(over)}\n")


class Conditions(unittest.TestCase):
    """The words beside the cold-start and relock rows: the relock apart under and over KEPT_MAX from the
    model bench's notes, and the pending rows under which a met row is unmet."""

    def write(self, folder, point, text):
        path = os.path.join(folder, "spec", "model", point)
        os.makedirs(path, exist_ok=True)
        with open(os.path.join(path, "command.log"), "w") as handle:
            handle.write(text + "relock_us = 2\n")
        return os.path.join(path, "command.log")

    def test_notes_known(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "tt", relock_log(1.359, 2.019))
            self.assertEqual(results.relock_notes(path), {"under": ("5, 10, 35", 1.359), "over": ("70", 2.019)})
            path = self.write(folder, "tt", relock_log(1.359, None, prefix="* "))
            self.assertEqual(results.relock_notes(path)["over"], ("70", None))

    def test_missing_or_garbled_note_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "tt", relock_log(1.3, 2.0).splitlines()[0] + "\n")
            with self.assertRaises(SystemExit):
                results.relock_notes(path)
            path = self.write(folder, "tt", relock_log(1.3, 2.0).replace("2.000 us", "2.000 ms"))
            with self.assertRaises(SystemExit):
                results.relock_notes(path)

    def test_worst_over_points_in_both_orders(self):
        for a, b in (((1.3, 2.9), (1.45, 1.8)), ((1.45, 1.8), (1.3, 2.9))):
            with tempfile.TemporaryDirectory() as folder:
                self.write(folder, "ff_cold", relock_log(*a))
                self.write(folder, "tt", relock_log(*b))
                got = results.relock_parts(folder)
                self.assertEqual(got["under"][1], 1.45)
                self.assertEqual(got["over"][1], 2.9)
                self.assertEqual(got["under"][2], "ff_cold" if a[0] == 1.45 else "tt")
        with tempfile.TemporaryDirectory() as folder:        # a relock that never came is the worst
            self.write(folder, "ff_cold", relock_log(1.3, None))
            self.write(folder, "tt", relock_log(1.3, 2.9))
            self.assertEqual(results.relock_parts(folder)["over"][1:], (None, "ff_cold"))
            words, _, _ = results.conditions_text("relock", {}, folder)
            self.assertIn("never came after 70 us, over it, at ff_cold", words)
            self.assertIn("1.3 us after those of 5, 10, 35 us", words)

    def test_a_met_row_names_its_pending_rows(self):
        pending = {"model_integer_dtc": "x", "sweep_model_cold_start": "y"}
        words, long, short = results.conditions_text("cold_start", pending, None)
        self.assertIn("without the DTC", words)
        self.assertTrue(long.startswith("met there; unmet with the DTC"))
        self.assertIn("(pending: sweep_model_cold_start)", long)
        self.assertEqual(short, "met there; pending: model_integer_dtc, sweep_model_cold_start")
        with self.assertRaises(SystemExit):                       # the pending row gone: the words must go too
            results.conditions_text("cold_start", {"model_integer_dtc": "x"}, None)
        self.assertEqual(results.conditions_text("jitter", pending, None), (None, None, None))


class PowerByBlock(unittest.TestCase):
    def write(self, folder, point, text):
        Generated.write(self, folder, "loop", point, "command.log", text)

    def test_table_sum_and_samples_left_out(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "tt", "power_mw = 6.8\npower_ring_mw = 2.5\npower_obuf_mw = 1.25\n")
            self.write(folder, "ss_hot", "power_mw = 5.9\npower_ring_mw = 2.0\npower_obuf_mw = 1.0\n")
            self.write(folder, "tt_sample_1", "power_mw = 7.0\n")
            text = results.power_text(folder)
            self.assertIn("| block | ss_hot (mW) | tt (mW) |", text)
            self.assertIn("| ring | 2.000 | 2.500 |", text)
            self.assertIn("| sum of the blocks | 3.000 | 3.750 |", text)
            self.assertIn("| the analog core's supply (power_mw; the logic, pll_ctrl, not included) | 5.900 | 6.800 |", text)
            self.assertNotIn("sample", text)

    def test_missing_or_differing_blocks_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, "tt", "power_mw = 6.8\n")
            with self.assertRaises(SystemExit):
                results.power_text(folder)
            self.write(folder, "tt", "power_mw = 6.8\npower_ring_mw = 2.5\n")
            self.write(folder, "ff_cold", "power_mw = 8.0\npower_iso_mw = 0.5\n")
            with self.assertRaises(SystemExit):
                results.power_text(folder)
