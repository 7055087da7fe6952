import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "comparator.sp")
CORE = "assilo_core"
PORTS = ("VDD", "VSS", "IN", "VREF", "ICMP", "PD", "TRIP_N")
FIGURES = ("delay_ns_1v62", "fs_margin_mv_1v62", "pd_trip_n_1v62", "delay_ns_1v98", "fs_margin_mv_1v98",
           "pd_trip_n_1v98", "offset_mv", "tail_ua_1v62", "offset_mv_1v98", "tail_ua_1v98")
OFFSETS = ("offset_mv", "offset_mv_1v98")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The latch takes TRIP2_N at its set input and TRIP1_N at its reset input, as in the core.
LATCH = {
    1: "xlatch VDD VSS VDD TRIP_N VSS q qb out sr_latch",
    2: "xlatch VDD VSS TRIP_N VDD VSS q qb out sr_latch",
}


class BenchError(Exception):
    pass


def core_lines(text):
    lines = [line.strip() for line in text.splitlines()]
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CORE]]
    if len(starts) != 1:
        raise BenchError(f"expected one subcircuit {CORE}, found {len(starts)}")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        if lines[index].lower().startswith(".ends"):
            return lines[start + 1:index]
        if lines[index].lower().startswith(".subckt"):
            break
    raise BenchError(f"subcircuit {CORE} has no .ends")


def net_map(k):
    # Nets of the core that are not the comparator's own or one of its ports are lumped to ground.
    return {
        "vdd": "VDD", "vss": "VSS", f"c{k}": "IN", "vref": "VREF", f"icmp{k}": "ICMP", "pd": "PD",
        f"trip{k}_n": "TRIP_N",
    }


def drawn_comparator(text, k):
    """The comparator k of the extracted core as a subcircuit, with its wiring and devices as drawn."""
    ports = net_map(k)
    inner = f"xcompare{k}_"
    devices, capacitors, wiring = [], [], {}

    def name(net):
        net = net.lower()
        if net.startswith(inner):
            return net[len(inner):]
        return ports.get(net, "VSS")

    def own(net):
        net = net.lower()
        return net.startswith(inner) or net in (f"icmp{k}", f"trip{k}_n", f"c{k}")

    for line in core_lines(text):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind == "c":
            if len(fields) < 4 or not re.fullmatch(NUMBER, fields[3]):
                raise BenchError(f"unreadable capacitor: {line}")
            first, second, value = fields[1], fields[2], float(fields[3])
            if not (own(first) or own(second)):
                continue
            a, b = name(first), name(second)
            if a == b:
                continue
            capacitors.append(f"c{len(capacitors)} {a} {b} {value:.6g}")
            for net in (a, b):
                wiring[net] = wiring.get(net, 0.0) + value
        elif kind == "x":
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise BenchError(f"unreadable device: {line}")
            terminals, model = nodes[:-1], nodes[-1]
            if not any(net.lower().startswith(inner) or net.lower() == f"icmp{k}" for net in terminals):
                continue
            if not model.startswith("sky130_fd_pr__") or len(terminals) != 4:
                raise BenchError(f"comparator {k} holds an unexpected device: {line}")
            parameters = [field for field in fields[1:] if "=" in field]
            devices.append(" ".join([f"x{len(devices)}"] + [name(net) for net in terminals] + [model] + parameters))
        elif kind not in ("+", "."):
            raise BenchError(f"unexpected line in {CORE}: {line}")

    gates = [device.split()[2] for device in devices]
    drains = [device.split()[1] for device in devices] + [device.split()[3] for device in devices]
    if "IN" not in gates or "VREF" not in gates or "TRIP_N" not in drains:
        raise BenchError(f"comparator {k} not found in {CORE}: no input pair or no inverter")
    body = [f".subckt comparator_drawn {' '.join(PORTS)}"] + devices + capacitors + [".ends comparator_drawn"]
    return "\n".join(body) + "\n", wiring


def latch_load(k):
    return "\n".join([".subckt latch_input VDD VSS TRIP_N", LATCH[k], "cout out VSS 50f", ".ends latch_input"]) + "\n"


def figures(log):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name}: expected one value, found {len(found)}")
        values[name] = float(found[0])
    return values


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run(folder, k, header, netlist, text):
    run_folder = os.path.join(folder, f"comparator{k}")
    os.makedirs(run_folder, exist_ok=True)
    subcircuit, wiring = drawn_comparator(text, k)
    with open(os.path.join(run_folder, "drawn.spice"), "w") as file:
        file.write(subcircuit + latch_load(k))
    with open(DECK) as file:
        title, rest = file.read().split("\n", 1)
    deck = "\n".join([title, f".include {header}", f".include {netlist}", ".include drawn.spice", rest])
    with open(os.path.join(run_folder, "run.sp"), "w") as file:
        file.write(deck)
    with open(os.path.join(run_folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    with open(os.path.join(run_folder, "run.log")) as log:
        output = log.read()
    problems = [line for line in output.splitlines() if re.search(r"\berror\b|\bfailed\b", line, re.IGNORECASE)]
    if status != 0 or problems:
        raise BenchError(f"comparator {k}: ngspice exited {status}: " + "; ".join(problems[:3]))
    return figures(output), wiring


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    with open(netlist) as file:
        text = file.read()

    # both comparators
    # Every figure is printed once for each comparator, and each value is judged, except the
    # offsets. A statistic over samples takes one value a sample, so the offset row reads
    # comparator 1, and comparator 2's offsets are printed under names of their own.
    for k in (1, 2):
        values, wiring = run(folder, k, header, netlist, text)
        print(f"comparator {k}: stage wiring {wiring.get('stage', 0) * 1e15:.2f} fF, "
              f"trip wiring {wiring.get('TRIP_N', 0) * 1e15:.2f} fF")
        for name in FIGURES:
            label = f"comparator2_{name}" if k == 2 and name in OFFSETS else name
            print(f"{label} = {values[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"comparator bench: {error}")
