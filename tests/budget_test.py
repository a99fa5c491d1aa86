import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402

CASES = ROOT / "tests" / "cases"
CARRIER = 1e9


def white_jitter(level, low, high):
    return math.sqrt(2 * level * (high - low)) / (2 * math.pi * CARRIER)


class Integration(unittest.TestCase):
    frequency = np.logspace(3, 9, 61)

    def test_white_spectrum(self):
        level = np.full_like(self.frequency, 1e-11)
        got = budget.integrate_jitter(self.frequency, level, 1e4, 25e6, CARRIER)
        self.assertAlmostEqual(got / white_jitter(1e-11, 1e4, 25e6), 1, delta=0.02)

    def test_four_times_the_power_doubles_the_jitter(self):
        one = budget.integrate_jitter(self.frequency, np.full_like(self.frequency, 1e-11), 1e4, 25e6, CARRIER)
        four = budget.integrate_jitter(self.frequency, np.full_like(self.frequency, 4e-11), 1e4, 25e6, CARRIER)
        self.assertAlmostEqual(four / one, 2, delta=0.01)

    def test_white_frequency_noise(self):
        # L = a / f^2 integrates to a (1/low - 1/high)
        a = 1e-9 * 1e12
        level = a / self.frequency ** 2
        got = budget.integrate_jitter(self.frequency, level, 1e4, 25e6, CARRIER)
        expected = math.sqrt(2 * a * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * CARRIER)
        self.assertAlmostEqual(got / expected, 1, delta=0.02)

    def test_swapped_offset_band_fails(self):
        level = np.full_like(self.frequency, 1e-11)
        with self.assertRaises(budget.BudgetError):
            budget.integrate_jitter(self.frequency, level, 25e6, 1e4, CARRIER)

    def test_band_outside_the_data_fails(self):
        level = np.full_like(self.frequency, 1e-11)
        with self.assertRaises(budget.BudgetError):
            budget.integrate_jitter(self.frequency, level, 1e2, 25e6, CARRIER)

    def test_swapped_band_in_the_inputs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            text = (CASES / "budget_inputs.txt").read_text()
            text = text.replace("offset_low_hz 1e4", "offset_low_hz 25e6").replace(
                "offset_high_hz 25e6", "offset_high_hz 1e4")
            (Path(folder) / "inputs.txt").write_text(text)
            with self.assertRaises(budget.BudgetError):
                budget.budget(folder)


class NoiseFiles(unittest.TestCase):
    def test_good_file(self):
        vectors = budget.read_raw(CASES / "noise_good.raw")
        self.assertEqual(list(vectors["frequency"]), [1e3, 1e6, 1e9])
        totals = budget.device_totals(vectors)
        # the .id part is not added to its device's total
        self.assertAlmostEqual(totals[(0, "xma")][1], (2e-11) ** 2, delta=1e-30)
        self.assertAlmostEqual(totals[(0, "xrb")][0], (2e-12) ** 2, delta=1e-32)

    def test_truncated_file_fails(self):
        with self.assertRaises(budget.BudgetError):
            budget.read_raw(CASES / "noise_truncated.raw")

    def test_missing_file_fails(self):
        with self.assertRaises(budget.BudgetError):
            budget.read_raw(CASES / "no_such_noise.raw")


class Weighting(unittest.TestCase):
    frequency = np.array([1e3, 1e6, 1e9])

    def test_constant_isf_and_white_noise(self):
        # h = 1e13 rad/C on node a, 1e-22 A^2/Hz of white noise
        isf = {"a": np.array([[0.0, 1e13], [0.5, 1e13]])}
        totals = {(point, "xm"): np.full(3, 1e-22) for point in range(4)}
        terms, unweighted = budget.core_phase_noise(
            self.frequency, totals, [("xm", "mos", "fai", "a", "vss")], isf, {}, {"vss"}, 4)
        expected = 1e26 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2)
        self.assertAlmostEqual(terms[("fai", "xm")][1] / expected, 1, delta=1e-9)
        self.assertEqual(unweighted, [])

    def test_noise_only_where_the_isf_is_zero(self):
        # the device is noisy in the half cycle where h is zero
        isf = {"a": np.array([[0.0, 0.0], [0.25, 0.0], [0.5, 1e13], [0.75, 1e13]])}
        totals = {(point, "xm"): np.full(3, 1e-22 if point < 2 else 0.0) for point in range(4)}
        terms, _ = budget.core_phase_noise(
            self.frequency, totals, [("xm", "mos", "fai", "a", "vss")], isf, {}, {"vss"}, 4)
        self.assertLess(terms[("fai", "xm")][1], 1e-30)

    def test_node_without_isf_is_listed(self):
        totals = {(point, "xr"): np.full(3, 1e-24) for point in range(4)}
        terms, unweighted = budget.core_phase_noise(
            self.frequency, totals, [("xr", "res", "fai", "tap", "vss")], {}, {}, {"vss"}, 4)
        self.assertEqual(unweighted, ["xr"])
        self.assertEqual(terms, {})


