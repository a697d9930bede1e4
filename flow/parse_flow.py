"""Sign-off figures of the sequencer, read from an OpenROAD-flow-scripts run."""

import itertools
import json
import math
import pathlib
import re
import shlex
import sys

CORNERS = ("slow", "fast")
DESIGN_PATH = "sky130hd/lintu_seq/base"

# per-corner and flow-wide slacks are rounded differently
SLACK_TOLERANCE_NS = 0.002


class FlowReportError(Exception):
    pass


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise FlowReportError(f"{path}: empty")
    return text


def read_metrics(path):
    # The flow repeats keys when detailed routing runs again after antenna
    # repair. json keeps the last value of each, which is the one we want.
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a metrics object")
    return metrics


def metric_number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: no number for {key}")
    return value


def route_violations(route_metrics_path):
    metrics = read_metrics(route_metrics_path)
    count = metric_number(metrics, "detailedroute__route__drc_errors", route_metrics_path)
    if count != int(count) or count < 0:
        raise FlowReportError(f"{route_metrics_path}: bad violation count {count}")
    return int(count)


def corner_slacks(report_path):
    """{(corner, "max" or "min"): worst slack in ns over every path group}"""
    slacks = {}
    key = None
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in ("max", "min"):
                raise FlowReportError(f"{report_path}:{number}: bad heading {line!r}")
            key = (words[1], words[2])
            if key in slacks:
                raise FlowReportError(f"{report_path}:{number}: {key[0]} {key[1]} twice")
            slacks[key] = []
            continue
        if key is None or len(words) != 2:
            raise FlowReportError(f"{report_path}:{number}: unexpected {line!r}")
        try:
            slack = float(words[1])
        except ValueError:
            raise FlowReportError(f"{report_path}:{number}: no slack in {line!r}") from None
        if not math.isfinite(slack):
            raise FlowReportError(f"{report_path}:{number}: no slack in {line!r}")
        slacks[key].append(slack)
    for key, values in slacks.items():
        if not values:
            raise FlowReportError(f"{report_path}: no paths at {key[0]} {key[1]}")
    return {key: min(values) for key, values in slacks.items()}


def worst_slack(slacks, delay, corners=CORNERS):
    missing = [corner for corner in corners if (corner, delay) not in slacks]
    if missing:
        raise FlowReportError(f"no {delay} slack at {', '.join(missing)}")
    return min(slacks[(corner, delay)] for corner in corners)


def check_flow_slack(slack, metrics, key, path):
    flow_slack = metric_number(metrics, key, path)
    if abs(flow_slack - slack) > SLACK_TOLERANCE_NS:
        raise FlowReportError(f"{path}: {key} is {flow_slack}, the corners give {slack}")


def derate_pct(sdc_path):
    """Least on-chip-variation derate in percent, early or late, from the SDC the flow wrote."""
    kinds = ("cell_delay", "net_delay")
    paths = ("clock", "data")
    edges = ("rise", "fall")
    sides = ("early", "late")
    applied = {}
    local = []
    for number, line in enumerate(read_text(sdc_path).splitlines(), 1):
        if not line.startswith("set_timing_derate"):
            continue
        try:
            words = shlex.split(line.replace("[", " [ ").replace("]", " ] "))[1:]
        except ValueError:
            raise FlowReportError(f"{sdc_path}:{number}: garbled {line!r}") from None
        flags = {word[1:] for word in words if word.startswith("-")}
        values = [word for word in words if re.fullmatch(r"[0-9.]+(e[-+]?[0-9]+)?", word)]
        if len(values) != 1:
            raise FlowReportError(f"{sdc_path}:{number}: no single factor in {line!r}")
        factor = float(values[0])
        line_kinds = [kind for kind in kinds if kind in flags]
        line_sides = [side for side in sides if side in flags] or list(sides)

        # a derate of setup and hold checks alone varies no delay
        if "cell_check" in flags and not line_kinds:
            continue

        # Derates on named cells or instances count towards the least value,
        # but only a design-wide one covers every delay.
        if "[" in words:
            local.extend((side, factor) for side in line_sides)
            continue
        combinations = itertools.product(
            line_kinds or list(kinds),
            [path for path in paths if path in flags] or list(paths),
            [edge for edge in edges if edge in flags] or list(edges),
            line_sides,
        )
        for combination in combinations:
            applied[combination] = factor

    if not applied and not local:
        raise FlowReportError(f"{sdc_path}: no set_timing_derate")
    uncovered = [c for c in itertools.product(kinds, paths, edges, sides) if c not in applied]
    if uncovered:
        names = ", ".join(" ".join(combination) for combination in uncovered[:4])
        raise FlowReportError(f"{sdc_path}: no derate on {names}")
    factors = [(combination[-1], factor) for combination, factor in applied.items()] + local
    margins = [(1.0 - factor if side == "early" else factor - 1.0) * 100.0 for side, factor in factors]
    return round(min(margins), 6)


def collect(logs, reports, results):
    logs, reports, results = (pathlib.Path(folder) for folder in (logs, reports, results))
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    final_metrics_path = logs / "6_report.json"
    final_metrics = read_metrics(final_metrics_path)

    setup = worst_slack(slacks, "max")
    hold = worst_slack(slacks, "min")
    check_flow_slack(setup, final_metrics, "finish__timing__setup__ws", final_metrics_path)
    check_flow_slack(hold, final_metrics, "finish__timing__hold__ws", final_metrics_path)

    return {
        "route_violations": route_violations(logs / "5_2_route.json"),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_pct": derate_pct(results / "6_final.sdc"),
    }


def format_number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}".rstrip("0").rstrip(".")


def format_figures(figures):
    return "".join(f"{name} = {format_number(value)}\n" for name, value in figures.items())


def main(arguments):
    if len(arguments) != 1:
        print("usage: parse_flow.py WORK_HOME", file=sys.stderr)
        return 2
    work = pathlib.Path(arguments[0])
    try:
        figures = collect(*(work / kind / DESIGN_PATH for kind in ("logs", "reports", "results")))
    except FlowReportError as error:
        print(f"parse_flow: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
