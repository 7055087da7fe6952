import math
import os
import re
import subprocess
import sys
import threading

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

TRIAL_CODE = 16
TAIL_CODES = (0, 1, 2, 4, 8, 16)
SPLIT_CODES = (0, 31)
SPLIT_LEVELS = ("0.1", "0.3", "0.5", "0.7", "0.9")
STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RTL = ("rtl/acquire.sv", "rtl/clock_gate.sv", "rtl/reset_release.sv")

# free-running runs
# PD falls at 20 ns. The first four periods after wake are left out while the tail settles. At
# code 16 the supply steps at 1.4 us and the frequency is read again from 0.3 us after the step.
# The runs at codes 0 and 31, which set the ramp and the loop delay, end at 1.4 us.
WAKE_SKIP_EDGES = 4
STEP_TIME = 1.4e-6
STEP_SETTLE = 0.3e-6
FREE_RUN_TIME = 2.3e-6
MIN_PERIODS = 5
RAMP_LOW = 0.2
RAMP_HIGH = 0.8

# lock trials
# Near an edge the phase takes up to 20 reference cycles after wake to settle. A trial counts as
# locked when OUT's phase against the reference then moves less than a tenth of a cycle from
# reference cycle 30 to cycle 90 after wake, with no cycle slipped. Just beyond an edge the phase
# moves at about the frequency's excess over the edge, in cycles per cycle, so a trial 0.17% beyond
# an edge is read as lost, well inside half of the narrowest bisection bin.
LOCK_FIRST_CYCLE = 30
LOCK_LAST_CYCLE = 90
LOCK_DRIFT = 0.1
BISECTION_STEPS = 3

# bisection bracket
# The row accepts a transistor edge offset from 1/1.2 to 1/0.8 of the model's. The bracket puts
# those two offsets on trial points of the three-step bisection, one bin in from each end, so the
# edge's bin alone decides whether the row is met.
EDGE_ERROR_LIMIT = 0.2
BIN = (1.0 / (1.0 - EDGE_ERROR_LIMIT) - 1.0 / (1.0 + EDGE_ERROR_LIMIT)) / (2 ** BISECTION_STEPS - 2)
BRACKET_INNER = 1.0 / (1.0 + EDGE_ERROR_LIMIT) - BIN
BRACKET_OUTER = BRACKET_INNER + 2 ** BISECTION_STEPS * BIN
PD_FALL = 20e-9

# search on the model
# The search runs against the nominal reference and both ends of its tolerance, and its error is
# taken against the nominal 16 MHz, so the reference's own tolerance is part of the figure.
NOMINAL_MHZ = 16.0
REFERENCES_MHZ = (16.0, 15.92, 16.08)
SEARCH_FIGURES = ("reference_mhz", "searched_code", "searched_mhz", "free_mhz", "lock_low_mhz", "lock_high_mhz",
                  "searched_lock_low_mhz", "searched_lock_high_mhz")

# One ngspice process runs for each bisection, up to four at once, because the bench starts late in
# a whole run and is rerun by a planted fault, so its chain of lock trials sets when the run ends.
PROCESSES = 4

# committed parameters
CORNERS_FILE = os.path.join(HERE, "corners.svh")
CORNER_DEFINE = re.compile(r"^`define ASSILO_MODEL_(\w+) (#\(.*\))$")
OVERRIDE = re.compile(r"\.(\w+)\(([^()]*)\)")
WRITTEN_DIGITS = 9

PARAMETER_ORDER = ("NominalSupply", "RampNs", "LoopDelayNs", "TailCode0", "TailBit0", "TailBit1",
                   "TailBit2", "TailBit3", "TailBit4", "InjectionRatio", "IdleInjectionShare", "PushingPerVolt",
                   "WakeNs")

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
ERROR_LINE = re.compile(r"\berror\b|\baborted\b|\bfatal\b", re.IGNORECASE)


# free-running runs

