import argparse
import array
import math
import os
import sys

NOMINAL_HZ = 16e6
SETTLE_EDGES = 16
MIN_SEARCH_EDGES = 64
LOCK_CYCLES = 150
JUDGED_CYCLES = 100
LOCKED_BEFORE_SLEEP = 16


class MeasureError(Exception):
    pass


# raw files

def read_raw(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise MeasureError(f"{path} holds no plot")
    return plots


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends early")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            kind = line[:-1]
            break
        if line.startswith("\t") or line.startswith(" "):
            fields = line.split()
            if len(fields) < 2:
                raise MeasureError(f"{path}: unreadable variable line {line!r}")
            names.append(fields[1].lower())
            continue
        key, separator, value = line.partition(":")
        if not separator:
            raise MeasureError(f"{path}: unreadable header line {line!r}")
        header[key.strip()] = value.strip()

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count")
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data is not a transient")
    if len(names) != count or count < 2 or names[0] != "time":
        raise MeasureError(f"{path}: expected time and {count - 1} vectors, found {names}")

    columns = [array.array("d") for _ in names]
    if kind == "Binary":
        size = 8 * count * points
        block = data[position:position + size]
        if len(block) != size:
            raise MeasureError(f"{path}: {len(block)} bytes of data where {size} were expected")
        values = array.array("d")
        values.frombytes(block)
        if sys.byteorder != "little":
            values.byteswap()
        for index, column in enumerate(columns):
            column.extend(values[index::count])
        position += size
    else:
        words = data[position:].split()
        needed = points * (count + 1)
        if len(words) < needed:
            raise MeasureError(f"{path}: {len(words)} values where {needed} were expected")
        try:
            for point in range(points):
                base = point * (count + 1)
                if int(words[base]) != point:
                    raise MeasureError(f"{path}: point {point} is out of order")
                for index, column in enumerate(columns):
                    column.append(float(words[base + 1 + index]))
        except ValueError:
            raise MeasureError(f"{path}: unreadable value near point {point}")
        position = len(data)

    for value in columns[0]:
        if not math.isfinite(value):
            raise MeasureError(f"{path}: time is not finite")
    for earlier, later in zip(columns[0], columns[0][1:]):
        if later < earlier:
            raise MeasureError(f"{path}: time runs backwards")
    return dict(zip(names, columns)), position


def vector(plot, name):
    key = name.lower()
    if key not in plot:
        raise MeasureError(f"vector {name} is missing (found {sorted(plot)})")
    return plot[key]


# edges

def crossings(time, values, level, edge):
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if edge == "rise" and before < level <= after or edge == "fall" and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def first_after(times, start):
    for value in times:
        if value > start:
            return value
    return None


def level_at(time, values, moment):
    if not time or moment < time[0] or moment > time[-1]:
        raise MeasureError(f"time {moment:g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def mean_period(edges):
    if len(edges) < 2:
        raise MeasureError("fewer than two edges to take a period from")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


# trim code

def code_intervals(time, bits, threshold, shortest=50e-9):
    codes = []
    for index in range(len(time)):
        code = 0
        for bit in bits:
            code = 2 * code + (1 if bit[index] > threshold else 0)
        codes.append(code)

    intervals = []
    start = 0
    for index in range(1, len(codes) + 1):
        if index == len(codes) or codes[index] != codes[start]:
            intervals.append([time[start], time[index - 1], codes[start]])
            start = index

    settled = [interval for interval in intervals if interval[1] - interval[0] >= shortest]
    merged = []
    for interval in settled:
        if merged and merged[-1][2] == interval[2]:
            merged[-1][1] = interval[1]
        else:
            merged.append(list(interval))
    return [tuple(interval) for interval in merged]


# lock

def phase_track(reference_edges, output_edges, start, first_cycle, last_cycle):
    cycles = [edge for edge in reference_edges if edge >= start]
    if len(cycles) < last_cycle + 1:
        raise MeasureError(f"only {len(cycles)} reference edges after the start, {last_cycle + 1} needed")
    judged = [edge for edge in output_edges if cycles[first_cycle] <= edge < cycles[last_cycle]]
    if not judged:
        raise MeasureError("no output edge in the judged cycles")

    phases = []
    cycle = first_cycle
    for number, edge in enumerate(judged):
        while cycles[cycle + 1] <= edge:
            cycle += 1
        fraction = (edge - cycles[cycle]) / (cycles[cycle + 1] - cycles[cycle])
        phases.append(cycle + fraction - number)
    slips = abs(len(judged) - (last_cycle - first_cycle))
    return phases, slips


def lock_phase(reference_edges, output_edges, start):
    phases, slips = phase_track(reference_edges, output_edges, start, LOCK_CYCLES - JUDGED_CYCLES, LOCK_CYCLES)
    return 360.0 * (max(phases) - min(phases)), slips


def edges_across(edges, begin, end):
    inside = [edge for edge in edges if begin <= edge <= end]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} output edges between {begin:g} and {end:g} s, 3 needed")
    period = mean_period(inside)
    if inside[0] - begin > period or end - inside[-1] > period:
        raise MeasureError(f"OUT does not run across {begin:g} to {end:g} s: its edges lie from {inside[0]:g} to {inside[-1]:g} s")
    return inside


# A slip is a cycle gained or lost against REF, or a phase excursion of half a cycle or more.
def check_locked(reference_edges, output_edges, begin, end):
    cycles = [edge for edge in reference_edges if begin <= edge <= end]
    if len(cycles) < 2:
        raise MeasureError(f"{len(cycles)} reference edges between {begin:g} and {end:g} s, 2 needed to judge lock")
    phases, slips = phase_track(cycles, output_edges, cycles[0], 0, len(cycles) - 1)
    slips = max(slips, math.floor(max(phases) - min(phases) + 0.5))
    if slips:
        raise MeasureError(f"OUT slipped against REF between {begin:g} and {end:g} s, slip count {slips}")


# benches

def run_file(folder, name):
    return read_raw(os.path.join(folder, name))[-1]


def search_figures(plot, vdd, nominal=NOMINAL_HZ):
    time = vector(plot, "time")
    half = vdd / 2
    ready = vector(plot, "v(ready)")
    ready_rise = first_after(crossings(time, ready, half, "rise"), 0.0)
    if ready_rise is None:
        raise MeasureError("READY never rose")

    bits = [vector(plot, f"v(trim{bit})") for bit in (4, 3, 2, 1, 0)]
    intervals = code_intervals(time, bits, half)
    stored = None
    for begin, end, code in intervals:
        if begin <= ready_rise + 20e-9 <= end:
            stored = code
    if stored is None:
        raise MeasureError("no settled trim code when READY rose")

    window = None
    for begin, end, code in reversed(intervals):
        if begin >= ready_rise:
            continue
        if code == stored and min(end, ready_rise) - begin >= 2e-6:
            window = (begin, min(end, ready_rise))
            break
    if window is None:
        raise MeasureError(f"no search window ran the stored code {stored}")

    injection = vector(plot, "v(inj_en)")
    for index, moment in enumerate(time):
        if window[0] <= moment <= window[1] and injection[index] > half:
            raise MeasureError("injection was enabled in the window that ran the stored code")

    output = vector(plot, "v(out)")
    edges = [edge for edge in crossings(time, output, half, "rise") if window[0] <= edge <= window[1]]
    edges = edges[SETTLE_EDGES:]
    if len(edges) < MIN_SEARCH_EDGES:
        raise MeasureError(f"{len(edges)} settled output edges in the stored code's window, {MIN_SEARCH_EDGES} needed")
    frequency = 1.0 / mean_period(edges)
    return {
        "searched_code": stored,
        "ready_us": ready_rise * 1e6,
        "free_running_mhz": frequency / 1e6,
        "search_error_pct": 100.0 * abs(frequency - nominal) / nominal,
    }


def wake_lock_figures(plot, vdd, after=0.0):
    time = vector(plot, "time")
    half = vdd / 2
    wake = first_after(crossings(time, vector(plot, "v(pd)"), half, "fall"), after)
    if wake is None:
        raise MeasureError("PD never fell")
    reference = crossings(time, vector(plot, "v(ref)"), half, "rise")
    output = crossings(time, vector(plot, "v(out)"), half, "rise")
    return lock_phase(reference, output, wake)


def system(folder, vdd):
    plot = run_file(folder, "system.raw")
    figures = search_figures(plot, vdd)
    span, slips = wake_lock_figures(plot, vdd, after=figures["ready_us"] * 1e-6)
    figures["lock_span_deg"] = span
    figures["lock_slips"] = slips
    return figures


def lock(folder, vdd):
    figures = {}
    for label in ("15p4", "16p6"):
        span, slips = wake_lock_figures(run_file(folder, f"lock_{label}.raw"), vdd)
        figures[f"span_{label}_deg"] = span
        figures[f"slips_{label}"] = slips
    return figures


def wake_run(plot, vdd, reference_hz, nominal=NOMINAL_HZ, pulses=16, settled_periods=4, tolerance=0.005):
    time = vector(plot, "time")
    release = first_after(crossings(time, vector(plot, "v(pd)"), vdd / 2, "fall"), 0.0)
    if release is None:
        raise MeasureError("PD never fell")
    output = vector(plot, "v(out)")

    # first edge full swing
    start = first_after(crossings(time, output, 0.1 * vdd, "rise"), release)
    if start is None:
        raise MeasureError("OUT never rose above 10% of the supply after wake")
    full = first_after(crossings(time, output, 0.9 * vdd, "rise"), start)
    if full is None:
        raise MeasureError("OUT never reached 90% of the supply after wake")
    drops = [first_after(crossings(time, output, level * vdd, "fall"), start) for level in (0.5, 0.1)]
    drops = [moment for moment in drops if moment is not None and moment < full]
    if drops:
        raise MeasureError(f"the first rise of OUT after wake is a runt: it fell back at {min(drops):g} s before reaching 90% of the supply")

    # pulses until the pull-in has ended
    # Every pulse of the run is judged, so the run must last until OUT runs at the reference's period.
    rises = [edge for edge in crossings(time, output, vdd / 2, "rise") if edge > release]
    edges = sorted(rises + [edge for edge in crossings(time, output, vdd / 2, "fall") if edge > release])
    if len(edges) < pulses + 1:
        raise MeasureError(f"{len(edges)} output edges after wake, {pulses + 1} needed")
    last_periods = [(later - earlier) * reference_hz for earlier, later in zip(rises, rises[1:])][-settled_periods:]
    if any(abs(period - 1.0) > tolerance for period in last_periods):
        raise MeasureError(f"OUT has not settled to REF when the run ends: its last periods are {', '.join(f'{period:.4f}' for period in last_periods)} of the reference period")
    shortest = min(later - earlier for earlier, later in zip(edges, edges[1:]))
    return {
        "wake_ns": (full - release) * 1e9,
        "min_pulse_pct": 100.0 * shortest * nominal,
    }


WAKE_REFERENCES_MHZ = ("15.4", "16.0", "16.6")
WAKE_PHASES = 8


def wake_file(reference_mhz, eighth):
    return f"wake_{reference_mhz}_{eighth}.raw"


def wake(folder, vdd, nominal=NOMINAL_HZ):
    runs = []
    for reference_mhz in WAKE_REFERENCES_MHZ:
        for eighth in range(WAKE_PHASES):
            name = wake_file(reference_mhz, eighth)
            try:
                figures = wake_run(run_file(folder, name), vdd, float(reference_mhz) * 1e6, nominal)
                runs.append((float(reference_mhz), eighth, figures))
            except MeasureError as error:
                raise MeasureError(f"{name}: {error}")
    slowest = max(runs, key=lambda run: run[2]["wake_ns"])
    shortest = min(runs, key=lambda run: run[2]["min_pulse_pct"])
    return {
        "wake_ns": slowest[2]["wake_ns"],
        "min_pulse_pct": shortest[2]["min_pulse_pct"],
        "slowest_wake_ref_mhz": slowest[0],
        "slowest_wake_eighth": slowest[1],
        "shortest_pulse_ref_mhz": shortest[0],
        "shortest_pulse_eighth": shortest[1],
    }


def window_average(time, values, begin, end):
    if begin < time[0] or end > time[-1] or end <= begin:
        raise MeasureError(f"window {begin:g} to {end:g} s lies outside the run")
    total = 0.0
    for index in range(1, len(time)):
        left, right = time[index - 1], time[index]
        if right <= begin or left >= end or right == left:
            continue
        slope = (values[index] - values[index - 1]) / (right - left)
        start, stop = max(left, begin), min(right, end)
        level = values[index - 1] + slope * (0.5 * (start + stop) - left)
        total += level * (stop - start)
    return total / (end - begin)


def window_peak(time, values, begin, end):
    inside = [values[index] for index in range(len(time)) if begin <= time[index] <= end]
    if not inside:
        raise MeasureError(f"no sample between {begin:g} and {end:g} s")
    return max(abs(value) for value in inside)


def last_reference_cycles(time, plot, vdd, cycles):
    edges = crossings(time, vector(plot, "v(ref)"), vdd / 2, "rise")
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} reference edges, {cycles + 1} needed to average over")
    return edges[-cycles - 1], edges[-1]


