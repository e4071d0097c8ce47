#!/usr/bin/env python3
# Sine fit of the phase bench gates, run by signoff after each run of benches/phase.sp

import math
import os

import numpy

from wavefiles import (Refused, print_figures, read_columns, read_lines, read_settings, run, run_folder,
                       wrapped)

WINDOW_KEYS = ("freq", "tw0", "tw1", "vsupply", "err_90_deg", "err_180_deg", "err_270_deg")
OUTPUTS = ("v(lo0)", "v(lo90)", "v(lo180)", "v(lo270)")

# An output must swing this share of the supply over the window, and its
# fundamental must reach the smaller share, before we trust its phase.
MIN_SWING = 0.10
MIN_FUNDAMENTAL = 0.01


# An output that switches but not at the input frequency (a ring at half
# rate) has no phase to fit. The run still holds its crossing figures, which
# put it outside the locked row, so the fit prints none of its own and says
# why, and the rows that read them count the run as not measured.
class Unfit(Exception):
    pass


def read_window(path):
    values = read_settings(path, WINDOW_KEYS)
    if values["freq"] <= 0:
        raise Refused(f"{path}: freq {values['freq']:g} is not positive")
    if values["vsupply"] <= 0:
        raise Refused(f"{path}: vsupply {values['vsupply']:g} is not positive")
    periods = (values["tw1"] - values["tw0"]) * values["freq"]
    if periods < 1 - 1e-6:
        raise Refused(f"{path}: the window from tw0 to tw1 holds {periods:.3g} periods, fewer than one")
    return values


def read_waves(path):
    table, numbers = read_columns(path, read_lines(path), ("time",) + OUTPUTS)
    if len(table) < 3:
        raise Refused(f"{path}: {len(table)} rows of data, too few for a fit")
    return table[:, 0], table[:, 1:], numbers


def fit(folder):
    if not os.path.isdir(folder):
        raise Refused(f"{folder}: no such folder")
    window_path = os.path.join(folder, "phase_window.txt")
    waves_path = os.path.join(folder, "phase_waves.txt")
    window = read_window(window_path)
    times, voltages, numbers = read_waves(waves_path)

    # time grid
    steps = numpy.diff(times)
    if numpy.any(steps <= 0):
        number = numbers[int(numpy.argmax(steps <= 0)) + 1]
        raise Refused(f"{waves_path} line {number}: time does not increase")
    step = (times[-1] - times[0]) / (len(times) - 1)
    deviations = numpy.abs(steps - step)
    if numpy.max(deviations) > 1e-3 * step:
        number = numbers[int(numpy.argmax(deviations)) + 1]
        raise Refused(f"{waves_path} line {number}: time step differs from the mean step of {step:.6g} s")
    period = 1 / window["freq"]
    if step > period / 10:
        raise Refused(f"{waves_path}: time step {step:.4g} s is coarser than a tenth of the period")

    # window
    tw0, tw1 = window["tw0"], window["tw1"]
    slack = 1e-6 * step
    if times[0] > tw0 + slack:
        raise Refused(f"{waves_path}: table starts at {times[0]:.6g} s, after tw0 {tw0:.6g} s")
    if times[-1] < tw1 - step - slack:
        raise Refused(f"{waves_path}: table is cut short at {times[-1]:.6g} s, before tw1 {tw1:.6g} s")
    # Samples are taken from half a step ahead of each bound, so a time printed a
    # hair off tw0 or tw1 still falls on the intended side.
    inside = (times >= tw0 - step / 2) & (times < tw1 - step / 2)
    times = times[inside] - tw0
    voltages = voltages[inside]

    vsupply = window["vsupply"]
    swings = numpy.ptp(voltages, axis=0)
    for name, swing in zip(OUTPUTS, swings):
        if swing < MIN_SWING * vsupply:
            raise Refused(f"{waves_path}: {name} swings {swing:.4g} V in the window, "
                          f"under {MIN_SWING:.0%} of the {vsupply:g} V supply")

    # c + a cos(wt) + b sin(wt), all four outputs at once
    angle = 2 * math.pi * window["freq"] * times
    basis = numpy.column_stack([numpy.ones_like(angle), numpy.cos(angle), numpy.sin(angle)])
    coefficients = numpy.linalg.lstsq(basis, voltages, rcond=None)[0]
    cosines, sines = coefficients[1], coefficients[2]
    amplitudes = numpy.hypot(cosines, sines)
    for name, amplitude in zip(OUTPUTS, amplitudes):
        if not math.isfinite(amplitude):
            raise Refused(f"{waves_path}: the fundamental of {name} came out as {amplitude}")
        if amplitude < MIN_FUNDAMENTAL * vsupply:
            raise Unfit(f"{name} has a fundamental of {amplitude:.4g} V, "
                        f"under {MIN_FUNDAMENTAL:.0%} of the {vsupply:g} V supply")

    # A delay of tau puts the fitted phase at w tau, so the phase difference is the lag behind lo0.
    phases = numpy.degrees(numpy.arctan2(sines, cosines))
    lags = phases[1:] - phases[0]
    errors = wrapped(lags - numpy.array([90, 180, 270]))
    crossings = numpy.array([window["err_90_deg"], window["err_180_deg"], window["err_270_deg"]])
    gap = numpy.max(numpy.abs(wrapped(crossings - errors)))

    figures = {
        "fit_err_90_deg": float(errors[0]),
        "fit_err_180_deg": float(errors[1]),
        "fit_err_270_deg": float(errors[2]),
        "fit_gap_deg": float(gap),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise Refused(f"{waves_path}: {name} came out as {value}")
    return figures


def main(arguments):
    folder = run_folder(arguments, "sinefit.py")
    try:
        figures = fit(folder)
    except Unfit as reason:
        print(f"sinefit: no fit figures, {reason}")
        return
    print_figures(figures)


if __name__ == "__main__":
    run(main, "sinefit")
