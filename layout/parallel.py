import argparse
import sys

MOS_MODELS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8")
SIZES = ("ad", "as", "pd", "ps")


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        raise ValueError(f"unreadable device: {line}")
    values = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals or name not in SIZES + ("w", "l"):
            raise ValueError(f"unreadable device: {line}")
        values[name] = float(value)
    if set(values) != set(SIZES + ("w", "l")):
        raise ValueError(f"device without its sizes: {line}")
    drain, gate, source, body = fields[1:5]
    return (fields[5], gate, body, tuple(sorted((drain, source))), values["w"], values["l"]), (drain, source), values


def merge(lines):
    """Joins parallel MOS fingers of one size into one device with m and mult, so that each
    group keeps the mismatch of its whole area and the simulator evaluates it once."""
    groups, order, others, inside = {}, [], [], False
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        head = text.split()[0].lower()
        if head == ".subckt":
            if inside:
                raise ValueError("nested subcircuit")
            inside = True
            opening = text
        elif head == ".ends":
            if not inside:
                raise ValueError(".ends without .subckt")
            inside = False
        elif not inside:
            raise ValueError(f"line outside the subcircuit: {text}")
        elif head.startswith("x") and len(text.split()) > 5 and text.split()[5] in MOS_MODELS:
            key, terminals, values = parse_mos(text)
            if key not in groups:
                groups[key] = (terminals, [])
                order.append(key)
            if terminals != groups[key][0]:
                values = dict(values, ad=values["as"], pd=values["ps"], **{"as": values["ad"], "ps": values["pd"]})
            groups[key][1].append(values)
        elif head.startswith("x") or head.startswith("c"):
            others.append(text)
        else:
            raise ValueError(f"unreadable line: {text}")
    if inside or not order:
        raise ValueError("no complete subcircuit with MOS devices")
    merged = [opening]
    for index, key in enumerate(order):
        model, gate, body, _, width, length = key
        (drain, source), fingers = groups[key]
        count = len(fingers)
        sizes = " ".join(f"{name}={sum(finger[name] for finger in fingers) / count:.6g}" for name in SIZES)
        multiplier = f" m={count} mult={count}" if count > 1 else ""
        merged.append(f"xm{index} {drain} {gate} {source} {body} {model} w={width:.6g} l={length:.6g}{multiplier} {sizes}")
    return merged + others + [".ends"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("output")
    arguments = parser.parse_args()
    try:
        with open(arguments.netlist) as file:
            merged = merge(file.readlines())
    except (OSError, ValueError) as error:
        sys.exit(f"{arguments.netlist}: {error}")
    with open(arguments.output, "w") as file:
        file.write("* parallel fingers merged by layout/parallel.py from the netlist that Magic extracted\n")
        file.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
