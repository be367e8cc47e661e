import argparse
import csv
import math
import re
import sys

WHERE = re.compile(r"^(\S+) sample (\d+)$")


class SummaryError(Exception):
    pass


def samples(path, row):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SummaryError(f"{path}: not a values table with row, where and value columns")
        for record in reader:
            if record["row"] != row:
                continue
            match = WHERE.match(record["where"] or "")
            if not match:
                raise SummaryError(f"{path}: '{record['where']}' names no sample")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SummaryError(f"{path}: sample {match.group(2)} has no number: {record['value']!r}") from None
            if not math.isfinite(value):
                raise SummaryError(f"{path}: sample {match.group(2)} is not finite")
            corner, number = match.group(1), int(match.group(2))
            if number in values:
                raise SummaryError(f"{path}: sample {number} appears twice")
            values[number] = (corner, value)
    corners = {corner for corner, _ in values.values()}
    if len(corners) > 1:
        raise SummaryError(f"{path}: samples of several corners: {sorted(corners)}")
    return {number: value for number, (_, value) in values.items()}, corners.pop() if corners else None


def summary(values, expected, target, low, high):
    if not values:
        raise SummaryError("no sample gave a value")
    numbers = sorted(values)
    figures = [values[number] for number in numbers]
    mean = sum(figures) / len(figures)
    sigma = math.sqrt(sum((figure - mean) ** 2 for figure in figures) / (len(figures) - 1)) if len(figures) > 1 else 0.0
    worst = max(numbers, key=lambda number: (abs(values[number] - target), -number))
    return {
        "samples": len(figures),
        "missing": [number for number in range(1, expected + 1) if number not in values],
        "mean": mean,
        "sigma": sigma,
        "sigma_pct": 100 * sigma / mean,
        "least": min(figures),
        "greatest": max(figures),
        "worst": values[worst],
        "worst_sample": worst,
        "outside": [number for number in numbers if not low <= values[number] <= high],
    }


def table(result, corner, row, unit):
    missing = ", ".join(str(number) for number in result["missing"]) or "none"
    outside = ", ".join(str(number) for number in result["outside"]) or "none"
    lines = [
        f"Row {row} at {corner}, from the schematic, {result['samples']} samples with a value.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| mean | {result['mean']:.4f} {unit} |",
        f"| sigma | {result['sigma']:.4f} {unit} ({result['sigma_pct']:.2f}%) |",
        f"| least | {result['least']:.4f} {unit} |",
        f"| greatest | {result['greatest']:.4f} {unit} |",
        f"| worst | {result['worst']:.4f} {unit} (sample {result['worst_sample']}) |",
        f"| samples without a value | {missing} |",
        f"| samples outside the limits | {outside} |",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sigma and worst sample of one row over a mismatch run's values table.")
    parser.add_argument("values", help="values.csv of a signoff sim run with --samples")
    parser.add_argument("--row", required=True)
    parser.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    parser.add_argument("--target", type=float, required=True, help="the worst sample is the one farthest from this")
    parser.add_argument("--min", type=float, default=-math.inf)
    parser.add_argument("--max", type=float, default=math.inf)
    parser.add_argument("--unit", default="MHz")
    arguments = parser.parse_args(argv)
    try:
        values, corner = samples(arguments.values, arguments.row)
        result = summary(values, arguments.samples, arguments.target, arguments.min, arguments.max)
    except (OSError, SummaryError) as error:
        print(f"mc summary: {error}", file=sys.stderr)
        return 1
    print(table(result, corner, arguments.row, arguments.unit))
    return 1 if result["missing"] else 0


if __name__ == "__main__":
    sys.exit(main())
