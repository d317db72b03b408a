import math
import re
from pathlib import Path

import numpy as np
import pytest

from tools import biquad_caps
from tools import biquad_design as design

ROOT = Path(__file__).resolve().parents[1]


def test_input_sequence_has_no_third_harmonic():
    spectrum = np.fft.rfft(design.input_units()) / design.STEPS
    assert abs(2 * abs(spectrum[1]) - 23.266) < 0.01
    assert abs(spectrum[3]) < 1e-9


def test_one_set_alone_is_smaller_by_the_cancellation_gain():
    alone = 2 * abs(np.fft.rfft(design.input_units(cancel=False))[1]) / design.STEPS
    both = 2 * abs(np.fft.rfft(design.input_units())[1]) / design.STEPS
    assert abs(both / alone - (1 + 2 * math.cos(math.radians(40)))) < 1e-9


def test_netlist_ratios_meet_the_pole_targets():
    caps = design.netlist_caps(ROOT / "spice/biquad.sp")
    f_over_b, ac_over_db = design.targets()
    assert abs(caps["F"] / caps["B"] / f_over_b - 1) < 0.002
    assert abs(caps["A"] * caps["C"] / (caps["D"] * caps["B"]) / ac_over_db - 1) < 0.002


def test_netlist_amplitude_and_swing():
    caps = design.netlist_caps(ROOT / "spice/biquad.sp")
    out, first = design.response(caps, vref=0.25)
    assert abs(2 * design.amplitude(out) - 0.5) < 0.5 * 0.01
    assert design.amplitude(first) / 2 <= 0.15


def test_a_missing_capacitor_is_an_error(tmp_path):
    text = (ROOT / "spice/biquad.sp").read_text()
    broken = tmp_path / "biquad.sp"
    broken.write_text(re.sub(r"^xd1p .*$", "", text, flags=re.MULTILINE))
    (tmp_path / "biquad_caps.sp").write_text((ROOT / "spice/biquad_caps.sp").read_text())
    try:
        design.netlist_caps(broken)
    except ValueError as error:
        assert "xd1p" in str(error)
    else:
        raise AssertionError("a netlist without D was accepted")


def test_weight_array_units_per_pair():
    text = (ROOT / "spice/weight_array.sp").read_text()
    for set_name in "cab":
        for weight, units in design.WEIGHTS.items():
            for side in "pn":
                found = re.findall(rf"^xc_{set_name}{weight}{side}\d+ ", text, re.MULTILINE)
                assert len(found) == units
    assert len(re.findall(r"cap_cmim w=3u l=3u$", text, re.MULTILINE)) == 2 * 3 * 26


def test_generator_preset_matches_the_charge_equations():
    # The netlist's V1 has the opposite sign of the equations' V1, Vo the same.
    v1, vo = design.preset(design.netlist_caps(ROOT / "spice/biquad.sp"))
    deck = (ROOT / "benches/generator.sp").read_text()
    first = re.search(r"v\(xdut\.xfilter\.v1p\)=\{vdd/2 \+ ([0-9.]+)\*vref\}", deck)
    output = re.search(r"v\(outp\)=\{vdd/2 - ([0-9.]+)\*vref\}", deck)
    assert first and output
    assert abs(float(first.group(1)) - (-v1 / 2)) < 1e-4
    assert abs(float(output.group(1)) - (-vo / 2)) < 1e-4


def write_m_form(folder):
    """spice/biquad.sp with each capacitor as one cap_cmim with m=, the earlier form."""
    path = folder / "biquad.sp"
    path.write_text(biquad_caps.m_form((ROOT / "spice/biquad.sp").read_text()))
    return path


def test_both_netlist_forms_read_alike(tmp_path):
    repeated = design.netlist_caps(ROOT / "spice/biquad.sp")
    single = design.netlist_caps(write_m_form(tmp_path))
    assert repeated == single == {"A": 117, "B": 83, "C": 27, "D": 305, "F": 6}


def test_repeated_units_are_counted(tmp_path):
    (tmp_path / "biquad.sp").write_text((ROOT / "spice/biquad.sp").read_text())
    caps = (ROOT / "spice/biquad_caps.sp").read_text()
    (tmp_path / "biquad_caps.sp").write_text(caps.replace(
        "xu5 plus minus cap_cmim w=3u l=3u\n.ends biquad_cap_f",
        "xu5 plus minus cap_cmim w=3u l=3u\nxu6 plus minus cap_cmim w=3u l=3u\n.ends biquad_cap_f"))
    assert design.netlist_caps(tmp_path / "biquad.sp")["F"] == 7


def test_a_missing_capacitor_subcircuit_is_an_error(tmp_path):
    (tmp_path / "biquad.sp").write_text((ROOT / "spice/biquad.sp").read_text())
    caps = (ROOT / "spice/biquad_caps.sp").read_text()
    (tmp_path / "biquad_caps.sp").write_text(caps.replace(".subckt biquad_cap_b ", ".subckt biquad_cap_x "))
    with pytest.raises(ValueError, match="biquad_cap_b"):
        design.netlist_caps(tmp_path / "biquad.sp")


def test_an_m_form_without_m_is_an_error(tmp_path):
    path = write_m_form(tmp_path)
    path.write_text(path.read_text().replace("cap_cmim w=3u l=3u m=27", "cap_cmim w=3u l=3u", 1))
    with pytest.raises(ValueError, match="no m= on xc2p"):
        design.netlist_caps(path)


def test_design_pole_of_the_netlist():
    radius, angle = design.design_pole(design.netlist_caps(ROOT / "spice/biquad.sp"))
    target_radius, target_angle = design.pole_targets()
    assert radius == pytest.approx(target_radius, abs=2e-4)
    assert angle == pytest.approx(target_angle, rel=2e-3)
    # F/B alone sets the radius: r^2 = B/(B+F)
    assert radius ** 2 == pytest.approx(83 / 89, rel=1e-9)


def test_a_missing_include_is_an_error(tmp_path):
    (tmp_path / "biquad.sp").write_text((ROOT / "spice/biquad.sp").read_text())
    with pytest.raises(ValueError, match="cannot read biquad_caps.sp"):
        design.netlist_caps(tmp_path / "biquad.sp")
