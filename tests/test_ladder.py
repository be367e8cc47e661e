import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "ladder.py"
sys.path.insert(0, str(SCRIPT.parent))

import ladder  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def printed_values(stdout):
    names = []
    values = []
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        names.append(name)
        values.append(float(value))
    return names, values


def test_megaf_ladder_printed():
    result = run("--order", "3", "--ripple-db", "0.5", "--gm", "12.5e-6", "--edge", "1e6")
    assert result.returncode == 0, result.stderr
    names, values = printed_values(result.stdout)
    assert names == ["c1_pf", "c2_pf", "c3_pf"]
    assert values == pytest.approx([3.176, 2.182, 3.176], abs=1e-3)


def test_factor_of_two_caught():
    capacitances = ladder.capacitances_pf(ladder.chebyshev_g(3, 0.5), 12.5e-6, 1e6)
    for value, expected in zip(capacitances, [3.176, 2.182, 3.176]):
        assert abs(value - expected) < 1e-3
        assert abs(2 * value - expected) > 1e-3
        assert abs(value / 2 - expected) > 1e-3


def test_fifth_order_half_db():
    g = ladder.chebyshev_g(5, 0.5)
    assert g == pytest.approx([1.7058, 1.2296, 2.5408, 1.2296, 1.7058], abs=1e-4)


def test_third_order_tenth_db():
    g = ladder.chebyshev_g(3, 0.1)
    assert g == pytest.approx([1.0316, 1.1474, 1.0316], abs=1e-4)


def test_each_capacitor_uses_its_own_g():
    g = ladder.chebyshev_g(3, 0.5)
    capacitances = ladder.capacitances_pf(g, 12.5e-6, 1e6)
    scale = 12.5e-6 / (2 * math.pi * 1e6) * 1e12
    assert capacitances[0] == pytest.approx(g[0] * scale, rel=1e-9)
    assert capacitances[0] != pytest.approx(g[1] * scale, abs=1e-3)
    assert capacitances[1] == pytest.approx(g[1] * scale, rel=1e-9)


def test_lines_keep_the_ladder_order():
    assert ladder.format_lines([1.0, 2.0, 3.0]) == ["c1_pf = 1.000", "c2_pf = 2.000", "c3_pf = 3.000"]


def test_scaling_with_gm_and_edge():
    g = [1.0, 2.0, 3.0]
    base = ladder.capacitances_pf(g, 10e-6, 1e6)
    assert ladder.capacitances_pf(g, 20e-6, 1e6) == pytest.approx([2 * value for value in base], rel=1e-12)
    assert ladder.capacitances_pf(g, 10e-6, 2e6) == pytest.approx([value / 2 for value in base], rel=1e-12)


@pytest.mark.parametrize(
    "arguments",
    [
        [],
        ["--order", "3", "--ripple-db", "0.5", "--gm", "12.5e-6"],
        ["--order", "3", "--ripple-db", "0.5", "--edge", "1e6"],
        ["--order", "three", "--ripple-db", "0.5", "--gm", "12.5e-6", "--edge", "1e6"],
        ["--order", "3.5", "--ripple-db", "0.5", "--gm", "12.5e-6", "--edge", "1e6"],
        ["--order", "4", "--ripple-db", "0.5", "--gm", "12.5e-6", "--edge", "1e6"],
        ["--order", "0", "--ripple-db", "0.5", "--gm", "12.5e-6", "--edge", "1e6"],
        ["--order", "-3", "--ripple-db", "0.5", "--gm", "12.5e-6", "--edge", "1e6"],
        ["--order", "3", "--ripple-db", "half", "--gm", "12.5e-6", "--edge", "1e6"],
        ["--order", "3", "--ripple-db", "0", "--gm", "12.5e-6", "--edge", "1e6"],
        ["--order", "3", "--ripple-db", "0.5", "--gm", "12.5u", "--edge", "1e6"],
        ["--order", "3", "--ripple-db", "0.5", "--gm", "-12.5e-6", "--edge", "1e6"],
        ["--order", "3", "--ripple-db", "0.5", "--gm", "12.5e-6", "--edge", "0"],
        ["--order", "3", "--ripple-db", "0.5", "--gm", "12.5e-6", "--edge", "nan"],
        ["--order", "3", "--ripple-db", "0.5", "--gm", "12.5e-6", "--edge", "inf"],
    ],
)
def test_bad_arguments_fail(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_even_order_rejected_by_function():
    with pytest.raises(ValueError):
        ladder.chebyshev_g(4, 0.5)
