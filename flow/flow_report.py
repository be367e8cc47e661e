import pathlib
import re
import xml.etree.ElementTree as ElementTree

NUMBER = r"-?\d+(?:\.\d+)?"
HEADING_RULE = re.compile(r"={20,}")
UNDER_RULE = re.compile(r"-{20,}")

# The final report rounds slacks to 10 ps and the corner report to 1 ps.
AGREEMENT_NS = 0.006


class ReportError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


# report sections

def sections(text, name):
    # An ORFS report heads each section with a line of '=', its title and a
    # line of '-'. Timing paths inside a section have shorter rules of '-'.
    lines = text.splitlines()
    found = {}
    heading = None
    for index, line in enumerate(lines):
        if HEADING_RULE.fullmatch(line.strip()):
            if index + 2 >= len(lines) or not UNDER_RULE.fullmatch(lines[index + 2].strip()):
                raise ReportError(f"{name}: heading at line {index + 1} has no title")
            heading = lines[index + 1].strip()
            if heading in found:
                raise ReportError(f"{name}: section '{heading}' appears twice")
            found[heading] = []
        elif heading is not None:
            found[heading].append(line)
    for heading, body in found.items():
        found[heading] = body[2:]
    return found


def section(found, heading, name):
    if heading not in found:
        raise ReportError(f"{name}: no section '{heading}'")
    return found[heading]


# slack tables of single corners

def slack_table(lines, where):
    rows = [line.strip() for line in lines if line.strip()]
    if len(rows) < 3 or not re.fullmatch(r"Group\s+Slack", rows[0]) or not re.fullmatch(r"-+", rows[1]):
        raise ReportError(f"{where}: no table of group slacks")
    slacks = {}
    for row in rows[2:]:
        match = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", row)
        if not match:
            raise ReportError(f"{where}: unparsed line '{row}'")
        slacks[match[1]] = float(match[2])
    return slacks


def time_unit(found, name):
    rows = [line.strip() for line in section(found, "finish report_units", name) if line.strip()]
    units = [row.split()[1] for row in rows if row.startswith("time ") and len(row.split()) == 2]
    if len(units) != 1:
        raise ReportError(f"{name}: no time unit in 'finish report_units'")
    if units[0] != "1ns":
        raise ReportError(f"{name}: time unit is {units[0]}, not 1ns")


def corner_slacks(text, corners, name):
    found = sections(text, name)
    time_unit(found, name)
    slacks = {}
    for corner in corners:
        worst = {}
        for check, delay in (("setup", "max"), ("hold", "min")):
            heading = f"finish report_checks -path_delay {delay} -scenes {corner}"
            table = slack_table(section(found, heading, name), f"{name}: {heading}")
            worst[check] = min(table.values())
        slacks[corner] = worst
    return slacks


def worst_slacks(slacks):
    if not slacks:
        raise ReportError("no corners to compare")
    setup = min(worst["setup"] for worst in slacks.values())
    hold = min(worst["hold"] for worst in slacks.values())
    return setup, hold


# worst slacks of the final report over both corners

def path_slacks(lines, where):
    slacks = []
    for line in lines:
        match = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            continue
        slack = float(match[1])
        if (slack < 0) != (match[2] == "VIOLATED"):
            raise ReportError(f"{where}: slack {match[1]} marked {match[2]}")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"{where}: no path slack")
    return slacks


def finish_slacks(text, name):
    found = sections(text, name)
    heading = "finish report_worst_slack"
    rows = [line.strip() for line in section(found, heading, name) if line.strip()]
    setup = [re.fullmatch(rf"worst slack max ({NUMBER})", row) for row in rows]
    if len(rows) != 1 or not setup[0]:
        raise ReportError(f"{name}: '{heading}' holds no single worst setup slack")
    heading = "finish report_checks -path_delay min"
    hold = min(path_slacks(section(found, heading, name), f"{name}: {heading}"))
    return float(setup[0][1]), hold


def check_agreement(corner_worst, finish_worst):
    for check, corner, finish in zip(("setup", "hold"), corner_worst, finish_worst):
        if abs(corner - finish) > AGREEMENT_NS:
            raise ReportError(
                f"worst {check} slack of the corners, {corner:.3f} ns, differs from "
                f"the final report's {finish:.3f} ns")


def slack_figures(corner_text, finish_text, corners):
    slacks = corner_slacks(corner_text, corners, "6_finish_corners.rpt")
    worst = worst_slacks(slacks)
    check_agreement(worst, finish_slacks(finish_text, "6_finish.rpt"))
    return worst, slacks


# routing and antenna violations

def route_markers(text, name):
    # Each marker of the detailed router is a 'violation type' line followed
    # by indented lines with its nets and box.
    markers = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type: "):
            markers += 1
        elif line[:1].isspace() and line.strip():
            if not markers:
                raise ReportError(f"{name}: line {number} belongs to no marker")
        elif line.strip():
            raise ReportError(f"{name}: unparsed line {number} '{line.strip()}'")
    return markers


def last_count(text, pattern, name, what):
    counts = re.findall(pattern, text, flags=re.MULTILINE)
    if not counts:
        raise ReportError(f"{name}: no count of {what}")
    return int(counts[-1])


def route_log_counts(text, name):
    # The route step ends with check_antennas, so the last counts in its log
    # are those of the routed layout.
    router = last_count(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", name,
                        "routing violations")
    antenna = last_count(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", name,
                         "antenna net violations")
    return router, antenna


def route_violations(marker_text, log_text):
    markers = route_markers(marker_text, "5_route_drc.rpt")
    router, antenna = route_log_counts(log_text, "5_2_route.log")
    if router != markers:
        raise ReportError(f"the route log counts {router} violations and its marker file {markers}")
    return markers, antenna


def klayout_markers(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such marker database")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise ReportError(f"{path}: not a KLayout marker database")
    return sum(1 for item in items if item.tag == "item")
