import argparse
import pathlib
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    scale = SUFFIXES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def lines(path):
    """Logical lines of a SPICE file, continuations joined, comments and blanks dropped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
            continue
        joined.append((number, text))
    return joined


def device(fields, where):
    """A four-terminal MOS instance as a dict; parameters are name=value pairs after the model."""
    positional = [field for field in fields if "=" not in field]
    if len(positional) != 6:
        raise NetlistError(f"{where}: a device needs a name, four nets and a model")
    parameters = {}
    for field in fields[6:]:
        name, _, text = field.partition("=")
        if not name or not text or "=" in text:
            raise NetlistError(f"{where}: unreadable parameter '{field}'")
        parameters[name.lower()] = text
    if fields.index(positional[-1]) != 5:
        raise NetlistError(f"{where}: a parameter comes before the model")
    name, drain, gate, source, bulk, model = positional
    return {
        "name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
        "model": model.lower(), "parameters": parameters, "where": where,
    }


def read_subcircuit(path, cell):
    """Ports, devices and other elements of one subcircuit of a SPICE file."""
    ports = None
    devices = []
    others = []
    ended = False
    for number, text in lines(path):
        where = f"{path}:{number}"
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{where}: a subcircuit with no name")
            if fields[1].lower() != cell.lower():
                continue
            if ports is not None:
                raise NetlistError(f"{where}: a second subcircuit {cell}")
            ports = fields[2:]
            continue
        if ports is None or ended:
            continue
        if keyword == ".ends":
            ended = True
        elif keyword[0] == "x":
            devices.append(device(fields, where))
        elif keyword[0] in "cr":
            if len(fields) != 4:
                raise NetlistError(f"{where}: a parasitic needs a name, two nets and a value")
            value(fields[3], where)
            others.append(text)
        else:
            raise NetlistError(f"{where}: unexpected line '{text}'")
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if not ended:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    return ports, devices, others


def dummy(finger):
    return finger["drain"].lower() == finger["gate"].lower() == finger["source"].lower()


def owner(finger, schematic):
    """The schematic device that a finger belongs to, and whether its drain and source are swapped."""
    key = lambda net: net.lower()
    found = []
    for candidate in schematic:
        if candidate["model"] != finger["model"]:
            continue
        if key(candidate["gate"]) != key(finger["gate"]) or key(candidate["bulk"]) != key(finger["bulk"]):
            continue
        straight = key(candidate["drain"]) == key(finger["drain"]) and key(candidate["source"]) == key(finger["source"])
        swapped = key(candidate["drain"]) == key(finger["source"]) and key(candidate["source"]) == key(finger["drain"])
        if straight or swapped:
            found.append((candidate, not straight))
    # Two schematic devices on the same nets are told apart by their length.
    if len(found) > 1:
        length = value(finger["parameters"].get("l", ""), finger["where"])
        found = [
            (candidate, swapped) for candidate, swapped in found
            if abs(value(candidate["parameters"].get("l", ""), candidate["where"]) - length) <= 1e-3 * length
        ]
    if not found:
        raise NetlistError(
            f"{finger['where']}: {finger['name']} on {finger['drain']} {finger['gate']} {finger['source']} "
            f"{finger['bulk']} matches no schematic device"
        )
    if len(found) > 1:
        names = ", ".join(candidate["name"] for candidate, _ in found)
        raise NetlistError(f"{finger['where']}: {finger['name']} could belong to {names}")
    return found[0]


def join(device, fingers):
    """One instance line for a schematic device from its extracted fingers."""
    lengths = set()
    width = 0.0
    count = 0
    junctions = dict.fromkeys(JUNCTIONS, 0.0)
    extra = {}
    for finger, swapped in fingers:
        parameters = finger["parameters"]
        for name in ("w", "l", *JUNCTIONS):
            if name not in parameters:
                raise NetlistError(f"{finger['where']}: {finger['name']} has no {name}")
        lengths.add(round(value(parameters["l"], finger["where"]) * 1e12))
        width += value(parameters["w"], finger["where"])
        count += int(value(parameters.get("ng", "1"), finger["where"]))
        # A finger drawn the other way round brings its drain area to the joined source.
        for name in JUNCTIONS:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
            junctions[name] += value(parameters[side], finger["where"])
        for name, text in parameters.items():
            if name in ("w", "l", "ng", "m", *JUNCTIONS):
                continue
            if extra.setdefault(name, text) != text:
                raise NetlistError(f"{finger['where']}: fingers of {device['name']} differ in {name}")
        if "m" in parameters and value(parameters["m"], finger["where"]) != 1:
            raise NetlistError(f"{finger['where']}: {finger['name']} has a multiplier")
    if len(lengths) != 1:
        raise NetlistError(f"{device['where']}: fingers of {device['name']} differ in l")
    # The kit's model computes its own junctions when as is zero, so a joined
    # device with none would simulate junctions that the layout does not have.
    for name in ("ad", "as"):
        if junctions[name] <= 0:
            raise NetlistError(f"{device['where']}: the fingers of {device['name']} have no {name}")
    length = lengths.pop() * 1e-12
    fields = [
        device["name"], device["drain"], device["gate"], device["source"], device["bulk"], device["model"],
        f"w={width * 1e6:.6g}u", f"l={length * 1e6:.6g}u", f"ng={count}",
        f"ad={junctions['ad'] * 1e12:.6g}p", f"as={junctions['as'] * 1e12:.6g}p",
        f"pd={junctions['pd'] * 1e6:.6g}u", f"ps={junctions['ps'] * 1e6:.6g}u",
    ]
    fields += [f"{name}={text}" for name, text in extra.items()]
    return " ".join(fields)


def joined_netlist(extracted_path, schematic_path, cell):
    ports, fingers, parasitics = read_subcircuit(extracted_path, cell)
    schematic_ports, schematic, _ = read_subcircuit(schematic_path, cell)
    if [port.lower() for port in ports] != [port.lower() for port in schematic_ports]:
        raise NetlistError(f"{extracted_path}: ports {' '.join(ports)} differ from the schematic's")
    if not fingers:
        raise NetlistError(f"{extracted_path}: subcircuit {cell} has no devices")

    # group the fingers
    groups = {id(item): [] for item in schematic}
    dropped = 0
    for finger in fingers:
        if dummy(finger):
            dropped += 1
            continue
        candidate, swapped = owner(finger, schematic)
        groups[id(candidate)].append((finger, swapped))

    # one line a schematic device
    body = []
    for item in schematic:
        if not groups[id(item)]:
            raise NetlistError(f"{extracted_path}: no finger of {item['name']} in the layout")
        body.append(join(item, groups[id(item)]))

    text = [
        f"* {cell}, extracted by Magic, fingers joined into the schematic's devices by layout/join_fingers.py",
        f".subckt {cell} {' '.join(ports)}",
        *body,
        *parasitics,
        f".ends {cell}",
        "",
    ]
    summary = f"{len(fingers) - dropped} fingers into {len(schematic)} devices, {dropped} dummies dropped, {len(parasitics)} parasitics"
    return "\n".join(text), summary


def main():
    parser = argparse.ArgumentParser(description="Join the fingers of an extracted cell into the schematic's devices.")
    parser.add_argument("extracted", help="Magic's netlist of the cell")
    parser.add_argument("--schematic", required=True, help="the cell's schematic")
    parser.add_argument("--cell", required=True, help="subcircuit name")
    parser.add_argument("--out", required=True, help="netlist to write")
    arguments = parser.parse_args()
    try:
        text, summary = joined_netlist(arguments.extracted, arguments.schematic, arguments.cell)
    except NetlistError as error:
        print(f"join_fingers: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{arguments.cell}: {summary}, {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
