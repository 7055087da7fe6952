import argparse
import json
import re
import sys


class FigureError(Exception):
    pass


SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
PROBLEM = re.compile(r"^(Warning|Error)\b|^\[(WARNING|ERROR)\b")


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where}: '{text}' is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise FigureError(f"{where}: '{text}' is not a finite number")
    return value


def timing_report(path):
    slacks = {}
    leakage = None
    for line in read_text(path).splitlines():
        line = line.strip()
        if PROBLEM.search(line):
            raise FigureError(f"{path}: {line}")
        match = SLACK.match(line)
        if match:
            if match.group(1) in slacks:
                raise FigureError(f"{path}: worst {match.group(1)} slack given twice")
            slacks[match.group(1)] = number(match.group(2), path)
        elif line.startswith("Total "):
            fields = line.split()
            if len(fields) != 6 or leakage is not None:
                raise FigureError(f"{path}: unexpected power total '{line}'")
            leakage = number(fields[3], path)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FigureError(f"{path}: no worst {kind} slack")
    if leakage is None:
        raise FigureError(f"{path}: no power total")
    if leakage < 0:
        raise FigureError(f"{path}: negative leakage")
    return {"setup": slacks["max"], "hold": slacks["min"], "leakage_w": leakage}


def metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: {error}")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FigureError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{path}: {key} is not a number")
    return value


def figures(timing_paths, leakage_paths, route_path, final_path):
    timing = [timing_report(path) for path in timing_paths]
    leakage = {name: timing_report(path)["leakage_w"] for name, path in leakage_paths.items()}
    violations = metric(route_path, "detailedroute__route__drc_errors")
    if violations < 0 or violations != int(violations):
        raise FigureError(f"{route_path}: violation count {violations}")
    result = {
        "setup_slack_ns": min(report["setup"] for report in timing),
        "hold_slack_ns": min(report["hold"] for report in timing),
        "route_violations": int(violations),
        "cells": int(metric(final_path, "finish__design__instance__count__stdcell")),
        "area_um2": metric(final_path, "finish__design__instance__area__stdcell"),
    }
    for name, watts in leakage.items():
        result[name] = watts * 1e9
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", nargs="+", required=True)
    parser.add_argument("--leakage", required=True)
    parser.add_argument("--fast-leakage", required=True)
    parser.add_argument("--route", required=True)
    parser.add_argument("--final", required=True)
    options = parser.parse_args(arguments)
    try:
        result = figures(options.timing,
                         {"leakage_nw": options.leakage, "leakage_fast_nw": options.fast_leakage},
                         options.route, options.final)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