def powerdown(folder, vdd, cycles=10, settle=1e-6, drift=0.1, running_edges=16, locked_cycles=LOCKED_BEFORE_SLEEP):
    plot = run_file(folder, "powerdown.raw")
    time = vector(plot, "time")
    rises = crossings(time, vector(plot, "v(pd)"), vdd / 2, "rise")
    if not rises:
        raise MeasureError("PD never rose")
    sleep = rises[-1]
    output = crossings(time, vector(plot, "v(out)"), vdd / 2, "rise")
    before = [edge for edge in output if edge < sleep]
    if len(before) < running_edges:
        raise MeasureError(f"{len(before)} output edges before power-down, {running_edges} needed")

    # locked before power-down
    reference = [edge for edge in crossings(time, vector(plot, "v(ref)"), vdd / 2, "rise") if edge < sleep]
    if len(reference) < locked_cycles + 1:
        raise MeasureError(f"{len(reference)} reference edges before power-down, {locked_cycles + 1} needed to judge lock")
    edges_across(output, reference[-locked_cycles - 1], reference[-1])
    check_locked(reference, output, reference[-locked_cycles - 1], reference[-1])

    begin, end = last_reference_cycles(time, plot, vdd, cycles)
    if begin < sleep + settle:
        raise MeasureError(f"the current is read {(begin - sleep) * 1e9:.0f} ns after PD rose, {settle * 1e9:.0f} ns needed")
    current = window_average(time, vector(plot, "i(vmacro)"), begin, end)

    # the current must have settled: the window before the last one may differ by a tenth at most
    earlier_begin, _ = last_reference_cycles(time, plot, vdd, 2 * cycles)
    earlier = window_average(time, vector(plot, "i(vmacro)"), earlier_begin, begin)
    if earlier_begin < sleep or abs(earlier - current) > drift * abs(current):
        raise MeasureError(f"the current still moves: {abs(earlier) * 1e9:.3g} nA, then {abs(current) * 1e9:.3g} nA")
    return {
        "current_na": abs(current) * 1e9,
        "out_mv": window_peak(time, vector(plot, "v(out)"), begin, end) * 1e3,
        "cap_mv": max(window_peak(time, vector(plot, name), begin, end) for name in ("v(c1)", "v(c2)")) * 1e3,
    }


