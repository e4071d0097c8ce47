# Run folder files, phase wrapping and command line shared by the bench post scripts

import math
import os
import re
import sys

import numpy

NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")
SETTING = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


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


# "name = number" lines, every one of the required names present
def read_settings(path, required):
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

    for name in required:
        if name not in values:
            raise Refused(f"{path}: no {name}")
    return values


# Line number and fields of each line that is not blank, the header first
def read_lines(path):
    lines = [(number, line.split())
             for number, line in enumerate(read_text(path).splitlines(), 1) if line.strip()]
    if not lines:
        raise Refused(f"{path}: file is empty")
    return lines


# The wanted columns, found by their lower-case names in the header, and the
# line number of each row
def read_columns(path, lines, wanted):
    header_number, header = lines[0]
    names = [name.lower() for name in header]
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
    return numpy.array(rows), numbers


# Phase into (-180, 180], as the deck wraps it
def wrapped(degrees):
    return degrees - 360 * numpy.ceil((degrees - 180) / 360)


# The run folder from the command line, else the one signoff names
def run_folder(arguments, script):
    if len(arguments) > 1:
        raise Refused(f"usage: {script} [FOLDER]")
    if arguments:
        return arguments[0]
    if os.environ.get("SIGNOFF_DIR"):
        return os.environ["SIGNOFF_DIR"]
    raise Refused("no run folder given and SIGNOFF_DIR is not set")


def print_figures(figures):
    # Rounding first keeps a tiny negative value from printing as -0.000000.
    for name, value in figures.items():
        print(f"{name} = {round(value, 6) + 0.0:.6f}")


# A refusal ends the script with one line and exit status 1
def run(main, script):
    try:
        main(sys.argv[1:])
    except Refused as refusal:
        print(f"Error: {script}: {refusal}", file=sys.stderr)
        sys.exit(1)