def step_supply(vdd):
    return 1.98 if vdd < 1.8 else 1.62


def window_frequency(time, output, level, begin, end, skip=0):
    edges = [edge for edge in measure.crossings(time, output, level, "rise") if begin <= edge <= end][skip:]
    if len(edges) < MIN_PERIODS + 1:
        raise MeasureError(f"{len(edges)} rising OUT edges between {begin * 1e9:.0f} and {end * 1e9:.0f} ns, "
                           f"{MIN_PERIODS + 1} needed")
    return 1.0 / measure.mean_period(edges), edges[0], edges[-1]


def ramp_time(time, capacitor, vref, begin, end):
    lows = measure.crossings(time, capacitor, RAMP_LOW * vref, "rise")
    highs = measure.crossings(time, capacitor, RAMP_HIGH * vref, "rise")
    ramps = []
    for high in highs:
        if not begin <= high <= end:
            continue
        low = max((edge for edge in lows if edge < high), default=None)
        if low is None:
            continue
        ramps.append((high - low) / (RAMP_HIGH - RAMP_LOW))
    return ramps


def release_time(time, plot, vdd):
    release = measure.first_after(measure.crossings(time, measure.vector(plot, "v(pd)"), vdd / 2, "fall"), 0.0)
    if release is None:
        raise MeasureError("PD never fell")
    return release


def free_run_figures(plot, vdd, stepped_supply=None, step_time=STEP_TIME, settle=STEP_SETTLE):
    time = measure.vector(plot, "time")
    output = measure.vector(plot, "v(out)")
    release = release_time(time, plot, vdd)
    first = measure.first_after(measure.crossings(time, output, vdd / 2, "rise"), release)
    if first is None:
        raise MeasureError("OUT never rose after wake")

    frequency, begin, end = window_frequency(time, output, vdd / 2, release, step_time, skip=WAKE_SKIP_EDGES)
    vref = measure.window_average(time, measure.vector(plot, "v(vref)"), begin, end)
    ramps = []
    for name in ("v(xmacro.xcore.c1)", "v(xmacro.xcore.c2)"):
        ramps += ramp_time(time, measure.vector(plot, name), vref, begin, end)
    if len(ramps) < 2 * MIN_PERIODS:
        raise MeasureError(f"{len(ramps)} capacitor ramps between the settled OUT edges, {2 * MIN_PERIODS} needed")
    figures = {
        "wake_ns": (first - release) * 1e9,
        "frequency_mhz": frequency / 1e6,
        "half_period_ns": 0.5e9 / frequency,
        "slope_ramp_ns": 1e9 * sum(ramps) / len(ramps),
    }
    if stepped_supply is None:
        return figures

    supply = measure.vector(plot, "v(vdd)")
    if abs(measure.level_at(time, supply, time[-1]) - stepped_supply) > 0.01:
        raise MeasureError(f"the supply did not step to {stepped_supply} V")
    stepped, _, _ = window_frequency(time, output, stepped_supply / 2, step_time + settle, time[-1])
    figures["stepped_frequency_mhz"] = stepped / 1e6
    figures["pushing_per_volt"] = (stepped / frequency - 1.0) / (stepped_supply - vdd)
    return figures


def tail_share(parameters, code):
    return parameters["TailCode0"] + sum(parameters[f"TailBit{bit}"] for bit in range(5) if code >> bit & 1)


def split_half_period(low, high):
    """Ramp at code 16 and loop delay from the half periods at two codes.

    Each point is a code's tail current over that at code 16 and its half period. The ramp is the
    part of the half period that scales with the inverse of the tail current, so it holds the
    comparator's overdrive as well as the capacitor's swing to VREF.
    """
    (low_share, low_half), (high_share, high_half) = low, high
    if not 0.0 < low_share < high_share:
        raise MeasureError(f"tail shares {low_share:g} and {high_share:g} do not rise with the code")
    ramp = (low_half - high_half) / (1.0 / low_share - 1.0 / high_share)
    delay = high_half - ramp / high_share
    if ramp <= 0.0 or delay <= 0.0:
        raise MeasureError(f"half periods of {low_half:.4g} and {high_half:.4g} ns give a ramp of {ramp:.4g} ns "
                           f"and a loop delay of {delay:.4g} ns")
    return ramp, delay


