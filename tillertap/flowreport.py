# ------------------------------------------------------------------
# flowreport.py: figures of the sequencer's routed flow
# ------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN   = "sequencer"
VARIANT  = "base"
CORNERS  = ("slow", "fast")

RULE_HEAVY = re.compile(r"^={20,}\s*$")
RULE_LIGHT = re.compile(r"^-{20,}\s*$")

# The stock report prints slacks to two decimals.
ROUNDING_NS = 0.0051


class FlowReportError(Exception):
    pass


# ------------------------------------------------------------------
# Report sections
# ------------------------------------------------------------------

def sections(text, source="the report"):
    """Body lines of each ruled section of an ORFS report, by title."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if (RULE_HEAVY.match(lines[index]) and index + 2 < len(lines)
                and RULE_LIGHT.match(lines[index + 2])):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not RULE_HEAVY.match(lines[index]):
                body.append(lines[index])
                index += 1
            if title in found:
                raise FlowReportError(f"{source}: section '{title}' appears twice")
            found[title] = [line for line in body if line.strip()]
        else:
            index += 1
    return found


def section(found, title, source):
    if title not in found:
        raise FlowReportError(f"{source}: no section '{title}'")
    if not found[title]:
        raise FlowReportError(f"{source}: section '{title}' is empty")
    return found[title]


def number(text, what, source):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{source}: {what} reads '{text}', not a number") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowReportError(f"{source}: {what} is {text}, so no path was timed")
    return value


# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------

def corner_slack(found, corner, check, source):
    """Worst slack in ns of one corner, check 'max' (setup) or 'min' (hold)."""
    title = f"finish report_worst_slack -{check} -corner {corner}"
    body = section(found, title, source)
    pattern = re.compile(rf"^worst slack {check} (\S+)\s*$")
    values = [pattern.match(line.strip()) for line in body]
    values = [match.group(1) for match in values if match]
    if len(values) != 1:
        raise FlowReportError(f"{source}: section '{title}' holds no single "
                              f"'worst slack {check}' line")
    return number(values[0], f"{check} slack at {corner}", source)


def stock_setup_slack(found, source):
    title = "finish report_worst_slack"
    body = section(found, title, source)
    match = re.match(r"^worst slack max (\S+)\s*$", body[0].strip())
    if not match:
        raise FlowReportError(f"{source}: section '{title}' reads '{body[0].strip()}'")
    return number(match.group(1), "setup slack", source)


def stock_hold_slack(found, source):
    """Worst of the hold paths that the stock report gives, one a group."""
    title = "finish report_checks -path_delay min"
    body = section(found, title, source)
    values = []
    for line in body:
        match = re.match(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", line)
        if match:
            values.append(number(match.group(1), "hold path slack", source))
    if not values:
        raise FlowReportError(f"{source}: section '{title}' holds no slack line")
    return min(values)


def check_annotation(found, source):
    """Every loaded net of the final SPEF carries its parasitics."""
    title = "finish report_parasitic_annotation"
    body = section(found, title, source)
    counts = [re.match(r"^Found (\S+) partially unannotated drivers\.$", line.strip())
              for line in body]
    counts = [match.group(1) for match in counts if match]
    if len(counts) != 1 or not re.fullmatch(r"\d+", counts[0]):
        raise FlowReportError(f"{source}: section '{title}' gives no count of "
                              f"partially unannotated drivers")
    if int(counts[0]) != 0:
        raise FlowReportError(f"{source}: {counts[0]} drivers lack parasitics on "
                              f"some of their loads, so the slack is not that "
                              f"of the routed design")


def slacks(text, source="the final report"):
    """Worst setup and hold slack of each corner and over all, in ns.

    The worst of the corners must agree with the stock report's own
    setup slack and worst hold path, which time every corner at once.
    """
    found = sections(text, source)
    check_annotation(found, source)
    figures = {}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = corner_slack(found, corner, "max", source)
        figures[f"hold_slack_{corner}_ns"] = corner_slack(found, corner, "min", source)
    setup = min(figures[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    hold = min(figures[f"hold_slack_{corner}_ns"] for corner in CORNERS)

    for name, worst, stock in (("setup", setup, stock_setup_slack(found, source)),
                               ("hold", hold, stock_hold_slack(found, source))):
        if abs(worst - stock) > ROUNDING_NS:
            raise FlowReportError(f"{source}: worst {name} slack of the corners, "
                                  f"{worst:.4f} ns, differs from the stock "
                                  f"report's {stock:.2f} ns")
    figures["setup_slack_ns"] = setup
    figures["hold_slack_ns"] = hold
    return figures


# ------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------

def route_violations(text, source="the detailed routing log"):
    """Violations left by the detailed router's last iteration."""
    counts = list(re.finditer(
        r"^\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$",
        text, flags=re.MULTILINE))
    if not counts:
        raise FlowReportError(f"{source}: no 'Number of violations' line")
    last = counts[-1]
    # A repeated route (antenna repair) logs counts again, so the
    # completion must follow the last count.
    if text.find("[INFO DRT-0198] Complete detail routing.", last.end()) < 0:
        raise FlowReportError(f"{source}: detailed routing did not complete")
    if not re.fullmatch(r"\d+", last.group(1)):
        raise FlowReportError(f"{source}: violation count reads '{last.group(1)}'")
    return int(last.group(1))


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def figures(work):
    """Every figure of a flow run whose WORK_HOME is work."""
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    route_log = logs / "5_2_route.log"
    final_report = reports / "6_finish.rpt"

    result = {"route_violations": route_violations(read(route_log), str(route_log))}
    result.update(slacks(read(final_report), str(final_report)))
    return result


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    if len(arguments) != 1:
        print("usage: python3 -m tillertap.flowreport WORK", file=sys.stderr)
        return 2
    try:
        found = figures(arguments[0])
    except FlowReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