def power(folder, vdd, cycles=64):
    plot = run_file(folder, "power.raw")
    time = vector(plot, "time")
    begin, end = last_reference_cycles(time, plot, vdd, cycles)
    output = crossings(time, vector(plot, "v(out)"), vdd / 2, "rise")
    edges_across(output, begin, end)
    check_locked(crossings(time, vector(plot, "v(ref)"), vdd / 2, "rise"), output, begin, end)
    current = window_average(time, vector(plot, "i(vmacro)"), begin, end)
    return {"supply_uw": abs(current) * vdd * 1e6}


def settled_frequency(time, output, threshold, begin, end, settle, skip=2):
    edges = [edge for edge in crossings(time, output, threshold, "rise") if begin + settle <= edge <= end]
    edges = edges[skip:]
    if len(edges) < 5:
        raise MeasureError(f"{len(edges)} output edges between {begin:g} and {end:g} s, 5 needed")
    return 1.0 / mean_period(edges)


def pushing(folder, vdd, settle=0.5e-6):
    frequencies = {}
    for label, supply in (("1v62", 1.62), ("1v80", 1.80), ("1v98", 1.98)):
        plot = run_file(folder, f"pushing_{label}.raw")
        time = vector(plot, "time")
        output = vector(plot, "v(out)")
        try:
            edges_across(crossings(time, output, supply / 2, "rise"), time[0] + settle, time[-1])
        except MeasureError as error:
            raise MeasureError(f"pushing_{label}.raw: {error}")
        frequencies[label] = settled_frequency(time, output, supply / 2, time[0], time[-1], settle)
    change = 100.0 * (max(frequencies.values()) - min(frequencies.values())) / frequencies["1v80"]
    figures = {f"f_{label}_mhz": value / 1e6 for label, value in frequencies.items()}
    figures["change_pct"] = change
    return figures


