"""Readers for what the model's ngspice decks write: ASCII raw files and name = value lists."""

import math
import re

import numpy as np

_VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_values(text, names):
    """{name: float} from 'name = number' lines, failing on a missing, repeated or unreadable name"""
    found = {}
    for line in text.splitlines():
        match = _VALUE_LINE.match(line)
        if not match:
            if line.strip():
                raise ValueError(f"unreadable line: {line!r}")
            continue
        name, token = match.groups()
        if name in found:
            raise ValueError(f"{name} given twice")
        try:
            value = float(token)
        except ValueError:
            raise ValueError(f"{name} is not a number: {token}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {token}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing values: {', '.join(missing)}")
    return found


def read_raw(text):
    """{vector name: array} from one real plot of an ngspice ASCII raw file"""
    lines = text.splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise ValueError("no Variables section")

    if "real" not in header.get("Flags", ""):
        raise ValueError(f"expected a real plot, flags are {header.get('Flags')!r}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"bad raw header: {error}") from None

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise ValueError(f"bad variable line: {line!r}")
        names.append(fields[1])
    if len(names) != count or lines[start + count].strip() != "Values:":
        raise ValueError("variable list does not match its count")

    tokens = " ".join(lines[start + count + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"expected {points} points of {count} values, got {len(tokens)} numbers")
    table = np.array(tokens, dtype=float).reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError("point indices out of order")
    if not np.all(np.isfinite(table[:, 1:])):
        raise ValueError("raw file holds values that are not finite")
    return {name: table[:, column + 1] for column, name in enumerate(names)}
