import argparse
import math
import sys


def chebyshev_g(order, ripple_db):
    if order < 1 or order % 2 == 0:
        raise ValueError("order must be odd and at least 1, since an equal-terminated Chebyshev ladder of even order does not exist")
    if not ripple_db > 0:
        raise ValueError("ripple must be above 0 dB")

    beta = math.log(1 / math.tanh(ripple_db * math.log(10) / 40))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]

    g = [2 * a[0] / gamma]
    for k in range(1, order):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    return g


def capacitances_pf(g, gm, edge_hz):
    if not gm > 0:
        raise ValueError("transconductance must be above 0 S")
    if not edge_hz > 0:
        raise ValueError("edge must be above 0 Hz")
    return [value * gm / (2 * math.pi * edge_hz) * 1e12 for value in g]


def format_lines(capacitances):
    return [f"c{index}_pf = {value:.3f}" for index, value in enumerate(capacitances, start=1)]


def positive_number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"must be a finite number above 0: {text!r}")
    return value


def odd_order(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an integer: {text!r}")
    if value < 1 or value % 2 == 0:
        raise argparse.ArgumentTypeError(f"must be odd and at least 1, since an equal-terminated Chebyshev ladder of even order does not exist: {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leapfrog differential capacitances from the doubly terminated Chebyshev lowpass prototype.")
    parser.add_argument("--order", type=odd_order, required=True, help="filter order, odd")
    parser.add_argument("--ripple-db", type=positive_number, required=True, help="passband ripple in dB")
    parser.add_argument("--gm", type=positive_number, required=True, help="integrator transconductance G in S")
    parser.add_argument("--edge", type=positive_number, required=True, help="ripple edge in Hz")
    arguments = parser.parse_args(argv)

    g = chebyshev_g(arguments.order, arguments.ripple_db)
    for line in format_lines(capacitances_pf(g, arguments.gm, arguments.edge)):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
