import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "join_fingers.py"
sys.path.insert(0, str(ROOT / "layout"))

import join_fingers  # noqa: E402

SCHEMATIC = CASES / "fingers_schematic.spice"
EXTRACTED = CASES / "fingers_extracted.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("x"):
            fields = line.split()
            parameters = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:6], parameters)
    return found


def joined(extracted=EXTRACTED, schematic=SCHEMATIC):
    text, _ = join_fingers.joined_netlist(extracted, schematic, "stage")
    return text


def reordered(tmp_path, order):
    lines = EXTRACTED.read_text().splitlines()
    header, body, tail = lines[:2], lines[2:-4], lines[-4:]
    # keep each continuation with its device line
    records = []
    for line in body:
        if line.startswith("+"):
            records[-1] += "\n" + line
        else:
            records.append(line)
    path = tmp_path / "reordered.spice"
    path.write_text("\n".join(header + [records[index] for index in order] + tail) + "\n")
    return path


def garbled(tmp_path, old, new):
    path = tmp_path / "garbled.spice"
    text = EXTRACTED.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# joined devices

def test_schematic_names_and_nets():
    found = devices(joined())
    assert list(found) == ["xpair", "xtail", "xload"]
    assert found["xpair"][0] == ["OUT", "INP", "mid", "VSS", "sg13_lv_nmos"]
    assert found["xload"][0] == ["OUT", "VB", "VDD", "VDD", "sg13_lv_pmos"]


def test_widths_and_fingers_summed():
    found = devices(joined())
    assert found["xpair"][1]["w"] == "6u" and found["xpair"][1]["ng"] == "2" and found["xpair"][1]["l"] == "1u"
    assert found["xload"][1]["w"] == "3u" and found["xload"][1]["ng"] == "3"
    assert found["xtail"][1]["w"] == "2u" and found["xtail"][1]["ng"] == "1"


def test_swapped_finger_junctions():
    # The 4 um finger is drawn with its drain on mid, so its source area joins the pair's drain.
    pair = devices(joined())["xpair"][1]
    assert (pair["ad"], pair["as"], pair["pd"], pair["ps"]) == ("21p", "13p", "45u", "37u")
    load = devices(joined())["xload"][1]
    assert (load["ad"], load["as"], load["pd"], load["ps"]) == ("0.75p", "1.5p", "3u", "6u")


def test_other_parameters_kept():
    assert all(parameters["pre_layout"] == "0" for _, parameters in devices(joined()).values())


def test_parasitics_kept_and_dummy_dropped():
    text = joined()
    assert [line for line in text.splitlines() if line.startswith("C")] == [
        "Cw0 OUT VSS 1.5e-14", "Cw1 INP mid 2.5e-16", "Cw2 mid VSS 4f",
    ]
    assert "VSS VSS VSS VSS" not in text
    _, summary = join_fingers.joined_netlist(EXTRACTED, SCHEMATIC, "stage")
    assert summary == "6 fingers into 3 devices, 1 dummies dropped, 3 parasitics"


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5, 6], [6, 5, 4, 3, 2, 1, 0], [3, 1, 2, 0, 5, 6, 4]])
def test_unequal_fingers_in_any_order(tmp_path, order):
    assert devices(joined(reordered(tmp_path, order))) == devices(joined())


# inputs that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(join_fingers.NetlistError, match="no such file"):
        joined(tmp_path / "absent.spice")


def test_fingers_of_unequal_length_fail(tmp_path):
    path = garbled(tmp_path, "w=4u l=1u", "w=4u l=2u")
    with pytest.raises(join_fingers.NetlistError, match="differ in l"):
        joined(path)


def test_unreadable_value_fails(tmp_path):
    with pytest.raises(join_fingers.NetlistError, match="not a number"):
        joined(garbled(tmp_path, "w=2u l=4u", "w=2x l=4u"))


def test_truncated_device_fails(tmp_path):
    with pytest.raises(join_fingers.NetlistError, match="four nets"):
        joined(garbled(tmp_path, "X5 mid VB VSS VSS", "X5 mid VB"))


def test_unknown_finger_fails(tmp_path):
    with pytest.raises(join_fingers.NetlistError, match="matches no schematic device"):
        joined(garbled(tmp_path, "X5 mid VB VSS", "X5 mid INP VSS"))


def test_device_without_fingers_fails(tmp_path):
    path = garbled(tmp_path, "X5 mid VB VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0\n", "")
    with pytest.raises(join_fingers.NetlistError, match="no finger of xtail"):
        joined(path)


def test_missing_junction_fails(tmp_path):
    with pytest.raises(join_fingers.NetlistError, match="has no ps"):
        joined(garbled(tmp_path, "as=0.68p ps=4.68u w=2u l=4u", "as=0.68p w=2u l=4u"))


def test_other_ports_fail(tmp_path):
    with pytest.raises(join_fingers.NetlistError, match="ports"):
        joined(garbled(tmp_path, ".subckt stage VDD VSS INP OUT VB", ".subckt stage VDD VSS OUT INP VB"))


def test_unexpected_element_fails(tmp_path):
    with pytest.raises(join_fingers.NetlistError, match="unexpected line"):
        joined(garbled(tmp_path, "Cw2 mid VSS 4f", "D0 mid VSS diode"))


def test_unended_subcircuit_fails(tmp_path):
    with pytest.raises(join_fingers.NetlistError, match="no .ends"):
        joined(garbled(tmp_path, ".ends stage", ""))


def test_command_fails_without_output(tmp_path):
    out = tmp_path / "stage.spice"
    done = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "absent.spice"), "--schematic", str(SCHEMATIC),
         "--cell", "stage", "--out", str(out)],
        capture_output=True, text=True,
    )
    assert done.returncode != 0 and "no such file" in done.stderr
    assert not out.exists()


def test_command_writes_netlist(tmp_path):
    out = tmp_path / "stage.spice"
    done = subprocess.run(
        [sys.executable, str(SCRIPT), str(EXTRACTED), "--schematic", str(SCHEMATIC), "--cell", "stage", "--out", str(out)],
        capture_output=True, text=True,
    )
    assert done.returncode == 0, done.stderr
    assert out.read_text() == joined()
