import argparse
import math
import re
import sys

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)=(\S+)$")


class CompareError(Exception):
    pass


def figures(text, bench, corner):
    # signoff sim prints one line per bench and corner, "BENCH CORNER: name=value, ...".
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CompareError(f"expected one line of {bench} at {corner}, found {len(lines)}")
    values = {}
    for item in lines[0][len(prefix):].split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            raise CompareError(f"cannot read the figure {item.strip()!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise CompareError(f"figure {name} is not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise CompareError(f"figure {name} is not finite: {text_value!r}")
        if name in values:
            raise CompareError(f"figure {name} is printed twice")
        values[name] = value
    if not values:
        raise CompareError(f"the line of {bench} at {corner} holds no figure")
    return values


def scales_from(arguments):
    scales = {}
    for argument in arguments:
        name, separator, text_value = argument.partition("=")
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not separator or not name or not math.isfinite(value) or value <= 0:
            raise CompareError(f"scale must read NAME=POSITIVE_NUMBER: {argument!r}")
        scales[name] = value
    return scales


def compare(base, relaxed, scales):
    missing = sorted(set(base) ^ set(relaxed))
    if missing:
        raise CompareError(f"figures printed by one run only: {', '.join(missing)}")
    unknown = sorted(set(scales) - set(base))
    if unknown:
        raise CompareError(f"scales given for figures that neither run printed: {', '.join(unknown)}")
    rows = []
    for name in base:
        # A figure near zero is judged against a stated scale, not against itself.
        scale = scales.get(name, abs(base[name]))
        if scale == 0:
            if relaxed[name] != base[name]:
                raise CompareError(f"figure {name} is zero in the first run and needs a scale")
            change = 0.0
        else:
            change = (relaxed[name] - base[name]) / scale * 100
        rows.append((name, base[name], relaxed[name], change, name in scales))
    worst = max(rows, key=lambda row: abs(row[3]))
    return rows, worst


def table(rows, worst, limit, base_label, relaxed_label):
    lines = [f"| figure | {base_label} | {relaxed_label} | change |", "|---|---|---|---|"]
    for name, base, relaxed, change, scaled in rows:
        against = " of the scale" if scaled else ""
        lines.append(f"| {name} | {base:.5g} | {relaxed:.5g} | {change:+.3f}%{against} |")
    verdict = "within" if abs(worst[3]) <= limit else "outside"
    lines.append("")
    lines.append(f"Largest change {worst[3]:+.3f}% on {worst[0]}, {verdict} {limit:g}%.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compares every figure of one bench at one corner between two signoff sim outputs.")
    parser.add_argument("base", help="printed output of the run as it is")
    parser.add_argument("relaxed", help="printed output of the run with the relaxed step")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--limit", type=float, default=0.2, help="largest change allowed, in percent")
    parser.add_argument("--scale", action="append", default=[],
                        help="NAME=VALUE, judge the change of a figure near zero against VALUE")
    parser.add_argument("--labels", nargs=2, default=["as it is", "relaxed"], metavar=("BASE", "RELAXED"))
    arguments = parser.parse_args(argv)
    try:
        scales = scales_from(arguments.scale)
        with open(arguments.base) as handle:
            base = figures(handle.read(), arguments.bench, arguments.corner)
        with open(arguments.relaxed) as handle:
            relaxed = figures(handle.read(), arguments.bench, arguments.corner)
        rows, worst = compare(base, relaxed, scales)
    except (OSError, CompareError) as error:
        print(f"compare runs: {error}", file=sys.stderr)
        return 2
    print(table(rows, worst, arguments.limit, *arguments.labels))
    return 0 if abs(worst[3]) <= arguments.limit else 1


if __name__ == "__main__":
    sys.exit(main())
