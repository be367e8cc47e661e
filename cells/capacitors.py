import argparse
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

# arrays of the slave's ladder capacitors
# Each array replaces two anti-parallel cap_cmim halves of the slave. The
# target is the two halves' value at tt from the kit's area and edge terms,
# less 1.5%, and the unit is the square on the 5 nm grid that comes closest
# to it with four units.
# The 1.5% centres the locked edge between the ff_hot and ss_cold corners
# with the arrays extracted, which add their plates' coupling and bottom
# plates to each node.
ARRAYS = {
    "cap_c1": {"unit": 22.615, "halves": 32.17, "target_pf": 3.0683, "total_pf": 3.0686},
    "cap_c2": {"unit": 18.77, "halves": 26.69, "target_pf": 2.1134, "total_pf": 2.1139},
    "cap_c3": {"unit": 20.86, "halves": 29.67, "target_pf": 2.6106, "total_pf": 2.6108},
}

# one row, half A outside and half B inside
PATTERN = "ABBA"


def sites(name):
    """Active sites as (column, half), from the left."""
    return list(enumerate(PATTERN))


def dummies(name):
    """Dummy sites of the ring as (row, column), the active row being row 0."""
    columns = len(PATTERN)
    ring = [(row, column) for row in (-1, 1) for column in range(-1, columns + 1)]
    return ring + [(0, -1), (0, columns)]


def size(unit):
    return f"{unit:g}u"


def netlist(name):
    array = ARRAYS[name]
    unit = size(array["unit"])
    lines = [
        "* written by cells/capacitors.py from its table of arrays; edit the table and rerun",
        f".subckt {name} P N VSS",
        "",
        "* active units",
        f"* {len(PATTERN)} units of {array['unit']:g} um give {array['total_pf']:.4f} pF at tt, against {array['target_pf']:.4f} pF,",
        f"* 1.5% under the two {array['halves']:g} um halves they replace. Four large units keep the",
        "* plates' edges, and with them the extracted coupling between P and N, short.",
        "* One unit for all three arrays would take 244 units or more to bring each",
        "* within 0.3%, and an edge bias of 0.1 um moves the ratios of these units",
        "* by under 0.2%.",
        f"* The row runs {PATTERN}, so both halves share the array's centre.",
    ]
    counts = {"A": 0, "B": 0}
    for column, which in sites(name):
        counts[which] += 1
        plates = "P N" if which == "A" else "N P"
        lines.append(f"x{which.lower()}{counts[which]} {plates} cap_cmim w={unit} l={unit}")
    lines += [
        "",
        "* dummy ring",
        "* units of the same size with both plates on VSS, so the outer active units",
        "* see the same neighbours as the inner ones",
    ]
    for index, _ in enumerate(dummies(name), start=1):
        lines.append(f"xdummy{index} VSS VSS cap_cmim w={unit} l={unit}")
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the slave's capacitor arrays as netlists")
    parser.add_argument("names", nargs="*", default=sorted(ARRAYS))
    parser.add_argument("--folder", default=str(HERE))
    args = parser.parse_args(argv)
    for name in args.names:
        if name not in ARRAYS:
            print(f"unknown array {name}", file=sys.stderr)
            return 1
        pathlib.Path(args.folder, f"{name}.spice").write_text(netlist(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
