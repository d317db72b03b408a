import math
import subprocess
import sys
from pathlib import Path

import pytest

from measure.biquad_core import CoreError, capacitors, figures, polar_to_pole, read_caps
from tools import biquad_design as design

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UNIT = 14.0
DESIGN = {"a": 117, "b": 83, "c": 27, "d": 305, "f": 6}


def parse(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def rows(**scale):
    """Bench rows of the design's units at 14 fF, with capacitors scaled by side: a=(p, n)."""
    values = {}
    for name, units in DESIGN.items():
        p, n = scale.get(name, (1.0, 1.0))
        values[name] = (units * UNIT * p, units * UNIT * n)
    b, f = values.pop("b"), values.pop("f")
    values["b"] = b
    values["bf"] = (b[0] + f[0], b[1] + f[1])
    values["weights_0"] = (0.3, -0.3)
    values["weights_1"] = (78 * UNIT + 0.3, 78 * UNIT - 0.3)
    return values


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.biquad_core", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def design_errors(caps):
    w0t, q = polar_to_pole(*design.design_pole(caps))
    return 100 * (w0t / (2 * math.pi / 18) - 1), 100 * (q / 5 - 1)


# known answers

def test_targets_convert_to_w0t_and_q():
    w0t, q = polar_to_pole(*design.pole_targets())
    assert w0t == pytest.approx(2 * math.pi / 18, rel=1e-12)
    assert q == pytest.approx(5.0, rel=1e-12)


def test_design_units_read_the_design_pole_from_file():
    values = parse(figures(capacitors(read_caps(CASES / "caps_design.txt"))))
    f0_error, q_error = design_errors({"A": 117, "B": 83, "C": 27, "D": 305, "F": 6})
    assert values["f0_error_pct"] == pytest.approx(f0_error, abs=1e-4)
    assert values["q_error_pct"] == pytest.approx(q_error, abs=1e-4)
    assert abs(values["f0_error_pct"]) < 0.1 and abs(values["q_error_pct"]) < 0.1
    assert values["a_ratio_pct"] == pytest.approx(0.0, abs=1e-4)
    assert values["weight_unit_ff"] == pytest.approx(UNIT, rel=1e-9)
    assert values["a_units"] == pytest.approx(117, rel=1e-9)
    assert values["f_units"] == pytest.approx(6, rel=1e-9)
    assert values["pn_max_pct"] == pytest.approx(0.0, abs=1e-9)


def test_one_unit_out_of_f_raises_q_by_about_a_fifth():
    values = parse(figures(capacitors(rows(f=(5 / 6, 5 / 6)))))
    assert values["q_error_pct"] == pytest.approx(design_errors(
        {"A": 117, "B": 83, "C": 27, "D": 305, "F": 5})[1], abs=1e-4)
    assert 18 < values["q_error_pct"] < 22


def test_one_unit_out_of_c_lowers_f0():
    values = parse(figures(capacitors(rows(c=(26 / 27, 26 / 27)))))
    assert -2.1 < values["f0_error_pct"] < -1.7


# a factor of 2

def test_doubled_a_is_a_ratio_error_of_one_hundred_percent():
    values = parse(figures(capacitors(rows(a=(2.0, 2.0)))))
    assert values["a_ratio_pct"] == pytest.approx(100.0, abs=1e-6)


def test_every_biquad_capacitor_doubled_keeps_the_pole():
    scale = {name: (2.0, 2.0) for name in DESIGN}
    values = parse(figures(capacitors(rows(**scale))))
    base = parse(figures(capacitors(rows())))
    assert values["f0_error_pct"] == pytest.approx(base["f0_error_pct"], abs=1e-9)
    assert values["q_error_pct"] == pytest.approx(base["q_error_pct"], abs=1e-9)
    assert values["a_ratio_pct"] == pytest.approx(100.0, abs=1e-6)


# worst side in both orders, and P against N

def test_a_high_on_the_n_side_is_the_worst():
    values = parse(figures(capacitors(rows(a=(1.001, 1.003)))))
    assert values["a_ratio_pct"] == pytest.approx(0.3, abs=1e-6)
    assert values["a_ratio_p_pct"] == pytest.approx(0.1, abs=1e-6)


def test_a_low_on_the_p_side_is_the_worst():
    values = parse(figures(capacitors(rows(a=(0.997, 1.001)))))
    assert values["a_ratio_pct"] == pytest.approx(-0.3, abs=1e-6)


def test_p_against_n_keeps_its_sign():
    values = parse(figures(capacitors(rows(d=(1.002, 1.0)))))
    assert values["d_pn_pct"] == pytest.approx(0.2, abs=1e-6)
    values = parse(figures(capacitors(rows(d=(1.0, 1.002)))))
    assert values["d_pn_pct"] == pytest.approx(100 * (1 / 1.002 - 1), abs=1e-6)
    assert values["pn_max_pct"] == pytest.approx(100 * (1 - 1 / 1.002), abs=1e-6)


def test_swapped_weight_runs_are_refused():
    values = rows()
    values["weights_0"], values["weights_1"] = values["weights_1"], values["weights_0"]
    with pytest.raises(CoreError, match="unit"):
        capacitors(values)


def test_f_below_b_is_refused():
    values = rows()
    values["bf"] = (values["b"][0] - 1, values["b"][1] - 1)
    with pytest.raises(CoreError, match="F on side p"):
        capacitors(values)


# missing or garbled input

def test_garbled_line_is_refused():
    with pytest.raises(CoreError, match="cannot read"):
        read_caps(CASES / "caps_garbled.txt")


def test_missing_path_is_refused(tmp_path):
    text = (CASES / "caps_design.txt").read_text()
    path = tmp_path / "caps.txt"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("c ")) + "\n")
    with pytest.raises(CoreError, match="no line for c"):
        read_caps(path)


def test_not_a_number_is_refused(tmp_path):
    path = tmp_path / "caps.txt"
    path.write_text((CASES / "caps_design.txt").read_text().replace("d 4270.0 4270.0", "d nan 4270.0"))
    with pytest.raises(CoreError, match="not a number"):
        read_caps(path)


def test_command_fails_on_a_missing_file(tmp_path):
    result = run_command(str(tmp_path / "absent.txt"))
    assert result.returncode == 1
    assert result.stdout == ""


def test_command_prints_figures():
    result = run_command(str(CASES / "caps_design.txt"))
    assert result.returncode == 0
    assert "q_error_pct = " in result.stdout
