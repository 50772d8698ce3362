"""Known-answer tests of the latch-up and wide-metal spacing check"""

import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import check_rules  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "check_rules.py")
LAYER = check_rules.LAYERS


class Drawing:
    def __init__(self, top="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYER[layer]) if layer in LAYER else self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def polygon(self, layer, points):
        index = self.layout.layer(*LAYER[layer])
        self.top.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
        return self

    def tie(self, left, bottom, size=1.0):
        self.box("Activ", left, bottom, left + size, bottom + size)
        self.box("pSD", left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1)
        self.box("Cont", left + 0.4, bottom + 0.4, left + 0.56, bottom + 0.56)
        return self

    def nplus(self, left, bottom, right, top):
        return self.box("Activ", left, bottom, right, top)

    def write(self, folder, name="block.gds"):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


class Case(unittest.TestCase):
    def setUp(self):
        self.folder_handle = tempfile.TemporaryDirectory()
        self.folder = self.folder_handle.name

    def tearDown(self):
        self.folder_handle.cleanup()

    def check(self, drawing, name="block.gds"):
        path = drawing.write(self.folder, name)
        with contextlib.redirect_stdout(io.StringIO()):
            report = check_rules.check_file(path)
        self.assertEqual(report.error, "", report.error)
        return report

    def result(self, report, rule):
        matches = [result for result in report.results if result.rule == rule]
        self.assertEqual(len(matches), 1)
        return matches[0]

    def assertPasses(self, report, rule):
        result = self.result(report, rule)
        self.assertEqual(result.error, "")
        self.assertEqual(result.violations, [], f"{rule} flagged {result.violations}")

    def assertFails(self, report, rule, value, delta):
        result = self.result(report, rule)
        self.assertEqual(result.error, "")
        self.assertTrue(result.violations, f"{rule} passed")
        self.assertAlmostEqual(result.worst(), value, delta=delta)
        return result

    def assertOnlyFails(self, report, rule):
        failed = [result.rule for result in report.results if result.violations or result.error]
        self.assertEqual(failed, [rule])


class TieDistance(Case):
    def test_straight_19_passes(self):
        report = self.check(Drawing().tie(0, 0).nplus(10, 0.2, 20, 0.8))
        self.assertPasses(report, "LU.b")
        self.assertIn("farthest N+ Activ 19.00", self.result(report, "LU.b").note)
        self.assertFalse(report.failed())

    def test_straight_21_fails(self):
        report = self.check(Drawing().tie(0, 0).nplus(10, 0.2, 22, 0.8))
        result = self.assertFails(report, "LU.b", 21.0, 0.01)
        self.assertEqual(len(result.violations), 1)
        self.assertGreater(result.violations[0].x, 20.0)
        self.assertLessEqual(result.violations[0].x, 22.0)
        self.assertOnlyFails(report, "LU.b")

    def test_left_and_below_measured_too(self):
        report = self.check(Drawing().tie(0, 0).nplus(-21, 0.2, -15, 0.8).nplus(0.2, -20, 0.8, -12))
        result = self.assertFails(report, "LU.b", 21.0, 0.01)
        self.assertEqual(len(result.violations), 1)
        self.assertLess(result.violations[0].x, -15)

    def test_diagonal_uses_true_distance(self):
        passing = self.check(Drawing().tie(0, 0).nplus(14.5, 14.5, 15, 15))
        self.assertPasses(passing, "LU.b")
        failing = self.check(Drawing().tie(0, 0).nplus(15.5, 15.5, 16, 16))
        self.assertFails(failing, "LU.b", 15 * 2 ** 0.5, 0.01)

    def test_worst_in_both_orders(self):
        for first, second in (((26, 0.2, 31, 0.8), (-25, 0.2, -20, 0.8)),
                              ((-30, 0.2, -25, 0.8), (21, 0.2, 26, 0.8))):
            drawing = Drawing().tie(0, 0).nplus(*first).nplus(*second)
            result = self.assertFails(self.check(drawing), "LU.b", 30.0, 0.01)
            self.assertEqual(sorted(round(violation.value) for violation in result.violations), [25, 30])

    def test_nearest_of_two_ties(self):
        report = self.check(Drawing().tie(0, 0).tie(40, 0).nplus(18, 0.2, 22, 0.8))
        self.assertPasses(report, "LU.b")

    def test_ring_tie_hole(self):
        def ring(inner):
            drawing = Drawing()
            outer = inner + 2
            for layer, grow in (("Activ", 0), ("pSD", 0.1)):
                drawing.box(layer, -outer - grow, -outer - grow, outer + grow, -inner + grow)
                drawing.box(layer, -outer - grow, inner - grow, outer + grow, outer + grow)
                drawing.box(layer, -outer - grow, -outer - grow, -inner + grow, outer + grow)
                drawing.box(layer, inner - grow, -outer - grow, outer + grow, outer + grow)
            drawing.box("Cont", -outer + 0.5, -0.08, -outer + 0.66, 0.08)
            return drawing.nplus(-0.5, -0.5, 0.5, 0.5)

        self.assertPasses(self.check(ring(19)), "LU.b")
        self.assertFails(self.check(ring(24)), "LU.b", 24.0, 0.01)

    def test_nwell_area_is_not_judged(self):
        drawing = Drawing().tie(0, 0).nplus(50, 0, 60, 1).box("NWell", 48, -2, 62, 3)
        report = self.check(drawing)
        self.assertPasses(report, "LU.b")
        self.assertFalse(report.failed())

    def test_pplus_and_blocked_areas_are_not_judged(self):
        drawing = Drawing().tie(0, 0)
        drawing.box("Activ", 50, 0, 60, 1).box("pSD", 49, -1, 61, 2)
        drawing.box("Activ", 0, 50, 1, 60).box("nSD:block", -1, 49, 2, 61)
        self.assertPasses(self.check(drawing), "LU.b")

    def test_pwell_block_is_not_judged(self):
        drawing = Drawing().tie(0, 0).nplus(50, 0, 60, 1).box("PWell:block", 48, -2, 62, 3)
        self.assertPasses(self.check(drawing), "LU.b")

    def test_nwell_tie_does_not_count(self):
        drawing = Drawing().tie(0, 0).box("NWell", -2, -2, 3, 3).tie(30, 0).nplus(5, 0.2, 22, 0.8)
        self.assertFails(self.check(drawing), "LU.b", 25.0, 0.01)

    def test_tie_without_contact_does_not_count(self):
        drawing = Drawing().tie(0, 0).nplus(10, 0.2, 22, 0.8)
        drawing.box("Activ", 30, 0, 31, 1).box("pSD", 29.9, -0.1, 31.1, 1.1)
        self.assertFails(self.check(drawing), "LU.b", 21.0, 0.01)

    def test_npn_activ_is_not_a_tie(self):
        drawing = Drawing().nplus(0, 0, 1, 1)
        drawing.box("Activ", 5, 0, 6, 1).box("pSD", 4, -1, 7, 2).box("Cont", 5.4, 0.4, 5.56, 0.56)
        drawing.box("TRANS", 4, -1, 7, 2)
        result = self.result(self.check(drawing), "LU.b")
        self.assertIn("no substrate tie", result.error)


class WideSpacing(Case):
    def metal1(self, space, run=2.0, width=0.4, below=False):
        drawing = Drawing().box("Metal1", 0, 0, 5, width)
        if below:
            return drawing.box("Metal1", 1, -space - 0.2, 1 + run, -space)
        return drawing.box("Metal1", 1, width + space, 1 + run, width + space + 0.2)

    def test_space(self):
        self.assertFails(self.check(self.metal1(0.21)), "M1.e", 0.21, 0.001)
        self.assertOnlyFails(self.check(self.metal1(0.21)), "M1.e")
        self.assertPasses(self.check(self.metal1(0.23)), "M1.e")

    def test_run(self):
        self.assertPasses(self.check(self.metal1(0.21, run=0.9)), "M1.e")
        self.assertPasses(self.check(self.metal1(0.21, run=1.0)), "M1.e")
        self.assertFails(self.check(self.metal1(0.21, run=1.1)), "M1.e", 0.21, 0.001)

    def test_width(self):
        self.assertPasses(self.check(self.metal1(0.21, width=0.29)), "M1.e")
        self.assertFails(self.check(self.metal1(0.21, width=0.31)), "M1.e", 0.21, 0.001)

    def test_neighbour_below(self):
        self.assertFails(self.check(self.metal1(0.21, below=True)), "M1.e", 0.21, 0.001)
        self.assertPasses(self.check(self.metal1(0.23, below=True)), "M1.e")
        self.assertPasses(self.check(self.metal1(0.21, run=0.9, below=True)), "M1.e")

    def test_vertical_lines(self):
        drawing = Drawing().box("Metal1", 0, 0, 0.4, 5).box("Metal1", 0.61, 1, 0.81, 3)
        self.assertFails(self.check(drawing), "M1.e", 0.21, 0.001)
        drawing = Drawing().box("Metal1", 0, 0, 0.4, 5).box("Metal1", -0.43, 1, -0.23, 3)
        self.assertPasses(self.check(drawing), "M1.e")

    def test_short_wide_line_beside_long_narrow_line(self):
        drawing = Drawing().box("Metal1", 1, 0, 3, 0.4).box("Metal1", 0, 0.61, 8, 0.81)
        self.assertFails(self.check(drawing), "M1.e", 0.21, 0.001)

    def test_notch_in_one_shape(self):
        drawing = Drawing().polygon("Metal1", [(0, 0), (0, 0.81), (3, 0.81), (3, 0.61), (0.4, 0.61),
                                               (0.4, 0.4), (5, 0.4), (5, 0)])
        self.assertFails(self.check(drawing), "M1.e", 0.21, 0.001)

    def test_run_counts_wide_part_only(self):
        def widened(length):
            drawing = Drawing().polygon("Metal1", [(0, 0), (0, 0.2), (5, 0.2), (5, 0), (2 + length, 0),
                                                   (2 + length, -0.2), (2, -0.2), (2, 0)])
            return drawing.box("Metal1", 0, 0.41, 5, 0.61)

        self.assertPasses(self.check(widened(0.9)), "M1.e")
        self.assertPasses(self.check(widened(1.0)), "M1.e")
        self.assertFails(self.check(widened(1.1)), "M1.e", 0.21, 0.001)

    def test_worst_in_both_orders(self):
        for above, below in ((0.21, 0.19), (0.19, 0.21)):
            drawing = Drawing().box("Metal1", 0, 0, 5, 0.4)
            drawing.box("Metal1", 1, 0.4 + above, 3, 0.6 + above)
            drawing.box("Metal1", 1, -below - 0.2, 3, -below)
            result = self.assertFails(self.check(drawing), "M1.e", 0.19, 0.001)
            self.assertEqual(sorted(round(violation.value, 3) for violation in result.violations), [0.19, 0.21])

    def test_upper_metals(self):
        for level in range(2, 6):
            layer = f"Metal{level}"
            rule = f"M{level}.e"
            with self.subTest(layer=layer):
                failing = self.check(Drawing().box(layer, 0, 0, 5, 0.4).box(layer, 1, 0.63, 3, 0.83))
                self.assertFails(failing, rule, 0.23, 0.001)
                self.assertOnlyFails(failing, rule)
                self.assertPasses(self.check(Drawing().box(layer, 0, 0, 5, 0.4).box(layer, 1, 0.65, 3, 0.85)), rule)
                self.assertPasses(self.check(Drawing().box(layer, 0, 0, 5, 0.38).box(layer, 1, 0.61, 3, 0.81)), rule)
                self.assertPasses(self.check(Drawing().box(layer, 0, 0, 5, 0.4).box(layer, 1, 0.63, 1.9, 0.83)), rule)

    def huge(self, layer, space, width=10.5, run=11.0):
        return Drawing().box(layer, 0, 0, 12, width).box(layer, 0.5, width + space, 0.5 + run, width + space + 1)

    def test_huge_lines(self):
        for layer, rule in (("Metal1", "M1.f"), ("Metal3", "M3.f")):
            with self.subTest(layer=layer):
                failing = self.check(self.huge(layer, 0.5))
                self.assertFails(failing, rule, 0.5, 0.001)
                self.assertOnlyFails(failing, rule)
                self.assertPasses(self.check(self.huge(layer, 0.61)), rule)
                self.assertPasses(self.check(self.huge(layer, 0.5, run=9.5)), rule)
                self.assertPasses(self.check(self.huge(layer, 0.5, width=9.5)), rule)

    def topmetal2(self, space, width=5.5, run=55.0):
        return Drawing().box("TopMetal2", 0, 0, 60, width).box("TopMetal2", 2, width + space, 2 + run, width + space + 2)

    def test_topmetal2(self):
        failing = self.check(self.topmetal2(4.5))
        self.assertFails(failing, "TM2.bR", 4.5, 0.001)
        self.assertOnlyFails(failing, "TM2.bR")
        self.assertPasses(self.check(self.topmetal2(5.1)), "TM2.bR")
        self.assertPasses(self.check(self.topmetal2(4.5, run=45)), "TM2.bR")
        self.assertPasses(self.check(self.topmetal2(4.5, width=4.5)), "TM2.bR")


class BadInput(Case):
    def run_script(self, *paths):
        return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)

    def test_missing_file(self):
        run = self.run_script(os.path.join(self.folder, "absent.gds"))
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no such file", run.stdout)

    def test_garbled_file(self):
        path = os.path.join(self.folder, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"this is not a layout\n" * 20)
        run = self.run_script(path)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("not a GDS file", run.stdout)

    def test_truncated_file(self):
        path = Drawing().tie(0, 0).nplus(2, 0, 3, 1).write(self.folder, "whole.gds")
        with open(path, "rb") as handle:
            data = handle.read()
        cut = os.path.join(self.folder, "cut.gds")
        with open(cut, "wb") as handle:
            handle.write(data[:len(data) // 2])
        run = self.run_script(cut)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("ERROR", run.stdout)

    def test_other_format(self):
        path = Drawing().tie(0, 0).write(self.folder, "block.oas")
        run = self.run_script(path)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("not a GDS file", run.stdout)

    def test_no_top_cell(self):
        path = os.path.join(self.folder, "empty.gds")
        db.Layout().write(path)
        run = self.run_script(path)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no top cell", run.stdout)

    def test_two_top_cells(self):
        drawing = Drawing("first").box("Metal1", 0, 0, 1, 1)
        drawing.layout.create_cell("second")
        run = self.run_script(drawing.write(self.folder, "block.gds"))
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("2 top cells", run.stdout)
        passing = self.run_script(drawing.write(self.folder, "first.gds"))
        self.assertEqual(passing.returncode, 0, passing.stdout)

    def test_no_checked_layers(self):
        path = Drawing().box((63, 0), 0, 0, 5, 5).box("NWell", 0, 0, 5, 5).write(self.folder)
        run = self.run_script(path)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no shapes on any checked layer", run.stdout)

    def test_nplus_without_any_tie(self):
        path = Drawing().nplus(0, 0, 1, 1).box("Metal1", 0, 0, 1, 1).write(self.folder)
        run = self.run_script(path)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no substrate tie", run.stdout)

    def test_one_bad_file_fails_the_run(self):
        good = Drawing().tie(0, 0).nplus(2, 0, 3, 1).write(self.folder, "good.gds")
        run = self.run_script(good, os.path.join(self.folder, "absent.gds"))
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("SUMMARY good.gds LU.b Activ: PASS", run.stdout)


class Output(Case):
    def test_violation_line_and_exit(self):
        path = Drawing().box("Metal1", 0, 0, 5, 0.4).box("Metal1", 1, 0.61, 3, 0.81).write(self.folder)
        run = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
        self.assertEqual(run.returncode, 1)
        self.assertIn("VIOLATION M1.e Metal1 at (2.000, 0.505) um: 0.210 um, required at least 0.220 um", run.stdout)
        self.assertIn("SUMMARY block.gds M1.e Metal1: FAIL 1 violations, worst 0.210 um", run.stdout)
        self.assertIn("SUMMARY block.gds LU.b Activ: PASS", run.stdout)

    def test_clean_exit(self):
        path = Drawing().tie(0, 0).nplus(2, 0, 3, 1).box("Metal1", 0, 0, 5, 0.4).write(self.folder)
        run = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stdout)
        self.assertIn("checking LU.b", run.stdout)
        self.assertTrue(run.stdout.rstrip().endswith("PASS"))


if __name__ == "__main__":
    unittest.main()
