import csv
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
from chart import ChartError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
REFERENCE_MHZ = (15.4, 16.6)
NOMINAL_MHZ = measure.NOMINAL_HZ / 1e6
LOCK_RANGE_COLUMNS = ("code", "free_mhz", "lock_low_mhz", "lock_high_mhz")


class RunError(Exception):
    pass


def corner_folder(out, bench, corner):
    folder = os.path.join(out, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise RunError(f"no {bench} run at {corner} in {out}")
    return folder


def deck_parameter(folder, pattern, name):
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise RunError(f"{path} does not set the {name}")
    try:
        values = {float(field) for field in found}
    except ValueError:
        raise RunError(f"{path}: unreadable {name} in {found}")
    if len(values) != 1:
        raise RunError(f"{path} sets the {name} to {sorted(values)}")
    value = values.pop()
    if not math.isfinite(value):
        raise RunError(f"{path}: the {name} is not finite")
    return value


def supply(folder):
    value = deck_parameter(folder, r"^\.param\s+vdd\s*=\s*(\S+)\s*$", "supply")
    if value <= 0:
        raise RunError(f"{folder}: supply {value} V")
    return value


def temperature(folder):
    return deck_parameter(folder, r"^\.temp\s+(\S+)\s*$", "temperature")


def legend(folder, corner):
    return f"{corner}, {supply(folder):g} V, {temperature(folder):g} C"


def trimmed_code(folder):
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip().startswith("trimmed_code")]
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise RunError(f"{path} reports no trimmed code")
    match = re.fullmatch(r"trimmed_code\s*=\s*(\d+)", lines[-1])
    if not match or not 0 <= int(match.group(1)) <= 31:
        raise RunError(f"{path}: unreadable line {lines[-1]!r}")
    return int(match.group(1))


def read_lock_range(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    if not rows or tuple(name.strip() for name in rows[0]) != LOCK_RANGE_COLUMNS:
        raise RunError(f"{path}: header must be {','.join(LOCK_RANGE_COLUMNS)}")

    records = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(LOCK_RANGE_COLUMNS):
            raise RunError(f"{path} line {number}: {len(row)} fields")
        try:
            code = int(row[0])
            free, low, high = (float(field) for field in row[1:])
        except ValueError:
            raise RunError(f"{path} line {number}: unreadable {row}")
        if not all(math.isfinite(value) for value in (free, low, high)):
            raise RunError(f"{path} line {number}: a value is not finite")
        if not low <= free <= high:
            raise RunError(f"{path} line {number}: the lock range {low} to {high} MHz misses the free-running {free} MHz")
        if code in records:
            raise RunError(f"{path} line {number}: code {code} again")
        records[code] = (free, low, high)
    if len(records) < 2:
        raise RunError(f"{path}: {len(records)} codes, two or more needed")
    return [(code,) + records[code] for code in sorted(records)]


def run_main(plot, arguments, usage):
    if len(arguments) != 2:
        print(f"usage: {usage}", file=sys.stderr)
        return 2
    try:
        plot(*arguments)
    except (RunError, ChartError, measure.MeasureError) as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
        return 1
    return 0
