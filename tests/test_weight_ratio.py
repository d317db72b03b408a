import subprocess
import sys
from pathlib import Path

import pytest

from measure.weight_ratio import RatioError, figures, read_pairs, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UNITS = {1: 3, 2: 6, 3: 8, 4: 9}


def parse(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def ideal(unit=14.0):
    return {(s, w, side): n * unit for s in "cab" for w, n in UNITS.items() for side in "pn"}


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.weight_ratio", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


# known answers

def test_exact_weights_read_zero():
    values = parse(figures(ideal()))
    assert values["ratio_max_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["set_diff_max_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["unit_ff"] == pytest.approx(14.0, rel=1e-12)


def test_one_set_high_from_file():
    # set A's w4 on the P side is 0.5 percent high, behind a 0.3 fF reference coupling
    values = parse(figures(read_pairs(CASES / "pairs_a4_high.txt")))
    mean = 126.0 * (3.005 / 3)
    assert values["set_diff_w4_p_pct"] == pytest.approx(100 * 0.63 / mean, abs=1e-3)
    assert values["set_diff_w4_n_pct"] == pytest.approx(0.0, abs=1e-3)
    assert values["delta_a_w4_p_pct"] == pytest.approx(0.5, abs=1e-3)
    assert values["delta_b_w4_p_pct"] == pytest.approx(0.0, abs=1e-3)
    share = 126.63 / (364.0 + 0.63) * 26 / 9
    assert values["ratio_w4_p_pct"] == pytest.approx(100 * (share - 1), abs=1e-3)
    assert values["unit_ff"] == pytest.approx(14.0 * (1 + 0.63 / (6 * 364)), abs=1e-4)


def test_high_set_in_the_other_place():
    charge = ideal()
    charge["c", 4, "n"] *= 1.005
    values = parse(figures(charge))
    assert values["delta_a_w4_n_pct"] == pytest.approx(100 * (1 / 1.005 - 1), abs=1e-4)
    assert values["delta_b_w4_n_pct"] == pytest.approx(100 * (1 / 1.005 - 1), abs=1e-4)
    assert values["set_diff_w4_n_pct"] == pytest.approx(100 * 0.005 * 3 / 3.005, abs=1e-4)
    assert values["set_diff_w4_p_pct"] == pytest.approx(0.0, abs=1e-9)


def test_doubled_weight_is_a_large_ratio_error():
    charge = ideal()
    for s in "cab":
        charge[s, 1, "p"] *= 2
    values = parse(figures(charge))
    assert values["ratio_w1_p_pct"] == pytest.approx(100 * (2 * 26 / 29 - 1), abs=1e-4)
    assert values["ratio_w4_p_pct"] == pytest.approx(100 * (26 / 29 - 1), abs=1e-4)
    assert values["ratio_max_pct"] == pytest.approx(100 * (2 * 26 / 29 - 1), abs=1e-4)
    assert values["set_diff_max_pct"] == pytest.approx(0.0, abs=1e-9)


# worst keeps the sign of the largest magnitude, whichever comes first

@pytest.mark.parametrize("values, expected", [((-0.3, 0.2), -0.3), ((0.2, -0.3), -0.3),
                                              ((0.3, -0.2), 0.3), ((-0.2, 0.3), 0.3)])
def test_worst_in_both_orders(values, expected):
    assert worst(values) == expected


# inputs that must fail

def test_reversed_charge_fails(tmp_path):
    lines = (CASES / "pairs_a4_high.txt").read_text().splitlines()
    lines = [line.replace("c3 112.300000", "c3 -112.300000") for line in lines]
    path = tmp_path / "pairs.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RatioError):
        read_pairs(path)


@pytest.mark.parametrize("name", ["pairs_short.txt", "pairs_garbled.txt", "missing.txt"])
def test_bad_input_fails(name):
    result = run_command(str(CASES / name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measure.weight_ratio" in result.stderr


def test_no_input_fails():
    result = subprocess.run([sys.executable, "-m", "measure.weight_ratio"], cwd=ROOT,
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
