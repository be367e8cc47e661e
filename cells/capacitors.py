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
# A row lists its sites from the left. A and B are the two halves of the
# floating units, and P and N are units with one plate on that side and the
# other on VSS. The C2 array holds one of each, since n2 has no other
# capacitance to ground for its common-mode loop. Two grounded units count
# half a unit differentially.
# The totals of C1 and C3 hold the kit's area term only. With its edge term,
# the four 18.77 um units that C2 held before it had grounded units gave
# 2.1259 pF at tt. A unit of 17.64 um meets the target with four and a half
# units, but the extracted array then held 0.35% less differentially and the
# slave edge rose 0.2%. The 17.67 um unit keeps the extracted differential
# capacitance of the former array, to which the grounded units and the
# longer straps add about 5 fF of parasitics.
ARRAYS = {
    "cap_c1": {"unit": 22.615, "halves": 32.17, "target_pf": 3.0683, "total_pf": 3.0686, "row": "ABBA"},
    "cap_c2": {"unit": 17.67, "halves": 26.69, "target_pf": 2.1134, "total_pf": 2.1203, "row": "PABBAN"},
    "cap_c3": {"unit": 20.86, "halves": 29.67, "target_pf": 2.6106, "total_pf": 2.6108, "row": "ABBA"},
}

# plates of each kind of site, top plate first
PLATES = {"A": "P N", "B": "N P", "P": "P VSS", "N": "N VSS"}


def sites(name):
    """Active sites as (column, kind), from the left."""
    return list(enumerate(ARRAYS[name]["row"]))


def dummies(name):
    """Dummy sites of the ring as (row, column), the active row being row 0."""
    columns = len(sites(name))
    ring = [(row, column) for row in (-1, 1) for column in range(-1, columns + 1)]
    return ring + [(0, -1), (0, columns)]


def size(unit):
    return f"{unit:g}u"


def netlist(name):
    array = ARRAYS[name]
    unit = size(array["unit"])
    row = array["row"]
    grounded = row.count("P") + row.count("N")
    if grounded:
        above = (array["total_pf"] / array["target_pf"] - 1) * 100
        share = [
            f"* {len(row) - grounded} floating units of {array['unit']:g} um and half of one grounded unit give",
            f"* {array['total_pf']:.4f} pF at tt, {above:.1f}% above the target of {array['target_pf']:.4f} pF, so that the",
            "* extracted array keeps the differential capacitance of its former four",
            "* units (see the table in cells/capacitors.py). The target is 1.5% under",
            f"* the two {array['halves']:g} um halves they replace. Four large units keep the",
            "* plates' edges, and with them the extracted coupling between P and N, short.",
        ]
    else:
        share = [
            f"* {len(row)} units of {array['unit']:g} um give {array['total_pf']:.4f} pF at tt, against {array['target_pf']:.4f} pF,",
            f"* 1.5% under the two {array['halves']:g} um halves they replace. Four large units keep the",
            "* plates' edges, and with them the extracted coupling between P and N, short.",
        ]
    lines = [
        "* written by cells/capacitors.py from its table of arrays; edit the table and rerun",
        f".subckt {name} P N VSS",
        "",
        "* active units",
        *share,
        "* One unit for all three arrays would take 244 units or more to bring each",
        "* within 0.3%, and an edge bias of 0.1 um moves the ratios of these units",
        "* by under 0.2%.",
    ]
    if grounded:
        lines.append(f"* The row runs {row}, so both halves and both grounded units share the array's centre.")
    else:
        lines.append(f"* The row runs {row}, so both halves share the array's centre.")
    counts = dict.fromkeys(PLATES, 0)
    for _, kind in sites(name):
        counts[kind] += 1
        if kind in "AB":
            lines.append(f"x{kind.lower()}{counts[kind]} {PLATES[kind]} cap_cmim w={unit} l={unit}")
            continue
        other = "N" if kind == "P" else "P"
        lines += [
            f"* top plate on {kind} and bottom plate on VSS, common-mode capacitance for the",
            f"* loop of the slave's n2; in series with the {other} unit it adds half a unit",
            "* differentially",
            f"xground_{kind.lower()} {PLATES[kind]} cap_cmim w={unit} l={unit}",
        ]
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
