import math
import re
from pathlib import Path

import numpy as np
import pytest

from tools import biquad_core
from tools import biquad_design as design
from tools.units import BIQUAD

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
    caps = design.netlist_caps()
    f_over_b, ac_over_db = design.targets()
    assert abs(caps["F"] / caps["B"] / f_over_b - 1) < 0.002
    assert abs(caps["A"] * caps["C"] / (caps["D"] * caps["B"]) / ac_over_db - 1) < 0.002


def test_netlist_amplitude_and_swing():
    caps = design.netlist_caps(ROOT / "spice/biquad_core.sp")
    out, first = design.response(caps, vref=0.25)
    assert abs(2 * design.amplitude(out) - 0.5) < 0.5 * 0.01
    assert design.amplitude(first) / 2 <= 0.15


def test_a_missing_capacitor_is_an_error(tmp_path):
    text = (ROOT / "spice/biquad_core.sp").read_text()
    broken = tmp_path / "biquad_core.sp"
    broken.write_text(re.sub(r"^xd1p_\d+ .*$", "", text, flags=re.MULTILINE))
    with pytest.raises(ValueError, match="no capacitor xd1p"):
        design.netlist_caps(broken)


def test_the_parent_is_read_through_its_leaf():
    assert design.netlist_caps(ROOT / "spice/biquad.sp") == design.netlist_caps(ROOT / "spice/biquad_core.sp")


def test_leaf_units_follow_the_table():
    assert design.netlist_caps() == {key.upper(): value for key, value in BIQUAD.items()}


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
    """spice/biquad.sp with the leaf's capacitors as one cap_cmim with m= a side, the earlier form."""
    path = folder / "biquad.sp"
    path.write_text(biquad_core.m_form((ROOT / "spice/biquad.sp").read_text()))
    return path


def test_both_netlist_forms_read_alike(tmp_path):
    repeated = design.netlist_caps(ROOT / "spice/biquad.sp")
    single = design.netlist_caps(write_m_form(tmp_path))
    assert repeated == single == {"A": 117, "B": 83, "C": 27, "D": 305, "F": 6}


def test_m_form_renames_the_leaf(tmp_path):
    text = write_m_form(tmp_path).read_text()
    assert re.search(r"^\.subckt biquad_core_m ", text, re.MULTILINE)
    assert re.search(r" biquad_core_m$", text, re.MULTILINE)
    assert not re.search(r" biquad_core$", text, re.MULTILINE)
    assert len(re.findall(r"cap_cmim w=3u l=3u m=\d+$", text, re.MULTILINE)) == 10


def test_repeated_units_are_counted(tmp_path):
    text = (ROOT / "spice/biquad_core.sp").read_text()
    extra = "xf2p_5 fp_vg fp_in cap_cmim w=3u l=3u\n"
    text = text.replace(extra, extra + "xf2p_6 fp_vg fp_in cap_cmim w=3u l=3u\n")
    text = text.replace("xf2n_5 fn_vg fn_in cap_cmim w=3u l=3u\n",
                        "xf2n_5 fn_vg fn_in cap_cmim w=3u l=3u\nxf2n_6 fn_vg fn_in cap_cmim w=3u l=3u\n")
    (tmp_path / "biquad_core.sp").write_text(text)
    assert design.netlist_caps(tmp_path / "biquad_core.sp")["F"] == 7


def test_unequal_sides_are_an_error(tmp_path):
    text = (ROOT / "spice/biquad_core.sp").read_text()
    (tmp_path / "biquad_core.sp").write_text(text.replace("xb2n_82 vg2n outp cap_cmim w=3u l=3u\n", ""))
    with pytest.raises(ValueError, match="83 units on the P side and 82 on the N side"):
        design.netlist_caps(tmp_path / "biquad_core.sp")


def test_an_m_form_without_m_is_an_error(tmp_path):
    path = write_m_form(tmp_path)
    path.write_text(path.read_text().replace("cap_cmim w=3u l=3u m=27", "cap_cmim w=3u l=3u", 1))
    with pytest.raises(ValueError, match="no m= on xc2p"):
        design.netlist_caps(path)


def test_design_pole_of_the_netlist():
    radius, angle = design.design_pole(design.netlist_caps())
    target_radius, target_angle = design.pole_targets()
    assert radius == pytest.approx(target_radius, abs=2e-4)
    assert angle == pytest.approx(target_angle, rel=2e-3)
    # F/B alone sets the radius: r^2 = B/(B+F)
    assert radius ** 2 == pytest.approx(83 / 89, rel=1e-9)


def test_a_missing_leaf_is_an_error(tmp_path):
    (tmp_path / "biquad.sp").write_text((ROOT / "spice/biquad.sp").read_text())
    with pytest.raises(ValueError, match="cannot read biquad_core.sp"):
        design.netlist_caps(tmp_path / "biquad.sp")
