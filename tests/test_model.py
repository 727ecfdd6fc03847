import random
import tempfile
import unittest
from pathlib import Path

from model import agreement, ngspice
from model.rectifier import Rectifier, fit

LOG = """
Circuit: guevolt rectifier model run

vrect_v             =  1.984529e+00 from=  8.312684e-06 to=  1.200000e-05
pin                 =  5.818000e-04 from=  8.312684e-06 to=  1.200000e-05
eta_pct             =  7.90980e+01
"""


class Figures(unittest.TestCase):
    def test_known_values(self):
        found = ngspice.figures(LOG, ["vrect_v", "pin", "eta_pct"])
        self.assertEqual(found, {"vrect_v": 1.984529, "pin": 5.818e-4, "eta_pct": 79.098})

    def test_missing_figure_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            ngspice.figures(LOG, ["vrect_v", "pout"])

    def test_failed_measure_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            ngspice.figures("eta_pct             =   failed\n", ["eta_pct"])

    def test_garbled_number_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            ngspice.figures("vrect_v = 1.9.84\n", ["vrect_v"])

    def test_repeated_figure_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            ngspice.figures("pin = 1e-3\npin = 2e-3\n", ["pin"])

    def test_empty_log_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            ngspice.figures("", ["vrect_v"])


class Deck(unittest.TestCase):
    def test_title_includes_and_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = Path(folder) / "bench.sp"
            bench.write_text("Old title\n.param emf=1.5\nr1 a 0 1k\n.END\n")
            text = ngspice.deck("New title", bench, {"emf": 1.3}, includes=["header.spice"])
        lines = text.splitlines()
        self.assertEqual(lines[0], "New title")
        self.assertEqual(lines[1], ".include header.spice")
        self.assertNotIn("Old title", text)
        self.assertEqual(lines[-1], ".end")
        self.assertEqual([line.lower() for line in lines].count(".end"), 1)
        # the override must come after the default, since the last .param wins
        self.assertGreater(lines.index(".param emf=1.3"), lines.index(".param emf=1.5"))


class Fit(unittest.TestCase):
    truth = Rectifier(k=1.8, v0=0.26, rout=2000.0, p0=30e-6, vd=0.3, rloss=400.0)
    grid = [(1.3, 100e-6), (1.3, 200e-6), (1.7, 150e-6), (1.7, 300e-6), (1.5, 200e-6)]

    def points(self, rectifier):
        return [(emf, load, rectifier.vrect(emf, load), rectifier.pin(emf, load))
                for emf, load in self.grid]

    def test_recovers_known_parameters(self):
        found = fit(self.points(self.truth))
        for name in ("k", "v0", "rout", "p0", "vd", "rloss"):
            self.assertAlmostEqual(getattr(found, name) / getattr(self.truth, name), 1.0, places=4, msg=name)

    def test_known_prediction(self):
        # 1.8 * 1.5 - 0.26 - 2000 * 230 uA
        self.assertAlmostEqual(self.truth.vrect(1.5, 230e-6), 1.98, places=9)
        found = fit(self.points(self.truth))
        self.assertAlmostEqual(found.vrect(1.5, 230e-6), 1.98, places=6)
        self.assertAlmostEqual(found.efficiency(1.5, 230e-6), self.truth.efficiency(1.5, 230e-6), places=6)

    def test_order_of_runs_does_not_matter(self):
        points = self.points(self.truth)
        forward = fit(points)
        shuffled = points[:]
        random.Random(1).shuffle(shuffled)
        backward = fit(list(reversed(shuffled)))
        self.assertAlmostEqual(forward.rout, backward.rout, places=6)
        self.assertAlmostEqual(forward.p0, backward.p0, places=12)

    def test_output_resistance_sign(self):
        # a harder load must lower the rail
        found = fit(self.points(self.truth))
        self.assertGreater(found.vrect(1.5, 100e-6), found.vrect(1.5, 300e-6))

    def test_too_few_runs_fail(self):
        with self.assertRaises(ValueError):
            fit(self.points(self.truth)[:3])

    def test_runs_that_do_not_span_both_axes_fail(self):
        with self.assertRaises(ValueError):
            fit([(1.5, load, 2.0, 1e-3) for load in (1e-4, 2e-4, 3e-4, 4e-4)])

    def test_runs_on_one_line_fail(self):
        line = [(1.3, 100e-6), (1.4, 150e-6), (1.6, 250e-6), (1.7, 300e-6)]
        with self.assertRaises(ValueError):
            fit([(emf, load, self.truth.vrect(emf, load), self.truth.pin(emf, load)) for emf, load in line])

    def test_value_that_is_not_a_number_fails(self):
        points = self.points(self.truth)
        points[2] = (1.6, 250e-6, float("nan"), 1e-3)
        with self.assertRaises(ValueError):
            fit(points)


class Agreement(unittest.TestCase):
    def test_predicted_point_is_not_fitted(self):
        # The row compares a prediction, so its point must not be among the fit runs.
        self.assertNotIn(agreement.CHECK_RUN, agreement.FIT_RUNS)
        self.assertTrue(all(emf != agreement.CHECK_RUN[0] for emf, _ in agreement.FIT_RUNS))

    def test_settled_runs_pass(self):
        limit = agreement.DRIFT_LIMIT_MV
        results = [{"drift_mv": 0.0}, {"drift_mv": 0.9 * limit}, {"drift_mv": -0.9 * limit}]
        self.assertEqual(agreement.unsettled(["a", "b", "c"], results), [])

    def test_drifting_runs_fail(self):
        limit = agreement.DRIFT_LIMIT_MV
        results = [{"drift_mv": 1.1 * limit}, {"drift_mv": 0.0}, {"drift_mv": -1.1 * limit},
                   {"drift_mv": float("nan")}]
        self.assertEqual(agreement.unsettled(["a", "b", "c", "d"], results), ["a", "c", "d"])

    def test_drift_labels(self):
        self.assertEqual(agreement.label(1.6, 100e-6), "1v6_100u")
        self.assertEqual(agreement.label(1.5, 230e-6), "1v5_230u")
        labels = {agreement.label(*run) for run in agreement.FIT_RUNS + [agreement.CHECK_RUN]}
        self.assertEqual(len(labels), len(agreement.FIT_RUNS) + 1)


if __name__ == "__main__":
    unittest.main()
