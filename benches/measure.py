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


# Each code is read from settle after its change to the end of its slot. Code 0 holds from time
# zero through the wake, so it is read over the last slot of its hold only.
def dac_frequencies(folder, vdd, slot=0.8e-6, settle=0.3e-6):
    plot = run_file(folder, "dac.raw")
    time = vector(plot, "time")
    bits = [vector(plot, f"v(trim{bit})") for bit in (4, 3, 2, 1, 0)]
    output = vector(plot, "v(out)")
    frequency = {}
    for begin, end, code in code_intervals(time, bits, vdd / 2):
        if end - begin < slot - 0.05e-6:
            continue
        start = max(begin, end - slot) + settle
        frequency[code] = settled_frequency(time, output, vdd / 2, start, end, 0.0, skip=0)
    missing = [code for code in range(32) if code not in frequency]
    if missing:
        raise MeasureError(f"no settled frequency for codes {missing}")
    return frequency


def dac(folder, vdd, nominal=NOMINAL_HZ):
    frequency = dac_frequencies(folder, vdd)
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


# Just beyond a lock edge the phase dwells where the locked point was lost and moves there at
# about the frequency's excess over the edge, in cycles per cycle, before it slips. A limit of 0.03
# cycles over 40 cycles therefore passes no trial more than 0.075% beyond an edge. The window starts
# at cycle 60, because near an edge an oscillator can slip a cycle during its first 50 cycles
# after wake before it locks. Both oscillators take the same trial.
LOCKRATIO_CYCLES = (60, 100)
LOCKRATIO_DRIFT = 0.03

# free-running frequency, read once the mirror leg has settled
LOCKRATIO_FREE_FROM = 1.2e-6
LOCKRATIO_FREE_PERIODS = 10

# mirror leg of the single-injection oscillator
LOCKRATIO_FEED_LIMIT = 0.01
LOCKRATIO_FEED = ("i(@m.xmacro.xfeed.xinput.msky130_fd_pr__nfet_01v8[id])",
                  "i(@m.xmacro.xfeed.xsource.msky130_fd_pr__pfet_01v8[id])")


def lock_trial(plot, vdd, cycles=LOCKRATIO_CYCLES, limit=LOCKRATIO_DRIFT):
    time = vector(plot, "time")
    release = first_after(crossings(time, vector(plot, "v(pd)"), vdd / 2, "fall"), 0.0)
    if release is None:
        raise MeasureError("PD never fell")
    reference = crossings(time, vector(plot, "v(ref)"), vdd / 2, "rise")
    output = crossings(time, vector(plot, "v(out)"), vdd / 2, "rise")
    phases, slips = phase_track(reference, output, release, *cycles)
    after = [moment for moment in reference if moment >= release]
    held = slips == 0 and max(phases) - min(phases) < limit
    return 1.0 / mean_period(after), held, (after[cycles[0]], after[cycles[1]])


def free_frequency(plot, vdd, begin=LOCKRATIO_FREE_FROM, periods=LOCKRATIO_FREE_PERIODS):
    time = vector(plot, "time")
    rises = [moment for moment in crossings(time, vector(plot, "v(out)"), vdd / 2, "rise") if moment >= begin]
    if len(rises) < periods + 1:
        raise MeasureError(f"{len(rises) - 1} free-running periods after {begin:g} s, {periods} needed")
    return 1.0 / mean_period(rises)


def feed_error(plot, window):
    averages = [window_average(vector(plot, "time"), vector(plot, name), *window) for name in LOCKRATIO_FEED]
    if averages[0] <= 0.0:
        raise MeasureError("the second injection device carries no current into the mirror leg")
    return abs(averages[1]) / averages[0] - 1.0


def edge_bounds(free, trials, side):
    held = lost = None
    for frequency, locked in trials:
        offset = side * (frequency / free - 1.0)
        if offset <= 0.0:
            raise MeasureError(f"a trial at {frequency:g} Hz lies on the wrong side of {free:g} Hz")
        if locked:
            held = offset if held is None else max(held, offset)
        else:
            lost = offset if lost is None else min(lost, offset)
    if held is not None and lost is not None and held >= lost:
        raise MeasureError(f"lock held {100 * held:g}% out but was lost {100 * lost:g}% out")
    return held, lost


