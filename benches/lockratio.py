import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "assilo.limits.toml")
SCHEMATIC = os.path.join(ROOT, "spice", "injection_pair.spice")
MACROS = {"double": "assilo", "single": "single_macro"}
EDGES = (("double", "upper"), ("double", "lower"), ("single", "upper"), ("single", "lower"))

# single-injection core
# The product has no single-injection mode. The bench copies the extracted core and moves the C2
# terminal of the second injection device's fingers to the mirror leg of lockratio.cir.
CORE = "assilo_core"
SINGLE_CORE = "assilo_core_single"
GATE = "xinject_g2"
CAPACITOR = "c2"
SUPPLY = "iinj"
MOVED = "inject2"

# first guesses of each edge's last locked and first open offsets, as fractions of the free-running
# frequency
GUESSES = {
    ("double", "upper"): (0.092, 0.097),
    ("double", "lower"): (0.067, 0.072),
    ("single", "upper"): (0.035, 0.045),
    ("single", "lower"): (0.039, 0.044),
}

SIDES = {"upper": +1, "lower": -1}

# Each round runs one trial on every edge that it bisects, all at once. The rounds stop when the
# ratio's bounds lie on one side of the row's limit, or after ROUNDS rounds.
ROUNDS = 8
NOMINAL = 16e6
RELEASE = 20e-9
FREE_RUN_TIME = 2.1e-6
SETTLE_CYCLES = 2

# The mirror leg's two filter nodes start near their levels at tt with injection disabled and
# enabled, because charging the 5 pF averaging capacitor from zero takes about 1.3 us.
FEED_START = {"free": 0.65, "trial": 0.70}

# ngspice reports a failed measure with "failed" and other faults with "Error"; net names such as
# compare1_mirror must not count.
PROBLEM = re.compile(r"\berror\b|\bfailed\b", re.IGNORECASE)

DECK = """ASSILO lock range, {variant} injection, {label}
.include {header}
.include {netlist}
.include {single_core}
.include {standard_cells}
.include {root}/spice/assilo.spice
.include {root}/benches/fixture.inc
.include {root}/benches/lockratio.cir
xmacro vdd 0 vref ibias ref refb pd trim4 trim3 trim2 trim1 trim0 inj_en out {macro}
.param injection={injection}
.param fref={fref:.9g}
.param release={release:g}
{initial}
.control
set num_threads=1
save {vectors}
tran 1n {run_time:.9g}
write run.raw {vectors}
.endc
.end
"""


class NetlistError(measure.MeasureError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set")
    return value


def row_limit(path=LIMITS, figure="lockratio.ratio"):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = [row for row in limits.get("spec", []) if row.get("figure") == figure]
    if len(rows) != 1 or "min" not in rows[0]:
        raise measure.MeasureError(f"{path}: expected one row on {figure} with a min, found {len(rows)}")
    return float(rows[0]["min"])


# single-injection core

def schematic_width(path=SCHEMATIC, device="xm2"):
    with open(path) as handle:
        lines = [line for line in handle if line.split() and line.split()[0].lower() == device]
    if len(lines) != 1:
        raise NetlistError(f"{path}: expected one {device}, found {len(lines)}")
    widths = re.findall(r"\bw=([0-9.eE+-]+)", lines[0])
    if len(widths) != 1:
        raise NetlistError(f"{path}: {device} has no single width")
    return float(widths[0])


def single_injection_core(text, width):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CORE]]
    if len(starts) != 1:
        raise NetlistError(f"expected one subcircuit {CORE}, found {len(starts)}")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise NetlistError(f"subcircuit {CORE} has no .ends")
    body = lines[start:ends[0] + 1]

    nets = set()
    for line in body[1:-1]:
        if line[:1].lower() in ("x", "c", "r", "m"):
            nets.update(field.lower() for field in line.split()[1:] if "=" not in field)
    ports = [field.lower() for field in body[0].split()[2:]]
    for net in (GATE, CAPACITOR, SUPPLY):
        if net not in nets:
            raise NetlistError(f"net {net} is not in {CORE}")
    if MOVED in nets or MOVED in ports:
        raise NetlistError(f"net {MOVED} is already in {CORE}")
    if CAPACITOR in ports:
        raise NetlistError(f"{CAPACITOR} is already a port of {CORE}")

    # fingers of the second injection device
    fingers = []
    for index, line in enumerate(body):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[2].lower() != GATE:
            continue
        channel = sorted(field.lower() for field in (fields[1], fields[3]))
        if fields[5].lower() != "sky130_fd_pr__pfet_01v8" or channel != sorted((CAPACITOR, SUPPLY)):
            raise NetlistError(f"{GATE} drives an unexpected device: {line.strip()}")
        fingers.append(index)
    if not fingers:
        raise NetlistError(f"no device in {CORE} is gated by {GATE}")
    total = 0.0
    for index in fingers:
        fields = body[index].split()
        widths = [float(field[2:]) for field in fields if field.lower().startswith("w=")]
        if len(widths) != 1:
            raise NetlistError(f"no single width in {body[index].strip()}")
        total += widths[0]
        terminal = 1 if fields[1].lower() == CAPACITOR else 3
        fields[terminal] = MOVED
        body[index] = " ".join(fields)
    if abs(total - width) > 1e-6 * width:
        raise NetlistError(f"the fingers gated by {GATE} add up to w={total:g}, the schematic has w={width:g}")

    body[0] = " ".join([".subckt", SINGLE_CORE] + body[0].split()[2:] + [MOVED, CAPACITOR])
    body[-1] = f".ends {SINGLE_CORE}"
    return "\n".join(body) + "\n"


