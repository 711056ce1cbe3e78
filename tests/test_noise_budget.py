# ------------------------------------------------------------------------------
# test_noise_budget.py    tests of the phase noise and jitter budget
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "model", "noise_budget.py")
sys.path.insert(0, os.path.join(ROOT, "model"))

import noise_budget as budget  # noqa: E402

GRID = np.geomspace(1e4, 1e8, 41)
PHASES = np.arange(12) * 2 * math.pi / 12


def quiet():
    """A loop near the typical design point with every source silent."""
    entries = {
        "corner": "tt",
        "icp": [50e-6], "ip": [400e-6], "kz": [420e6], "kp": [33e6], "rp": [30e3],
        "cz": [20.6e-12], "cp": [0.5e-12], "ratio": [32], "period": [8e-9], "overlap": [150e-12],
        "tail_white": [0.0], "reference_floor": [-400.0], "edge_reference": [0.0], "edge_feedback": [0.0],
        "isf_fall": [math.pi],
        "grid": list(GRID),
        "isf_phase": list(PHASES), "isf_value": list(np.cos(PHASES)),
        "bias_phase": list(PHASES), "bias_isf": list(np.cos(PHASES)), "bias_white": [0.0] * 12,
        "bias_flicker": [0.0] * 12,
    }
    for key in budget.SPECTRUM_KEYS:
        entries[key] = [0.0] * GRID.size
    return entries


def text(entries, order=None):
    names = order if order is not None else list(entries)
    lines = ["# test input"]
    for name in names:
        values = entries[name]
        lines.append(f"{name} {values}" if isinstance(values, str)
                     else name + " " + " ".join(repr(float(value)) for value in values))
    return "\n".join(lines) + "\n"


def run(entries):
    return budget.budget(budget.parse(text(entries)))


# ==============================================================================
# Integration against closed forms
# ==============================================================================

class Integration(unittest.TestCase):
    f = np.geomspace(budget.BAND[0], budget.BAND[1], budget.POINTS)

    def test_white(self):
        # S = 1e-13 rad^2/Hz over 100 kHz to 62.5 MHz at 2 GHz
        expected = math.sqrt(1e-13 * (62.5e6 - 100e3)) / (2 * math.pi * 2e9)
        measured = budget.jitter(self.f, np.full(self.f.size, 1e-13), 2e9)
        self.assertAlmostEqual(measured / expected, 1.0, delta=1e-4)

    def test_one_over_f_squared(self):
        # S = A / f^2 integrates to A (1/f1 - 1/f2)
        area = 1e-2
        expected = math.sqrt(area * (1 / 100e3 - 1 / 62.5e6)) / (2 * math.pi * 2e9)
        measured = budget.jitter(self.f, area / self.f ** 2, 2e9)
        self.assertAlmostEqual(measured / expected, 1.0, delta=1e-4)

    def test_switched_mean(self):
        # cos(x - d) switched at 0 and pi has the mean -(2/pi) sin d; the
        # samples miss both switching points
        phases = (np.arange(20) + 0.37) * 2 * math.pi / 20
        for shift in (0.1, -0.2):
            expected = -2 / math.pi * math.sin(shift)
            measured = budget.switched_mean(phases, np.cos(phases - shift), math.pi)
            self.assertAlmostEqual(measured, expected, delta=0.01 * abs(expected))

    def test_cycle_mean(self):
        # a + b cos x on twelve even phases, given in a shuffled order
        order = np.array([5, 0, 11, 3, 8, 1, 10, 2, 7, 4, 9, 6])
        values = 0.3 + 2.0 * np.cos(PHASES)
        self.assertAlmostEqual(budget.cycle_mean(PHASES[order], values[order]), 0.3, places=12)
        self.assertAlmostEqual(budget.cycle_mean(PHASES[order], values[order] ** 2), 0.09 + 2.0, places=12)


# ==============================================================================
# Whole budget
# ==============================================================================