# trim characteristic

def read_operating_point(path, names=("itail", "iinj")):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) != 2:
        raise MeasureError(f"{path}: expected a header and one row, found {len(lines)} lines")
    header, row = lines
    if len(header) != len(row):
        raise MeasureError(f"{path}: {len(header)} names but {len(row)} values")
    values = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        try:
            values[name] = float(row[header.index(name)])
        except ValueError:
            raise MeasureError(f"{path}: unreadable value for {name}")
        if not math.isfinite(values[name]) or values[name] <= 0.0:
            raise MeasureError(f"{path}: {name} = {values[name]:g} is not a positive current")
    return values


def tail_parameters(currents):
    missing = [code for code in TAIL_CODES if code not in currents]
    if missing:
        raise MeasureError(f"no tail currents at codes {missing}")
    full = currents[16]["itail"]
    base = currents[0]["itail"]
    parameters = {"TailCode0": base / full}
    for bit in range(5):
        parameters[f"TailBit{bit}"] = (currents[1 << bit]["itail"] - base) / full
    for bit in range(5):
        if parameters[f"TailBit{bit}"] <= 0.0:
            raise MeasureError(f"trim bit {bit} adds no tail current")
    parameters["InjectionRatio"] = currents[16]["iinj"] / full
    return parameters


# injection split

def idle_injection_share(points):
    """Mean share of the injection tail that reaches the charging capacitor over its ramp."""
    if len(points) != len(SPLIT_LEVELS):
        raise MeasureError(f"{len(points)} points of the injection split, {len(SPLIT_LEVELS)} needed")
    shares = [point["charging"] / (point["charging"] + point["reset"]) for point in points]
    return sum(shares) / len(shares)


# lock trials

def trial_locked(plot, vdd):
    time = measure.vector(plot, "time")
    release = release_time(time, plot, vdd)
    reference = measure.crossings(time, measure.vector(plot, "v(ref)"), vdd / 2, "rise")
    output = measure.crossings(time, measure.vector(plot, "v(out)"), vdd / 2, "rise")
    phases, slips = measure.phase_track(reference, output, release, LOCK_FIRST_CYCLE, LOCK_LAST_CYCLE)
    return slips == 0 and abs(phases[-1] - phases[0]) < LOCK_DRIFT


def bracket(free, model_edge):
    offset = model_edge - free
    if offset == 0.0:
        raise MeasureError("the model's lock edge lies on its free-running frequency")
    return free + BRACKET_INNER * offset, free + BRACKET_OUTER * offset


def edge_from_trials(free, trials, ends):
    """Edge in the middle of the last bracket, and whether trials were run on both sides of it.

    The bracket's inner end counts as locked and its outer end as lost, although neither is run.
    """
    if not trials:
        raise MeasureError("no lock trial ran")
    frequencies = [frequency for frequency, _ in trials] + list(ends)
    sides = {frequency > free for frequency in frequencies}
    if len(sides) != 1 or free in frequencies:
        raise MeasureError("the lock trials lie on both sides of the free-running frequency")
    inner, outer = sorted(abs(frequency - free) for frequency in ends)
    locked = [abs(frequency - free) for frequency, held in trials if held]
    lost = [abs(frequency - free) for frequency, held in trials if not held]
    if any(not inner < offset < outer for offset in locked + lost):
        raise MeasureError("a lock trial lies outside its bracket")
    side = 1.0 if sides.pop() else -1.0
    held, released = max(locked + [inner]), min(lost + [outer])
    if held > released:
        raise MeasureError(f"lock held {held:g} Hz out but was lost {released:g} Hz out")
    return free + side * (held + released) / 2, bool(locked) and bool(lost)


