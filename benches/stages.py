#!/usr/bin/env python3
# Frequency and phase error of every corrector stage, run by tenphasor bench -stages after the sine fit

import math
import os
import re

import numpy

from wavefiles import (Refused, print_figures, read_columns, read_lines, read_settings, run, run_folder,
                       wrapped)

WINDOW_KEYS = ("freq", "tw0", "tw1", "vsupply", "stages")
TIME = "window_time"
NODE = re.compile(r"s([0-9]+)_([0-9]+)")


def read_window(path):
    values = read_settings(path, WINDOW_KEYS)
    for name in ("freq", "vsupply"):
        if values[name] <= 0:
            raise Refused(f"{path}: {name} {values[name]:g} is not positive")
    if values["tw1"] <= values["tw0"]:
        raise Refused(f"{path}: the window ends at {values['tw1']:g} s, not after its start")
    stages = values["stages"]
    if stages != round(stages) or stages < 1:
        raise Refused(f"{path}: stages {stages:g} is not a positive whole number")
    values["stages"] = int(round(stages))
    return values


# Columns by name: the time and every stage output up to the count
def read_waves(path, stages):
    lines = read_lines(path)
    header_number, header = lines[0]
    names = [name.lower() for name in header]
    for name in names:
        if name == TIME:
            continue
        match = NODE.fullmatch(name)
        if not match:
            raise Refused(f"{path} line {header_number}: unknown column {name}")
        stage, phase = int(match[1]), int(match[2])
        if not 1 <= stage <= stages or phase > 3:
            raise Refused(f"{path} line {header_number}: column {name} is not an output of stages 1 to {stages}")
    wanted = [TIME] + [f"s{stage}_{phase}" for stage in range(1, stages + 1) for phase in range(4)]
    table, numbers = read_columns(path, lines, wanted)
    if len(table) < 2:
        raise Refused(f"{path}: {len(table)} rows of data")

    times = table[:, 0]
    steps = numpy.diff(times)
    if numpy.any(steps <= 0):
        number = numbers[int(numpy.argmax(steps <= 0)) + 1]
        raise Refused(f"{path} line {number}: time does not increase")
    return times, table[:, 1:]


def crossings(times, levels, threshold, rising):
    # linear between samples, as ngspice's meas takes them
    high = levels > threshold
    edges = numpy.flatnonzero(high[1:] & ~high[:-1] if rising else high[:-1] & ~high[1:])
    start, end = levels[edges], levels[edges + 1]
    return times[edges] + (threshold - start) / (end - start) * (times[edges + 1] - times[edges])


# Rises in the window whose pulse closes before the data ends, and their falls
def pulses(name, times, levels, window):
    threshold = window["vsupply"] / 2
    rises = crossings(times, levels, threshold, True)
    falls = crossings(times, levels, threshold, False)
    rises = rises[(rises >= window["tw0"]) & (rises < window["tw1"])]
    rises = rises[rises < falls[-1]] if len(falls) else rises[:0]
    if len(rises) < 2:
        raise Refused(f"{name} has {len(rises)} rising crossings at VDD/2 in the window")
    closing = falls[numpy.searchsorted(falls, rises, side="right")]
    return rises, closing


def stage_figures(stage, times, levels, window):
    period = 1 / window["freq"]
    edges = [pulses(f"s{stage}_{phase}", times, levels[:, phase], window) for phase in range(4)]

    # mean period from the edge spacing, and from the count in the window
    frequencies = []
    drift = 0.0
    for rises, _ in edges:
        spacing = (rises[-1] - rises[0]) / (len(rises) - 1)
        counted = (window["tw1"] - window["tw0"]) / len(rises)
        frequencies.append(1 / spacing)
        drift = max(drift, abs(spacing - period), abs(counted - period))

    # pulse centres period by period against output 0
    pairs = min(len(rises) for rises, _ in edges)
    centres = [(rises[:pairs] + falls[:pairs]) / 2 for rises, falls in edges]
    errors = [float(wrapped(numpy.mean((centres[phase] - centres[0]) / period * 360 - 90 * phase)))
              for phase in (1, 2, 3)]

    # Rising edges, which the output stages take, and the duty of the pairs
    # 0/2 against 1/3, whose split turns into rising-edge error
    edge_errors = [float(wrapped(numpy.mean((edges[phase][0][:pairs] - edges[0][0][:pairs]) / period * 360
                                            - 90 * phase))) for phase in (1, 2, 3)]
    duties = [float(numpy.mean(falls[:pairs] - rises[:pairs])) / period * 100 for rises, falls in edges]

    prefix = f"stage_{stage}_"
    return {
        prefix + "f_mhz": float(numpy.mean(frequencies)) / 1e6,
        prefix + "period_err_ppm": drift / period * 1e6,
        prefix + "err_90_deg": errors[0],
        prefix + "err_180_deg": errors[1],
        prefix + "err_270_deg": errors[2],
        prefix + "err_max_deg": max(abs(error) for error in errors),
        prefix + "edge_err_max_deg": max(abs(error) for error in edge_errors),
        prefix + "duty_split_pct": (duties[0] + duties[2] - duties[1] - duties[3]) / 2,
    }


def measure(folder):
    if not os.path.isdir(folder):
        raise Refused(f"{folder}: no such folder")
    window = read_window(os.path.join(folder, "stage_window.txt"))
    stages = window["stages"]
    times, levels = read_waves(os.path.join(folder, "stage_waves.txt"), stages)

    figures = {}
    for stage in range(1, stages + 1):
        figures.update(stage_figures(stage, times, levels[:, 4 * (stage - 1):4 * stage], window))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise Refused(f"{name} came out as {value}")
    return figures


def main(arguments):
    print_figures(measure(run_folder(arguments, "stages.py")))


if __name__ == "__main__":
    run(main, "stages")
