#!/usr/bin/env python3
# Frequency and phase error of every corrector stage, run by tenphasor bench -stages after the sine fit

import math
import os
import re
import sys

import numpy

WINDOW_KEYS = ("freq", "tw0", "tw1", "vsupply", "stages")
TIME = "window_time"
NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")
SETTING = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
NODE = re.compile(r"s([0-9]+)_([0-9]+)")


class Refused(Exception):
    pass


def read_text(path):
    try:
        with open(path, "r", encoding="ascii") as channel:
            return channel.read()
    except FileNotFoundError:
        raise Refused(f"{path}: no such file")
    except UnicodeDecodeError:
        raise Refused(f"{path}: not a text file")
    except OSError as error:
        raise Refused(f"{path}: {error.strerror.lower()}")


def read_window(path):
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SETTING.fullmatch(line)
        if not match:
            raise Refused(f"{path} line {number}: expected \"name = number\", got \"{line.strip()}\"")
        name, value = match.groups()
        if not NUMBER.fullmatch(value):
            raise Refused(f"{path} line {number}: {name} \"{value}\" is not a number")
        if name in values:
            raise Refused(f"{path} line {number}: {name} is given twice")
        values[name] = float(value)

    for name in WINDOW_KEYS:
        if name not in values:
            raise Refused(f"{path}: no {name}")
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
    lines = [(number, line.split())
             for number, line in enumerate(read_text(path).splitlines(), 1) if line.strip()]
    if not lines:
        raise Refused(f"{path}: file is empty")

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
    columns = []
    for name in wanted:
        count = names.count(name)
        if count == 0:
            raise Refused(f"{path} line {header_number}: no {name} column")
        if count > 1:
            raise Refused(f"{path} line {header_number}: {count} columns named {name}")
        columns.append(names.index(name))

    rows = []
    numbers = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise Refused(f"{path} line {number}: {len(fields)} fields where the header has {len(header)}")
        for index, field in enumerate(fields):
            if not NUMBER.fullmatch(field) or not math.isfinite(float(field)):
                raise Refused(f"{path} line {number}: {header[index]} \"{field}\" is not a number")
        rows.append([float(fields[index]) for index in columns])
        numbers.append(number)
    if len(rows) < 2:
        raise Refused(f"{path}: {len(rows)} rows of data")

    table = numpy.array(rows)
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


def wrapped(degrees):
    # into (-180, 180], as the deck does
    return degrees - 360 * numpy.ceil((degrees - 180) / 360)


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
    if len(arguments) > 1:
        raise Refused("usage: stages.py [FOLDER]")
    if arguments:
        folder = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        raise Refused("no run folder given and SIGNOFF_DIR is not set")

    # Rounding first keeps a tiny negative value from printing as -0.000000.
    for name, value in measure(folder).items():
        print(f"{name} = {round(value, 6) + 0.0:.6f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Refused as refusal:
        print(f"Error: stages: {refusal}", file=sys.stderr)
        sys.exit(1)