def edge_error_pct(model_free, model_edge, free, edge):
    model_offset = model_edge / model_free - 1.0
    offset = edge / free - 1.0
    if offset == 0.0:
        raise MeasureError("the transistors' lock edge lies on their free-running frequency")
    return 100.0 * abs(model_offset - offset) / abs(offset)


def lock_edge_figures(free, model_free, model_edges, trials):
    figures = {}
    notes = []
    for side in ("low", "high"):
        ends, side_trials = trials[side]
        edge, bounded = edge_from_trials(free, side_trials, ends)
        if not bounded:
            notes.append(f"every {side} lock trial was {'lost' if side_trials[0][1] is False else 'held'}, "
                         "so the edge was put in the bracket's end bin")
        figures[f"transistor_{side}_offset_pct"] = 100.0 * (edge / free - 1.0)
        figures[f"model_{side}_offset_pct"] = 100.0 * (model_edges[side] / model_free - 1.0)
        figures[f"{side}_edge_error_pct"] = edge_error_pct(model_free, model_edges[side], free, edge)
    figures["lock_edge_error_pct"] = max(figures["low_edge_error_pct"], figures["high_edge_error_pct"])
    return figures, notes


def code_lock_edge_figures(per_code):
    """Edge figures at each trial code, and the worse edge error over the codes."""
    if not per_code:
        raise MeasureError("no trial code")
    figures = {}
    notes = []
    for code in sorted(per_code):
        free, model_free, model_edges, trials = per_code[code]
        code_figures, code_notes = lock_edge_figures(free, model_free, model_edges, trials)
        figures.update({f"code{code}_{name}": value for name, value in code_figures.items()})
        notes += [f"code {code}: {note}" for note in code_notes]
    figures["lock_edge_error_pct"] = max(figures[f"code{code}_lock_edge_error_pct"] for code in per_code)
    return figures, notes


def model_free_error_pct(model_free, free):
    if free <= 0.0 or model_free <= 0.0:
        raise MeasureError(f"free-running frequencies of {model_free:g} and {free:g} Hz")
    return 100.0 * abs(model_free - free) / free


# search figures

def reference_label(reference_mhz):
    return f"{reference_mhz:.2f}".replace(".", "p")


def search_error_pct(searched_mhz):
    return 100.0 * abs(searched_mhz - NOMINAL_MHZ) / NOMINAL_MHZ


def search_figures(results):
    """Error at the searched code for each reference, and the worst of them."""
    figures = {}
    for reference in REFERENCES_MHZ:
        if reference not in results:
            raise MeasureError(f"no search against {reference:g} MHz")
        result = results[reference]
        if abs(result["reference_mhz"] - reference) > 1e-6:
            raise MeasureError(f"the search against {reference:g} MHz ran at {result['reference_mhz']:g} MHz")
        label = reference_label(reference)
        figures[f"searched_code_{label}"] = result["searched_code"]
        figures[f"search_error_pct_{label}"] = search_error_pct(result["searched_mhz"])
    figures["search_error_pct"] = max(figures[f"search_error_pct_{reference_label(reference)}"]
                                      for reference in REFERENCES_MHZ)
    return figures


# committed parameters against fresh ones

def parse_overrides(text, where):
    parameters = {}
    for name, value in OVERRIDE.findall(text):
        try:
            parameters[name] = float(value)
        except ValueError:
            raise MeasureError(f"{where}: unreadable value {value!r} for {name}")
        if not math.isfinite(parameters[name]):
            raise MeasureError(f"{where}: {name} is not finite")
    if list(parameters) != list(PARAMETER_ORDER):
        raise MeasureError(f"{where}: parameters {list(parameters)} differ from {list(PARAMETER_ORDER)}")
    return parameters