class Budget(unittest.TestCase):
    def test_reference_in_a_wide_loop(self):
        # With |G| far above 1 over the band the output follows N times the
        # reference, and the 2 GHz output halves the 4 GHz phase: the time
        # jitter is that of the reference, sqrt(S (f2 - f1)) / (2 pi fref).
        entries = quiet()
        entries.update(ip=[1.0], kp=[1e12], rp=[1e3], cp=[0.0], period=[8e-9], reference_floor=[-150.0])
        expected = math.sqrt(2e-15 * (62.5e6 - 100e3)) / (2 * math.pi * 125e6) * 1e12
        result = run(entries)
        self.assertAlmostEqual(result["jitter_reference_ps"] / expected, 1.0, delta=1e-3)
        self.assertAlmostEqual(result["jitter_ps"] / expected, 1.0, delta=1e-3)
        self.assertAlmostEqual(result["phase_noise_1m_dbc"], -150 + 20 * math.log10(16), delta=0.01)

    def test_order_and_total(self):
        entries = quiet()
        entries.update(reference_floor=[-150.0], edge_feedback=[200e-15], tail_white=[1e-21])
        entries["pump_proportional_on"] = list(1e-20 * np.ones(GRID.size))
        entries["vcm_voltage"] = list(1e-14 * np.ones(GRID.size))
        entries["gate_voltage"] = list(1e-16 * np.ones(GRID.size))
        entries["bias_white"] = [5e-22] * 12
        forward = run(entries)
        backward = budget.budget(budget.parse(text(entries, list(reversed(list(entries))))))
        for name, value in forward.items():
            self.assertEqual(value, backward[name], name)
        squares = sum(forward[f"jitter_{name}_ps"] ** 2 for name in budget.SHARES)
        self.assertAlmostEqual(math.sqrt(squares) / forward["jitter_ps"], 1.0, delta=1e-9)
        for name in budget.SHARES:
            self.assertGreater(forward[f"jitter_{name}_ps"], 0.0, name)


# ==============================================================================
# Loop shaping
# ==============================================================================

class Shaping(unittest.TestCase):
    data = budget.parse(text(quiet()))

    def test_low_offset(self):
        path = budget.transfers(self.data, np.array([1.0]))
        # the reference reaches the output times N, the oscillator not at all
        self.assertAlmostEqual(path["input"][0] / 32 ** 2, 1.0, delta=1e-6)
        self.assertLess(path["oscillator"][0], 1e-20)
        # a current into vz stands for an input phase of 2 pi i / Icp
        self.assertAlmostEqual(path["vz_current"][0] / (2 * math.pi * 32 / 50e-6) ** 2, 1.0, delta=1e-6)

    def test_high_offset(self):
        f = np.array([10e9])
        path = budget.transfers(self.data, f)
        self.assertAlmostEqual(path["oscillator"][0], 1.0, delta=1e-4)
        self.assertLess(path["input"][0], 1e-6)
        # a gate voltage acts on the free oscillator, 2 pi (Kz + Kp) / s
        expected = (2 * math.pi * (420e6 + 33e6) / (2 * math.pi * f[0])) ** 2
        self.assertAlmostEqual(path["gate_voltage"][0] / expected, 1.0, delta=1e-4)


# ==============================================================================
# Bad input
# ==============================================================================

class Input(unittest.TestCase):
    def script(self, content):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write(content)
            path = handle.name
        try:
            return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
        finally:
            os.unlink(path)

    def test_good_input_passes(self):
        done = self.script(text(quiet()))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertRegex(done.stdout, r"(?m)^jitter_ps = \S+$")
        self.assertIn("estimate", done.stdout.lower())

    def test_missing_key(self):
        entries = quiet()
        del entries["overlap"]
        done = self.script(text(entries))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("overlap", done.stderr)

    def test_garbled_value(self):
        done = self.script(text(quiet()).replace("icp 5e-05", "icp 5e-O5"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("icp", done.stderr)

    def test_short_spectrum(self):
        entries = quiet()
        entries["vcm_voltage"] = entries["vcm_voltage"][:-1]
        with self.assertRaises(budget.BudgetError):
            budget.parse(text(entries))

    def test_negative_density(self):
        entries = quiet()
        entries["bias_white"] = [-1e-22] + [0.0] * 11
        with self.assertRaises(budget.BudgetError):
            budget.parse(text(entries))

    def test_missing_file(self):
        done = subprocess.run([sys.executable, SCRIPT, os.path.join(ROOT, "tests", "cases", "absent.txt")],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
