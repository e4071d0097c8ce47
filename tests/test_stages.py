# benches/stages.py on stage waveforms written here: frequency, period, errors and refusals

import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "stages.py")

FREQ = 860e6
PERIOD = 1 / FREQ
POINTS = 200
LEAD = 3
WINDOW = 8
VDD = 1.8
RAMP = 0.04
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NAMES = ("f_mhz", "period_err_ppm", "err_90_deg", "err_180_deg", "err_270_deg", "err_max_deg",
         "edge_err_max_deg", "duty_split_pct")


def times():
    return numpy.arange((LEAD + WINDOW + 1) * POINTS + 1) * PERIOD / POINTS


def pulses(centre, duty=0.5, scale=1.0):
    # Trapezoid crossing VDD/2 at centre +/- duty/2, in periods of its own
    # (scale input periods), with RAMP periods from rail to rail
    distance = (times() / PERIOD / scale - centre + 0.5) % 1 - 0.5
    return VDD * numpy.clip((duty / 2 + RAMP / 2 - numpy.abs(distance)) / RAMP, 0, 1)


def stage(lags=(90, 180, 270), duties=(0.5, 0.5, 0.5, 0.5), scale=1.0):
    centres = [0.3037] + [0.3037 + lag / 360 for lag in lags]
    return [pulses(centre / scale, duty, scale) for centre, duty in zip(centres, duties)]


def header(count):
    return ["window_time"] + [f"s{number}_{phase}" for number in range(1, count + 1) for phase in range(4)]