def lock_edges(folder, vdd):
    edges = {}
    for variant in ("double", "single"):
        plot = run_file(os.path.join(folder, variant, "free"), "run.raw")
        free = free_frequency(plot, vdd)
        feed = []
        edges[variant] = {"free": free}
        for edge, side in (("upper", +1), ("lower", -1)):
            trials = []
            names = sorted(name for name in os.listdir(os.path.join(folder, variant)) if name.startswith(edge + "_"))
            for name in names:
                plot = run_file(os.path.join(folder, variant, name), "run.raw")
                frequency, locked, window = lock_trial(plot, vdd)
                trials.append((frequency, locked))
                if variant == "single":
                    feed.append(feed_error(plot, window))
            edges[variant][edge] = edge_bounds(free, trials, side)
            edges[variant][edge + "_trials"] = len(trials)
        if feed:
            edges[variant]["feed"] = max(feed, key=abs)
    return edges


def ratio_bounds(edges):
    ranges = {}
    for variant in ("double", "single"):
        bounds = [edges[variant][edge] for edge in ("upper", "lower")]
        if any(None in pair for pair in bounds):
            raise MeasureError(f"{variant}: an edge has no held or no lost trial yet")
        inner = sum(held for held, _ in bounds)
        outer = sum(lost for _, lost in bounds)
        ranges[variant] = (inner, (inner + outer) / 2, outer)
    double, single = ranges["double"], ranges["single"]
    return ranges, (double[0] / single[2], double[1] / single[1], double[2] / single[0])


def lockratio(folder, vdd):
    edges = lock_edges(folder, vdd)
    ranges, (low, ratio, high) = ratio_bounds(edges)
    figures = {}
    for variant in ("double", "single"):
        figures[f"free_{variant}_mhz"] = edges[variant]["free"] / 1e6
        for edge in ("upper", "lower"):
            figures[f"{edge}_{variant}_pct"] = 100.0 * sum(edges[variant][edge]) / 2
        figures[f"range_{variant}_pct"] = 100.0 * ranges[variant][1]
        figures[f"range_{variant}_low_pct"] = 100.0 * ranges[variant][0]
        figures[f"range_{variant}_high_pct"] = 100.0 * ranges[variant][2]
    feed = edges["single"]["feed"]
    if abs(feed) > LOCKRATIO_FEED_LIMIT:
        raise MeasureError(f"the mirror leg fed C2 {100 * feed:+.2f}% off the second injection device's mean current")
    figures["feed_error_pct"] = 100.0 * feed
    figures["ratio"] = ratio
    figures["ratio_low"] = low
    figures["ratio_high"] = high
    figures["trials"] = sum(edges[variant][edge + "_trials"] for variant in edges for edge in ("upper", "lower"))
    return figures


def trim_spare(folder, vdd, settle=0.29e-6, window=0.45e-6, codes=(0, 2, 29, 31)):
    plot = run_file(folder, "trim_spare.raw")
    time = vector(plot, "time")
    bits = [vector(plot, f"v(trim{bit})") for bit in (4, 3, 2, 1, 0)]
    output = vector(plot, "v(out)")
    held = {code: (begin, end) for begin, end, code in code_intervals(time, bits, vdd / 2)}
    figures = {}
    for code in codes:
        if code not in held:
            raise MeasureError(f"code {code} is never held (found {sorted(held)})")
        begin, end = held[code]
        if end - begin < settle + window:
            raise MeasureError(f"code {code} holds for {end - begin:g} s, {settle + window:g} s needed")
        frequency = settled_frequency(time, output, vdd / 2, end - window, end, 0.0, skip=0)
        figures[f"f_code{code}_mhz"] = frequency / 1e6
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
    "trim_spare": trim_spare,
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