def committed_parameters(path, corner):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    lists = [match.group(2) for match in map(CORNER_DEFINE.match, lines) if match and match.group(1) == corner.upper()]
    if len(lists) != 1:
        raise MeasureError(f"{path}: expected one ASSILO_MODEL_{corner.upper()} definition, found {len(lists)}")
    return parse_overrides(lists[0], path)


def written_unit(value):
    """One unit in the last significant digit that the parameter lists write."""
    if value == 0.0:
        return 0.0
    return 10.0 ** (math.floor(math.log10(abs(value))) - WRITTEN_DIGITS + 1)


def stale_parameters(committed, fresh):
    """Names of the parameters whose committed value differs from the fresh one beyond what is written."""
    missing = [name for name in PARAMETER_ORDER if name not in committed or name not in fresh]
    if missing:
        raise MeasureError(f"parameters {missing} missing from the comparison")
    return [name for name in PARAMETER_ORDER
            if abs(committed[name] - fresh[name]) > written_unit(committed[name])]


# figures printed by other tools

def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unreadable figure line {line.strip()!r}")
            if not math.isfinite(figures[match.group(1)]):
                raise MeasureError(f"figure {match.group(1)} is not finite")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)} was printed")
    return figures


def parameter_list(parameters):
    missing = [name for name in PARAMETER_ORDER if name not in parameters]
    if missing:
        raise MeasureError(f"parameters {missing} were not measured")
    return "#(" + ", ".join(f".{name}({parameters[name]:.9g})" for name in PARAMETER_ORDER) + ")"


# simulation runs