class StageTests(unittest.TestCase):

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = scratch.name

    def write(self, stages, names=None, count=None, window_lines=None, start=0):
        if count is None:
            count = len(stages)
        if window_lines is None:
            window = {
                "freq": FREQ,
                "tw0": LEAD * PERIOD,
                "tw1": (LEAD + WINDOW) * PERIOD,
                "vsupply": VDD,
                "stages": count,
            }
            window_lines = [f"{name} = {value:.10e}" for name, value in window.items()]
        with open(os.path.join(self.folder, "stage_window.txt"), "w") as channel:
            channel.write("\n".join(window_lines) + "\n")

        waves = [wave for outputs in stages for wave in outputs]
        table = numpy.column_stack([times()] + waves)[start:]
        if names is None:
            names = header(len(stages))
        with open(os.path.join(self.folder, "stage_waves.txt"), "w") as channel:
            channel.write("".join(f" {name:<18}" for name in names) + "\n")
            numpy.savetxt(channel, table, fmt=" %.10e ", delimiter="")

    def run_script(self, *arguments):
        environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                              cwd=ROOT, env=environment, timeout=30)

    def figures(self, count):
        done = self.run_script(self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        found = {}
        for line in done.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                self.assertNotIn(match[1], found, "figure printed twice")
                found[match[1]] = float(match[2])
        expected = [f"stage_{number}_{name}" for number in range(1, count + 1) for name in NAMES]
        self.assertEqual(sorted(found), sorted(expected))
        return found

    def assertRefused(self, pattern, arguments=None):
        if arguments is None:
            arguments = [self.folder]
        done = self.run_script(*arguments)
        self.assertEqual(done.returncode, 1)
        self.assertFalse([line for line in done.stdout.splitlines() if FIGURE.match(line)], done.stdout)
        self.assertRegex(done.stderr, r"(?m)^Error: stages: .*" + pattern)

    # Hand values
    def test_locked_stage(self):
        self.write([stage()])
        found = self.figures(1)
        self.assertAlmostEqual(found["stage_1_f_mhz"], 860.0, delta=1e-3)
        self.assertAlmostEqual(found["stage_1_period_err_ppm"], 0.0, delta=1)
        self.assertAlmostEqual(found["stage_1_err_max_deg"], 0.0, delta=0.01)

    def test_lag_of_91_degrees_on_the_second_stage(self):
        self.write([stage(), stage(lags=(91, 180, 270))])
        found = self.figures(2)
        self.assertAlmostEqual(found["stage_1_err_90_deg"], 0.0, delta=0.01)
        self.assertAlmostEqual(found["stage_2_err_90_deg"], 1.0, delta=0.01)
        self.assertAlmostEqual(found["stage_2_err_180_deg"], 0.0, delta=0.01)
        self.assertAlmostEqual(found["stage_2_err_max_deg"], 1.0, delta=0.01)

    def test_second_stage_at_half_rate(self):
        self.write([stage(), stage(scale=2.0)])
        found = self.figures(2)
        self.assertAlmostEqual(found["stage_1_f_mhz"], 860.0, delta=1e-3)
        self.assertAlmostEqual(found["stage_2_f_mhz"], 430.0, delta=1e-3)
        self.assertAlmostEqual(found["stage_2_period_err_ppm"], 1e6, delta=1)
        self.assertAlmostEqual(found["stage_1_period_err_ppm"], 0.0, delta=1)

    def test_one_output_150_ppm_slow(self):
        outputs = stage()
        outputs[2] = pulses((0.3037 + 0.5) / 1.00015, scale=1.00015)
        self.write([outputs])
        self.assertAlmostEqual(self.figures(1)["stage_1_period_err_ppm"], 150.0, delta=2)

    def test_lead_of_91_degrees_wraps_to_179(self):
        self.write([stage(lags=(-91, 180, 270))])
        self.assertAlmostEqual(self.figures(1)["stage_1_err_90_deg"], 179.0, delta=0.01)

    # Pulse centres set the phase whatever the duty
    # Pulses centred in quadrature: the pairs' duties split by 10 points, so
    # outputs 1 and 3 rise 0.05 period (18 degrees) early or late
    def test_duty_45_then_55(self):
        self.write([stage(duties=(0.45, 0.55, 0.45, 0.55))])
        found = self.figures(1)
        self.assertAlmostEqual(found["stage_1_err_max_deg"], 0.0, delta=0.01)
        self.assertAlmostEqual(found["stage_1_duty_split_pct"], -10.0, delta=0.01)
        self.assertAlmostEqual(found["stage_1_edge_err_max_deg"], 18.0, delta=0.01)

    def test_duty_55_then_45(self):
        self.write([stage(duties=(0.55, 0.45, 0.55, 0.45))])
        found = self.figures(1)
        self.assertAlmostEqual(found["stage_1_err_max_deg"], 0.0, delta=0.01)
        self.assertAlmostEqual(found["stage_1_duty_split_pct"], 10.0, delta=0.01)
        self.assertAlmostEqual(found["stage_1_edge_err_max_deg"], 18.0, delta=0.01)

    def test_equal_duty_reads_no_split(self):
        self.write([stage(duties=(0.4, 0.4, 0.4, 0.4))])
        found = self.figures(1)
        self.assertAlmostEqual(found["stage_1_duty_split_pct"], 0.0, delta=0.01)
        self.assertAlmostEqual(found["stage_1_edge_err_max_deg"], 0.0, delta=0.01)

    # The largest error, 0.51 against 0.49, on either output and with either sign
    def test_largest_on_90_then_270(self):
        self.write([stage(lags=(90.51, 180, 270.49))])
        found = self.figures(1)
        self.assertAlmostEqual(found["stage_1_err_max_deg"], 0.51, delta=0.002)

    def test_largest_on_270_then_90(self):
        self.write([stage(lags=(90.49, 180, 270.51))])
        found = self.figures(1)
        self.assertAlmostEqual(found["stage_1_err_max_deg"], 0.51, delta=0.002)

    def test_largest_negative_on_90(self):
        self.write([stage(lags=(89.49, 180, 270.49))])
        found = self.figures(1)
        self.assertAlmostEqual(found["stage_1_err_90_deg"], -0.51, delta=0.002)
        self.assertAlmostEqual(found["stage_1_err_max_deg"], 0.51, delta=0.002)

    def test_largest_negative_on_270(self):
        self.write([stage(lags=(90.49, 180, 269.49))])
        found = self.figures(1)
        self.assertAlmostEqual(found["stage_1_err_270_deg"], -0.51, delta=0.002)
        self.assertAlmostEqual(found["stage_1_err_max_deg"], 0.51, delta=0.002)

    def test_largest_on_180(self):
        self.write([stage(lags=(90.49, 180.51, 270))])
        self.assertAlmostEqual(self.figures(1)["stage_1_err_max_deg"], 0.51, delta=0.002)

    # Refusals
    def test_one_rise_in_the_window(self):
        outputs = stage()
        outputs[1] = numpy.where(times() < (LEAD + 1) * PERIOD, outputs[1], 0.0)
        self.write([stage(), outputs])
        self.assertRefused(r"s2_1 has 1 rising crossings at VDD/2 in the window")

    def test_flat_output(self):
        outputs = stage()
        outputs[3] = numpy.full_like(outputs[3], VDD)
        self.write([outputs])
        self.assertRefused(r"s1_3 has 0 rising crossings")

    def test_garbled_value(self):
        self.write([stage()])
        path = os.path.join(self.folder, "stage_waves.txt")
        with open(path) as channel:
            lines = channel.readlines()
        fields = lines[100].split()
        fields[3] = "1.2x"
        lines[100] = " ".join(fields) + "\n"
        with open(path, "w") as channel:
            channel.writelines(lines)
        self.assertRefused(r"stage_waves\.txt line 101: s1_2 \"1\.2x\" is not a number")

    def test_nan_value(self):
        outputs = stage()
        outputs[0][LEAD * POINTS + 50] = numpy.nan
        self.write([outputs])
        self.assertRefused(r"stage_waves\.txt line \d+: s1_0 \"nan\" is not a number")

    def test_garbled_window_line(self):
        self.write([stage()], window_lines=[
            f"freq = {FREQ:.10e}",
            f"tw0 = {LEAD * PERIOD:.10e}",
            f"tw1 {(LEAD + WINDOW) * PERIOD:.10e}",
            f"vsupply = {VDD:.10e}",
            "stages = 1",
        ])
        self.assertRefused(r"stage_window\.txt line 3: expected")

    def test_stage_count_not_whole(self):
        self.write([stage()], window_lines=[
            f"freq = {FREQ:.10e}",
            f"tw0 = {LEAD * PERIOD:.10e}",
            f"tw1 = {(LEAD + WINDOW) * PERIOD:.10e}",
            f"vsupply = {VDD:.10e}",
            "stages = 1.5",
        ])
        self.assertRefused(r"stages 1\.5 is not a positive whole number")

    def test_missing_column(self):
        self.write([stage()], names=header(1)[:-1] + ["s1_4"])
        self.assertRefused(r"column s1_4 is not an output of stages 1 to 1")

    def test_fewer_stages_than_the_count(self):
        self.write([stage()], count=2)
        self.assertRefused(r"stage_waves\.txt line 1: no s2_0 column")

    def test_more_stages_than_the_count(self):
        self.write([stage(), stage()], count=1)
        self.assertRefused(r"column s2_0 is not an output of stages 1 to 1")

    def test_missing_waves(self):
        self.write([stage()])
        os.remove(os.path.join(self.folder, "stage_waves.txt"))
        self.assertRefused(r"stage_waves\.txt: no such file")

    def test_missing_window(self):
        self.write([stage()])
        os.remove(os.path.join(self.folder, "stage_window.txt"))
        self.assertRefused(r"stage_window\.txt: no such file")

    def test_missing_folder(self):
        self.assertRefused(r"no_such_run: no such folder", [os.path.join(self.folder, "no_such_run")])


if __name__ == "__main__":
    unittest.main()