def ripple(folder, vdd, begin, end, nominal=NOMINAL_HZ):
    plot = run_file(folder, "ripple.raw")
    time = vector(plot, "time")
    output = crossings(time, vector(plot, "v(out)"), vdd / 2, "rise")
    edges = edges_across(output, begin, end)
    check_locked(crossings(time, vector(plot, "v(ref)"), vdd / 2, "rise"), output, begin, end)
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    return {"period_dev_pct": 100.0 * (max(periods) - min(periods)) * nominal}


def dac_frequencies(folder, vdd, settle=0.5e-6):
    plot = run_file(folder, "dac.raw")
    time = vector(plot, "time")
    bits = [vector(plot, f"v(trim{bit})") for bit in (4, 3, 2, 1, 0)]
    output = vector(plot, "v(out)")
    frequency = {}
    for begin, end, code in code_intervals(time, bits, vdd / 2):
        if end - begin > settle + 0.4e-6:
            frequency[code] = settled_frequency(time, output, vdd / 2, begin, end, settle, skip=0)
    missing = [code for code in range(32) if code not in frequency]
    if missing:
        raise MeasureError(f"no settled frequency for codes {missing}")
    return frequency


def dac(folder, vdd, settle=0.5e-6, nominal=NOMINAL_HZ):
    frequency = dac_frequencies(folder, vdd, settle)
    steps = [100.0 * (frequency[code + 1] - frequency[code]) / frequency[code] for code in range(31)]
    return {
        "f_code0_mhz": frequency[0] / 1e6,
        "f_code2_mhz": frequency[2] / 1e6,
        "f_code16_mhz": frequency[16] / 1e6,
        "f_code29_mhz": frequency[29] / 1e6,
        "f_code31_mhz": frequency[31] / 1e6,
        "max_step_pct": max(abs(step) for step in steps),
        "min_step_pct": min(steps),
        "untrimmed_error_pct": 100.0 * abs(frequency[16] - nominal) / nominal,
    }


