# benches/sinefit.py on waveforms written here: phase, duty, gap and refusals

import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "sinefit.py")

FREQ = 860e6
PERIOD = 1 / FREQ
POINTS = 100
LEAD = 3
WINDOW = 8
VDD = 1.8
RAMP = 0.04
COLUMNS = ("time", "v(lo0)", "v(lo90)", "v(lo180)", "v(lo270)")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def times():
    return numpy.arange((LEAD + WINDOW + 1) * POINTS + 1) * PERIOD / POINTS


def pulses(centre, duty=0.5):
    # Trapezoid crossing VDD/2 at centre +/- duty/2, all in periods, with RAMP
    # periods from rail to rail.
    distance = (times() / PERIOD - centre + 0.5) % 1 - 0.5
    return VDD * numpy.clip((duty / 2 + RAMP / 2 - numpy.abs(distance)) / RAMP, 0, 1)


def half_rate(centre):
    # Square wave at half the input frequency, centre in input periods
    distance = (times() / PERIOD / 2 - centre / 2 + 0.5) % 1 - 0.5
    return VDD * numpy.clip((0.25 + RAMP / 4 - numpy.abs(distance)) / (RAMP / 2), 0, 1)


def quadrature(lags=(90, 180, 270), duties=(0.5, 0.5, 0.5, 0.5)):
    centres = [0.3037] + [0.3037 + lag / 360 for lag in lags]
    return [pulses(centre, duty) for centre, duty in zip(centres, duties)]