def raw_text(names, rows):
    lines = ["Title: * test", "Flags: real", f"No. Variables: {len(names) + 1}",
             f"No. Points: {len(rows)}", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{k + 1}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def write_folder(folder, loops):
    folder = Path(folder)
    frequency = [1e3, 1e6, 1e9]
    text = (CASES / "budget_inputs.txt").read_text().replace("bias_points 16", "bias_points 1")
    text = text.replace("loop ref500 50e6 55e-6 140e6\n", "".join(f"loop {loop}\n" for loop in loops))
    text += "group bias xbias bias\ngroup pump xcp pump\n"
    (folder / "inputs.txt").write_text(text)
    (folder / "isf.txt").write_text("outp 0.0 1e13\noutp 0.5 -1e13\n")
    (folder / "devices.txt").write_text("xmx mos pair outp vss\n")
    (folder / "core_noise.raw").write_text(raw_text(
        ["onoise.m.x0_xmx.msky130_fd_pr__nfet_01v8"], [[f, 1e-11] for f in frequency]))
    (folder / "bias_noise.raw").write_text(raw_text(
        ["onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8"], [[f, 10.0] for f in frequency]))
    (folder / "pump_noise.raw").write_text(raw_text(
        ["onoise.m.xcp.xm1.msky130_fd_pr__nfet_01v8"], [[f, 1e-11] for f in frequency]))


class Worst(unittest.TestCase):
    def run_budget(self, loops):
        with tempfile.TemporaryDirectory() as folder:
            write_folder(folder, loops)
            figures, _unweighted, worst, _rows = budget.budget(folder)
        return figures, worst

    def test_worst_lock_point_in_both_orders(self):
        slow = "slow 50e6 55e-6 70e6"
        fast = "fast 50e6 55e-6 280e6"
        first, worst_first = self.run_budget([slow, fast])
        second, worst_second = self.run_budget([fast, slow])
        self.assertEqual(worst_first, "slow")
        self.assertEqual(worst_second, "slow")
        self.assertEqual(first["jitter_ps"], second["jitter_ps"])
        self.assertGreater(first["jitter_slow_ps"], first["jitter_fast_ps"])

    def test_shares_add_up(self):
        figures, _ = self.run_budget(["ref500 50e6 55e-6 140e6"])
        shares = sum(value for name, value in figures.items() if name.startswith("jitter_share_"))
        self.assertAlmostEqual(shares, 100, delta=0.5)


class Spectra(unittest.TestCase):
    def test_total_is_the_sum_of_the_sources_at_the_worst_point(self):
        with tempfile.TemporaryDirectory() as folder:
            write_folder(folder, ["fast 50e6 55e-6 280e6", "slow 50e6 55e-6 70e6"])
            budget.budget(folder)
            lines = (Path(folder) / "spectra.txt").read_text().splitlines()
        self.assertIn("slow", lines[0])
        header = lines[1].split()
        self.assertEqual(header[:2], ["offset_hz", "total"])
        self.assertIn("pair", header)
        rows = [[float(field) for field in line.split()] for line in lines[2:]]
        self.assertGreater(len(rows), 50)
        self.assertAlmostEqual(rows[0][0], 1e4, delta=1)
        for row in rows:
            power = sum(10 ** (level / 10) for level in row[2:])
            self.assertAlmostEqual(10 * math.log10(power), row[1], delta=0.01)

    def test_total_integrates_to_the_jitter(self):
        with tempfile.TemporaryDirectory() as folder:
            write_folder(folder, ["ref500 50e6 55e-6 140e6"])
            figures, *_ = budget.budget(folder)
            lines = (Path(folder) / "spectra.txt").read_text().splitlines()
        rows = np.array([[float(field) for field in line.split()[:2]] for line in lines[2:]])
        level = 10 ** (rows[:, 1] / 10)
        power = np.trapezoid(level * rows[:, 0], x=np.log(rows[:, 0]))
        jitter = math.sqrt(2 * power) / (2 * math.pi * CARRIER) * 1e12
        self.assertAlmostEqual(jitter / figures["jitter_ps"], 1, delta=0.05)


class Loop(unittest.TestCase):
    def test_crossover_moves_with_the_gain(self):
        # above the zero the gain falls as 1/f^2, so four times the gain
        # doubles fc when the zero and pole are far off
        r, c1, c2 = 30e3, 13.6e-12, 0.7e-12
        low, _ = budget.crossover(50e6, 55e-6, 140e6, r, c1, c2, 20)
        high, _ = budget.crossover(50e6, 4 * 55e-6, 140e6, r, c1, c2, 20)
        self.assertGreater(high / low, 1.5)
        self.assertLess(high / low, 4)


if __name__ == "__main__":
    unittest.main()