def lock_edge(free, trials, side):
    outward = [(frequency, locked) for frequency, locked in trials if (frequency > free) == (side > 0)]
    locked = [abs(frequency - free) for frequency, held in outward if held]
    lost = [abs(frequency - free) for frequency, held in outward if not held]
    if not lost:
        raise MeasureError("no trial lost lock on this side, so the edge lies beyond the bracket")
    if not locked:
        raise MeasureError("no trial held lock on this side, so the edge may lie inside the bracket")
    inner = max(locked)
    outer = min(lost)
    if inner > outer:
        raise MeasureError(f"lock held {inner:g} Hz out but was lost {outer:g} Hz out")
    return free + side * (inner + outer) / 2, (outer - inner) / 2


def lockratio(folder, vdd, first_cycle=15, last_cycle=45, agreement=1e-3):
    figures = {}
    ranges = {}
    for variant in ("double", "single"):
        edges = {}
        centres = []
        steps = 0.0
        for edge, side in (("upper", +1), ("lower", -1)):
            run = os.path.join(folder, f"{variant}_{edge}")
            free = run_file(run, "free.raw")
            rises = crossings(vector(free, "time"), vector(free, "v(out)"), vdd / 2, "rise")[4:]
            centre = 1.0 / mean_period(rises)
            centres.append(centre)

            names = sorted(name for name in os.listdir(run) if name.startswith("trial_") and name.endswith(".raw"))
            if not names:
                raise MeasureError(f"{variant} {edge}: no lock trial was written")
            trials = []
            for name in names:
                plot = run_file(run, name)
                time = vector(plot, "time")
                release = first_after(crossings(time, vector(plot, "v(pd)"), vdd / 2, "fall"), 0.0)
                if release is None:
                    raise MeasureError(f"{variant} {edge} {name}: PD never fell")
                reference = crossings(time, vector(plot, "v(ref)"), vdd / 2, "rise")
                output = crossings(time, vector(plot, "v(out)"), vdd / 2, "rise")
                phases, slips = phase_track(reference, output, release, first_cycle, last_cycle)
                drift = abs(phases[-1] - phases[0])
                frequency = 1.0 / mean_period([moment for moment in reference if moment >= release])
                trials.append((frequency, slips == 0 and drift < 0.25))
            edges[edge], step = lock_edge(centre, trials, side)
            steps += step

        # Both edge runs start with the same free-running simulation, so their centres must agree.
        if abs(centres[0] - centres[1]) > agreement * centres[0]:
            raise MeasureError(f"{variant}: free-running frequencies {centres[0]:g} and {centres[1]:g} Hz disagree")
        centre = sum(centres) / 2
        ranges[variant] = edges["upper"] - edges["lower"]
        figures[f"free_{variant}_mhz"] = centre / 1e6
        figures[f"range_{variant}_pct"] = 100.0 * ranges[variant] / centre
        figures[f"resolution_{variant}_pct"] = 100.0 * steps / centre
    figures["ratio"] = ranges["double"] / ranges["single"]
    return figures


BENCHES = {
    "system": system,
    "lock": lock,
    "wake": wake,
    "powerdown": powerdown,
    "power": power,
    "pushing": pushing,
    "ripple": ripple,
    "dac": dac,
    "lockratio": lockratio,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.py")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--from", dest="begin", type=float)
    parser.add_argument("--to", dest="end", type=float)
    options = parser.parse_args(arguments)

    try:
        if not options.dir:
            raise MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
        vdd = options.vdd
        if vdd is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise MeasureError("no supply: set SIGNOFF_VDD or pass --vdd")
            vdd = float(os.environ["SIGNOFF_VDD"])
        if options.bench == "ripple":
            if options.begin is None or options.end is None:
                raise MeasureError("ripple needs --from and --to")
            figures = ripple(options.dir, vdd, options.begin, options.end)
        else:
            figures = BENCHES[options.bench](options.dir, vdd)
    except MeasureError as error:
        print(f"measure {options.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
