import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MACROS = {"double": "assilo", "single": "single_macro"}

# first locked and first open trials, as multiples of the free-running frequency
BRACKETS = {
    ("double", "upper"): (1.06, 1.16),
    ("double", "lower"): (0.96, 0.90),
    ("single", "upper"): (1.03, 1.08),
    ("single", "lower"): (0.98, 0.95),
}

# ngspice reports a failed measure with "failed" and other faults with "Error"; net names such as
# compare1_mirror must not count.
PROBLEM = re.compile(r"\berror\b|\bfailed\b", re.IGNORECASE)

DECK = """ASSILO lock range, {variant} injection, {edge} edge
.include {header}
.include {netlist}
.include {standard_cells}
.include {root}/spice/assilo.spice
.include {root}/benches/fixture.inc
.include {root}/benches/lockratio.cir
xmacro vdd 0 vref ibias ref refb pd trim4 trim3 trim2 trim1 trim0 inj_en out {macro}
.csparam inner={inner}
.csparam outer={outer}
.include {root}/benches/lockratio.ctl
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set")
    return value


def simulate(folder, variant, edge):
    run = os.path.join(folder, f"{variant}_{edge}")
    os.makedirs(run, exist_ok=True)
    inner, outer = BRACKETS[(variant, edge)]
    deck = DECK.format(variant=variant, edge=edge, macro=MACROS[variant], inner=inner, outer=outer, root=ROOT,
                       header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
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
        raise measure.MeasureError(f"{variant} {edge}: ngspice exited {status}: " + "; ".join(problems[:3]))


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))

        # four edges at once, one process each
        with ThreadPoolExecutor(max_workers=len(BRACKETS)) as pool:
            runs = [pool.submit(simulate, folder, variant, edge) for variant, edge in BRACKETS]
            for run in runs:
                run.result()

        figures = measure.lockratio(folder, vdd)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"lockratio: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