class SineFitTests(unittest.TestCase):

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = scratch.name

    def write(self, waves, crossings=(0, 0, 0), names=COLUMNS, window_lines=None):
        if window_lines is None:
            window = {
                "freq": FREQ,
                "tw0": LEAD * PERIOD,
                "tw1": (LEAD + WINDOW) * PERIOD,
                "vsupply": VDD,
                "err_90_deg": crossings[0],
                "err_180_deg": crossings[1],
                "err_270_deg": crossings[2],
            }
            window_lines = [f"{name} = {value:.10e}" for name, value in window.items()]
        with open(os.path.join(self.folder, "phase_window.txt"), "w") as channel:
            channel.write("\n".join(window_lines) + "\n")

        columns = numpy.column_stack([times()[:len(waves[0])]] + list(waves))
        table = columns[:, [COLUMNS.index(name) for name in names]]
        with open(os.path.join(self.folder, "phase_waves.txt"), "w") as channel:
            channel.write("".join(f" {name:<18}" for name in names) + "\n")
            numpy.savetxt(channel, table, fmt=" %.10e ", delimiter="")

    def run_script(self, *arguments, environment=None):
        # One BLAS thread, or numpy starts a thread per core in every run.
        environment = dict(os.environ if environment is None else environment, OPENBLAS_NUM_THREADS="1")
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                              cwd=ROOT, env=environment, timeout=30)

    def figures(self, environment=None):
        done = self.run_script(self.folder, environment=environment)
        self.assertEqual(done.returncode, 0, done.stderr)
        found = {}
        for line in done.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                self.assertNotIn(match[1], found, "figure printed twice")
                found[match[1]] = float(match[2])
        self.assertEqual(sorted(found), ["fit_err_180_deg", "fit_err_270_deg", "fit_err_90_deg", "fit_gap_deg"])
        return found

    def assertRefused(self, pattern, arguments=None, environment=None):
        if arguments is None:
            arguments = [self.folder]
        done = self.run_script(*arguments, environment=environment)
        self.assertEqual(done.returncode, 1)
        self.assertFalse([line for line in done.stdout.splitlines() if FIGURE.match(line)], done.stdout)
        self.assertRegex(done.stdout + done.stderr, r"(?m)^Error: sinefit: .*" + pattern)

    # Phase
    def test_lag_of_91_degrees(self):
        self.write(quadrature(lags=(91, 180, 270)))
        found = self.figures()
        self.assertAlmostEqual(found["fit_err_90_deg"], 1.0, delta=0.01)
        self.assertAlmostEqual(found["fit_err_180_deg"], 0.0, delta=0.01)
        self.assertAlmostEqual(found["fit_err_270_deg"], 0.0, delta=0.01)

    def test_lo90_leading_by_90_degrees(self):
        # The fit reads close to +/-180, so the gap to -179.8 must wrap to 0.2.
        self.write(quadrature(lags=(-90, 180, 270)), crossings=(-179.8, 0, 0))
        found = self.figures()
        self.assertAlmostEqual(abs(found["fit_err_90_deg"]), 180.0, delta=0.01)
        self.assertAlmostEqual(found["fit_gap_deg"], 0.2, delta=0.01)

    def test_pure_sine_by_hand(self):
        # lo90 lags by 93.5 degrees, so its error is 93.5 - 90 = 3.5
        angle = 2 * math.pi * FREQ * times()
        waves = [VDD / 2 * (1 + numpy.cos(angle - math.radians(lag))) for lag in (0, 93.5, 180, 270)]
        self.write(waves)
        self.assertAlmostEqual(self.figures()["fit_err_90_deg"], 3.5, delta=1e-3)

    def test_columns_in_any_order(self):
        self.write(quadrature(lags=(91, 180, 270)), names=("v(lo270)", "v(lo90)", "time", "v(lo180)", "v(lo0)"))
        self.assertAlmostEqual(self.figures()["fit_err_90_deg"], 1.0, delta=0.01)

    def test_folder_from_signoff_dir(self):
        self.write(quadrature(lags=(91, 180, 270)))
        environment = dict(os.environ, SIGNOFF_DIR=self.folder)
        found = self.figures(environment)
        self.assertAlmostEqual(found["fit_err_90_deg"], 1.0, delta=0.01)

    # Pulse centres set the phase whatever the duty
    def test_duty_45_then_55(self):
        self.write(quadrature(duties=(0.45, 0.55, 0.45, 0.55)))
        for name, value in self.figures().items():
            self.assertAlmostEqual(value, 0.0, delta=0.01, msg=name)

    def test_duty_55_then_45(self):
        self.write(quadrature(duties=(0.55, 0.45, 0.55, 0.45)))
        for name, value in self.figures().items():
            self.assertAlmostEqual(value, 0.0, delta=0.01, msg=name)

    # Gap between crossing and fitted errors
    def test_gap_worst_negative_on_lo90(self):
        self.write(quadrature(), crossings=(-0.6, 0.1, 0.4))
        self.assertAlmostEqual(self.figures()["fit_gap_deg"], 0.6, delta=0.01)

    def test_gap_worst_positive_on_lo90(self):
        self.write(quadrature(), crossings=(0.6, 0.1, -0.4))
        self.assertAlmostEqual(self.figures()["fit_gap_deg"], 0.6, delta=0.01)

    def test_gap_worst_negative_on_lo270(self):
        self.write(quadrature(), crossings=(0.4, 0.1, -0.6))
        self.assertAlmostEqual(self.figures()["fit_gap_deg"], 0.6, delta=0.01)

    def test_gap_worst_positive_on_lo270(self):
        self.write(quadrature(), crossings=(-0.4, 0.1, 0.6))
        self.assertAlmostEqual(self.figures()["fit_gap_deg"], 0.6, delta=0.01)

    # Outputs at half rate switch but have no fundamental at the input frequency
    def assertUnfit(self, pattern):
        done = self.run_script(self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertFalse([line for line in done.stdout.splitlines() if FIGURE.match(line)], done.stdout)
        self.assertRegex(done.stdout, r"(?m)^sinefit: no fit figures, " + pattern)

    def test_all_at_half_rate(self):
        self.write([half_rate(centre) for centre in (0.3037, 0.8037, 1.3037, 1.8037)])
        self.assertUnfit(r"v\(lo0\) has a fundamental of [0-9.e-]+ V, under 1% of the 1.8 V supply")

    def test_lo90_at_half_rate(self):
        waves = quadrature()
        waves[1] = half_rate(0.5537)
        self.write(waves)
        self.assertUnfit(r"v\(lo90\) has a fundamental")

    def test_lo270_at_half_rate(self):
        waves = quadrature()
        waves[3] = half_rate(1.0537)
        self.write(waves)
        self.assertUnfit(r"v\(lo270\) has a fundamental")

    def half_rate_with_fundamental(self, share):
        waves = quadrature()
        angle = 2 * math.pi * FREQ * times()
        waves[1] = half_rate(0.5537) + share * VDD * numpy.cos(angle)
        self.write(waves)

    def test_fundamental_just_under_the_share(self):
        self.half_rate_with_fundamental(0.0099)
        self.assertUnfit(r"v\(lo90\) has a fundamental of 0.0178\d* V")

    def test_fundamental_just_over_the_share(self):
        self.half_rate_with_fundamental(0.0101)
        self.figures()

    # Refusals
    def test_flat_output(self):
        waves = quadrature()
        waves[2] = numpy.full_like(waves[2], VDD / 2) + 0.05 * waves[2]
        self.write(waves)
        self.assertRefused(r"phase_waves\.txt: v\(lo180\) swings")

    def test_table_cut_short(self):
        self.write([wave[:-POINTS * 3 // 2] for wave in quadrature()])
        self.assertRefused(r"phase_waves\.txt: .*cut short")

    def test_missing_column(self):
        self.write(quadrature(), names=("time", "v(lo0)", "v(lo90)", "v(lo180)"))
        self.assertRefused(r"phase_waves\.txt line 1: no v\(lo270\) column")

    def test_nan_in_waves(self):
        waves = quadrature()
        waves[1][LEAD * POINTS + 50] = numpy.nan
        self.write(waves)
        self.assertRefused(r"phase_waves\.txt line \d+: v\(lo90\) \"nan\" is not a number")

    def test_garbled_window_line(self):
        self.write(quadrature(), window_lines=[
            f"freq = {FREQ:.10e}",
            f"tw0 = {LEAD * PERIOD:.10e}",
            f"tw1 {(LEAD + WINDOW) * PERIOD:.10e}",
            f"vsupply = {VDD:.10e}",
            "err_90_deg = 0", "err_180_deg = 0", "err_270_deg = 0",
        ])
        self.assertRefused(r"phase_window\.txt line 3: expected")

    def test_missing_folder(self):
        self.assertRefused(r"no_such_run: no such folder", [os.path.join(self.folder, "no_such_run")])

    def test_no_folder_and_no_signoff_dir(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        self.assertRefused(r"SIGNOFF_DIR is not set", [], environment)


if __name__ == "__main__":
    unittest.main()