# simulation runs

def simulate(folder, variant, label, injection, fref, run_time, single_core):
    run = os.path.join(folder, variant, label)
    os.makedirs(run, exist_ok=True)
    vectors = ["v(out)", "v(ref)", "v(pd)"]
    initial = ""
    if variant == "single":
        vectors += [name[2:-1] for name in measure.LOCKRATIO_FEED]
        start = FEED_START["trial" if injection else "free"]
        initial = f".ic v(xmacro.{MOVED})={start:g} v(xmacro.xfeed.gate)={start:g}"
    deck = DECK.format(variant=variant, label=label, macro=MACROS[variant], injection=injection, fref=fref,
                       release=RELEASE, initial=initial, run_time=run_time, vectors=" ".join(vectors), root=ROOT,
                       single_core=single_core, header=environment("SIGNOFF_HEADER"),
                       netlist=environment("SIGNOFF_NETLIST"),
                       standard_cells=os.path.join(environment("PDK_ROOT"),
                                                   "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    with open(os.path.join(run, "run.sp"), "w") as file:
        file.write(deck)
    with open(os.path.join(run, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(run, "run.log")) as log:
        text = log.read()
    problems = [line for line in text.splitlines() if PROBLEM.search(line)]
    if status != 0 or problems:
        raise measure.MeasureError(f"{variant} {label}: ngspice exited {status}: " + "; ".join(problems[:3]))
    if not os.path.exists(os.path.join(run, "run.raw")):
        raise measure.MeasureError(f"{variant} {label}: ngspice wrote no run.raw")


def simulate_all(folder, runs, single_core):
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(simulate, folder, *run, single_core) for run in runs]
        for future in futures:
            future.result()


# bisection

def trial_offset(held, lost, guess):
    inner, outer = guess
    if held is not None and lost is not None:
        return (held + lost) / 2
    if held is None and lost is None:
        return (inner + outer) / 2
    step = (outer - inner) / 2
    if lost is None:
        return held + step
    return lost - step if lost > 2 * step else lost / 2


def chosen_edges(edges):
    if any(None in edges[variant][edge] for variant, edge in EDGES):
        return list(EDGES)

    # weight of each bin in the ratio's relative width
    weights = {}
    for variant, edge in EDGES:
        middle = sum(sum(edges[variant][side]) / 2 for side in ("upper", "lower"))
        held, lost = edges[variant][edge]
        weights[(variant, edge)] = (lost - held) / middle
    widest = max(weights.values())
    return [key for key in EDGES if weights[key] >= widest / 2]


def decided(edges, limit):
    if any(None in edges[variant][edge] for variant, edge in EDGES):
        return False
    _, (low, _, high) = measure.ratio_bounds(edges)
    return low > limit or high < limit


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        limit = row_limit()
        with open(environment("SIGNOFF_NETLIST")) as handle:
            core = single_injection_core(handle.read(), schematic_width())
        single_core = os.path.join(os.path.abspath(folder), "single_core.spice")
        with open(single_core, "w") as handle:
            handle.write(core)

        simulate_all(folder, [(variant, "free", 0, NOMINAL, FREE_RUN_TIME) for variant in MACROS], single_core)

        rounds = 0
        while rounds < ROUNDS:
            edges = measure.lock_edges(folder, vdd)
            if decided(edges, limit):
                break
            rounds += 1
            runs = []
            for variant, edge in chosen_edges(edges):
                side = SIDES[edge]
                offset = trial_offset(*edges[variant][edge], GUESSES[(variant, edge)])
                frequency = edges[variant]["free"] * (1.0 + side * offset)
                run_time = RELEASE + (measure.LOCKRATIO_CYCLES[1] + SETTLE_CYCLES) / frequency
                runs.append((variant, f"{edge}_{rounds}", 1, frequency, run_time))
            simulate_all(folder, runs, single_core)

        figures = measure.lockratio(folder, vdd)
        figures["rounds"] = rounds
        figures["decided"] = 1 if figures["ratio_low"] > limit or figures["ratio_high"] < limit else 0
    except (measure.MeasureError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"lockratio: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    if not figures["decided"]:
        print(f"lockratio: undecided after {rounds} rounds, the ratio lies between {figures['ratio_low']:g} "
              f"and {figures['ratio_high']:g} against {limit:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