class Runs:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.cpu = {}
        self.lock = threading.Lock()
        self.slots = threading.Semaphore(PROCESSES)

    def deck(self, template, folder, parameters, extra=()):
        with open(os.path.join(HERE, template)) as handle:
            lines = handle.read().splitlines()
        inserted = [
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {os.path.join(ROOT, 'spice', 'assilo.spice')}",
            f".include {os.path.join(ROOT, 'benches', 'fixture.inc')}",
            f".include {os.path.expandvars(STANDARD_CELLS)}",
        ]
        inserted += [f".include {os.path.join(ROOT, name)}" for name in extra]
        inserted += [f".param {name}={value:.9g}" for name, value in parameters.items()]
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, template)
        with open(path, "w") as handle:
            handle.write("\n".join(lines[:1] + inserted + lines[1:]) + "\n")
        return path

    def ngspice(self, label, template, folder, parameters, outputs, extra=()):
        deck = self.deck(template, folder, parameters, extra)
        log = os.path.join(folder, "ngspice.log")
        for name in outputs:
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))
        with self.slots:
            process = subprocess.Popen(["ngspice", "-b", "-o", log, os.path.basename(deck)], cwd=folder,
                                       stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu[label] = usage.ru_utime + usage.ru_stime
        if process.returncode != 0:
            raise MeasureError(f"{label}: ngspice exited with {process.returncode}, see {log}")
        with open(log, errors="replace") as handle:
            for line in handle:
                if ERROR_LINE.search(line):
                    raise MeasureError(f"{label}: {line.strip()} (see {log})")
        for name in outputs:
            if not os.path.exists(os.path.join(folder, name)):
                raise MeasureError(f"{label}: ngspice wrote no {name}, see {log}")


def parallel(tasks):
    results = [None] * len(tasks)
    failures = []

    def run(index, task):
        try:
            results[index] = task()
        except MeasureError as error:
            failures.append(str(error))
        except Exception as error:  # a crash in a thread must still fail the bench
            failures.append(f"{type(error).__name__}: {error}")

    threads = [threading.Thread(target=run, args=(index, task)) for index, task in enumerate(tasks)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise MeasureError("; ".join(failures))
    return results


def trim_bits(code):
    return {f"b{bit}": float((code >> bit) & 1) for bit in range(5)}


def characterise_free_run(runs, vdd, code):
    folder = os.path.join(runs.folder, f"free_run_code{code}")
    if code == TRIAL_CODE:
        stepped = step_supply(vdd)
        parameters = dict(trim_bits(code), step_time=STEP_TIME, step_supply=stepped, run_time=FREE_RUN_TIME)
    else:
        stepped = None
        parameters = dict(trim_bits(code), step_time=STEP_TIME, step_supply=vdd, run_time=STEP_TIME)
    runs.ngspice(f"free_run_code{code}", "free_run.sp", folder, parameters, ["free_run.raw"])
    return free_run_figures(measure.run_file(folder, "free_run.raw"), vdd, stepped)


def characterise_tail(runs):
    folder = os.path.join(runs.folder, "tail_dac")
    outputs = [f"tail_dac_code{code}.txt" for code in TAIL_CODES]
    runs.ngspice("tail_dac", "tail_dac_dc.sp", folder, {}, outputs)
    return tail_parameters({code: read_operating_point(os.path.join(folder, name))
                            for code, name in zip(TAIL_CODES, outputs)})


def characterise_split(runs):
    folder = os.path.join(runs.folder, "injection_split")
    outputs = [f"injection_split_{level}.txt" for level in SPLIT_LEVELS]
    # The pair is simulated from its schematic here, because the extracted core has no port on C1 or C2.
    runs.ngspice("injection_split", "injection_split.sp", folder, {}, outputs, extra=["spice/injection_pair.spice"])
    return idle_injection_share([read_operating_point(os.path.join(folder, name), ("charging", "reset"))
                                 for name in outputs])


def search(folder, parameters, supply):
    """Searches on the model against each reference, compiled and run in the bench's own folder.

    Icarus looks for included files in its working folder first, so it runs in the bench's folder,
    and no model_parameters.svh elsewhere can stand in for the one written here.
    """
    with open(os.path.join(folder, "model_parameters.svh"), "w") as handle:
        handle.write(f"`define ASSILO_SUPPLY {supply:.9g}\n")
        handle.write(f"`define ASSILO_MODEL {parameter_list(parameters)}\n")
    sources = [os.path.join(HERE, "search_bench.sv"), os.path.join(HERE, "assilo_model.sv")]
    sources += [os.path.join(ROOT, name) for name in RTL]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", ".", "-o", "search_bench.vvp", "-s", "search_bench"]
                              + sources, capture_output=True, text=True, cwd=folder)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    results = {}
    for reference in REFERENCES_MHZ:
        ran = subprocess.run(["vvp", "-n", "search_bench.vvp", f"+reference_mhz={reference:.6f}"],
                             capture_output=True, text=True, cwd=folder)
        with open(os.path.join(folder, f"search_bench_{reference_label(reference)}.log"), "w") as handle:
            handle.write(ran.stdout + ran.stderr)
        if ran.returncode != 0:
            raise MeasureError(f"vvp exited with {ran.returncode} against {reference:g} MHz: {ran.stderr.strip()}")
        results[reference] = read_figures(ran.stdout, SEARCH_FIGURES)
    return results


def bisect_edge(runs, vdd, code, side, free, model_edge):
    inner, outer = ends = bracket(free, model_edge)
    trials = []
    for step in range(BISECTION_STEPS):
        frequency = (inner + outer) / 2
        label = f"lock_code{code}_{side}_{step + 1}"
        folder = os.path.join(runs.folder, label)
        run_time = PD_FALL + (LOCK_LAST_CYCLE + 3) / frequency
        parameters = dict(trim_bits(code), fref=frequency, run_time=run_time)
        runs.ngspice(label, "lock_trial.sp", folder, parameters, ["lock_trial.raw"])
        held = trial_locked(measure.run_file(folder, "lock_trial.raw"), vdd)
        trials.append((frequency, held))
        if held:
            inner = frequency
        else:
            outer = frequency
    return ends, trials


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not folder or not header or not netlist or "SIGNOFF_VDD" not in os.environ:
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise MeasureError(f"no file {path}")
        vdd = float(os.environ["SIGNOFF_VDD"])
        runs = Runs(folder, header, netlist)

        # transistor runs for the parameters
        # The DC runs are short, so they share a slot with the shortest free-running run.
        free_run, free_run_low, (free_run_high, tail, share) = parallel([
            lambda: characterise_free_run(runs, vdd, TRIAL_CODE),
            lambda: characterise_free_run(runs, vdd, SPLIT_CODES[0]),
            lambda: (characterise_free_run(runs, vdd, SPLIT_CODES[1]), characterise_tail(runs),
                     characterise_split(runs)),
        ])
        ramp, loop_delay = split_half_period(
            (tail_share(tail, SPLIT_CODES[0]), free_run_low["half_period_ns"]),
            (tail_share(tail, SPLIT_CODES[1]), free_run_high["half_period_ns"]))
        parameters = dict(tail)
        parameters["IdleInjectionShare"] = share
        parameters.update({
            "NominalSupply": vdd,
            "RampNs": ramp,
            "LoopDelayNs": loop_delay,
            "PushingPerVolt": free_run["pushing_per_volt"],
            "WakeNs": free_run["wake_ns"],
        })

        # committed parameters
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise MeasureError("SIGNOFF_CORNER must be set")
        stale = stale_parameters(committed_parameters(CORNERS_FILE, corner), parameters)
        if stale:
            print(f"model: model/corners.svh differs from this run at {corner} in {', '.join(stale)}",
                  file=sys.stderr)

        # search on the model
        results = search(folder, parameters, vdd)
        searches = search_figures(results)
        nominal = results[NOMINAL_MHZ]
        searched = int(nominal["searched_code"])

        # transistor lock edges around the model's, at code 16 and at the searched code
        transistor_free = {TRIAL_CODE: free_run, SPLIT_CODES[0]: free_run_low, SPLIT_CODES[1]: free_run_high}
        model_at = {
            TRIAL_CODE: (nominal["free_mhz"], nominal["lock_low_mhz"], nominal["lock_high_mhz"]),
            searched: (nominal["searched_mhz"], nominal["searched_lock_low_mhz"], nominal["searched_lock_high_mhz"]),
        }
        sides = ("low", "high")

        def edges_at(code):
            if code not in transistor_free:
                transistor_free[code] = characterise_free_run(runs, vdd, code)
            free = transistor_free[code]["frequency_mhz"] * 1e6
            model_free, low, high = (value * 1e6 for value in model_at[code])
            edges = {"low": low, "high": high}
            trials = parallel([lambda side=side: bisect_edge(runs, vdd, code, side, free, free * edges[side] / model_free)
                               for side in sides])
            return free, model_free, edges, dict(zip(sides, trials))

        codes = sorted(model_at)
        figures, notes = code_lock_edge_figures(dict(zip(codes, parallel([lambda code=code: edges_at(code)
                                                                            for code in codes]))))
        for note in notes:
            print(f"model: {note}", file=sys.stderr)
        free_error = model_free_error_pct(nominal["free_mhz"] * 1e6, free_run["frequency_mhz"] * 1e6)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in searches.items():
        print(f"{name} = {value:.6g}")
    print(f"searched_code = {searched}")
    print(f"stale_parameters = {len(stale)}")
    print(f"model_free_error_pct = {free_error:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for code in sorted(transistor_free):
        print(f"free_running_code{code}_mhz = {transistor_free[code]['frequency_mhz']:.6g}")
    print(f"capacitor_ramp_ns = {free_run['slope_ramp_ns']:.6g}")
    for name in PARAMETER_ORDER:
        print(f"{name} = {parameters[name]:.6g}")
    for label, seconds in sorted(runs.cpu.items()):
        print(f"cpu_s_{label} = {seconds:.3g}")
    print(f"cpu_s_total = {sum(runs.cpu.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
