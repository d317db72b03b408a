import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.spectrum import MeasurementError, analyse, spur_dbc

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURES = (["thd_dbc", "fund_vpp"] + [f"h{h}_dbc" for h in range(2, 9)]
           + ["plain_thd_dbc", "plain_fund_vpp", "pole_radius", "pole_angle_rad", "pole_fitted",
              "mode_dbc", "floor_dbc"] + [f"h{h}_floor_dbc" for h in range(2, 9)])


def tone(peak=0.25, phase=30.0, h3_dbc=-52.0, h3_phase=75.0, count=36):
    angle = 2 * np.pi * np.arange(count) / 18
    samples = peak * np.sin(angle + np.radians(phase))
    if h3_dbc is not None:
        samples += peak * 10 ** (h3_dbc / 20) * np.sin(3 * angle + np.radians(h3_phase))
    return samples


def degrees_apart(a, b):
    return abs((a - b + 180.0) % 360.0 - 180.0)


def run_command(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "measure.generator", *arguments],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figure_lines(output):
    return [line for line in output.splitlines() if not line.startswith("note: ")]


# known tone

def test_third_harmonic_read_back():
    spectrum = analyse(tone())
    assert spectrum.fund_vpp == pytest.approx(0.5, abs=1e-9)
    assert spectrum.harmonic_dbc[3] == pytest.approx(-52.0, abs=0.1)
    assert spectrum.thd_dbc == pytest.approx(-52.0, abs=0.1)
    assert max(spectrum.harmonic_dbc[h] for h in (2, 4, 5, 6, 7, 8)) < -150
    assert spectrum.harmonic_phase_deg[3] == pytest.approx(75.0 - 3 * 30.0, abs=0.01)


def test_amplitude_doubled():
    single, double = analyse(tone()), analyse(2 * tone())
    assert double.fund_vpp == pytest.approx(2 * single.fund_vpp, rel=1e-12)
    assert double.harmonic_dbc[3] == pytest.approx(single.harmonic_dbc[3], abs=1e-9)
    assert double.thd_dbc == pytest.approx(single.thd_dbc, abs=1e-9)


# polarity and sample timing
# A whole-window error such as swapped outputs or a window that starts a clock
# late leaves every magnitude alone, so the tests read the phases where it shows.

def test_swapped_outputs_move_fundamental_by_half_a_cycle():
    straight, swapped = analyse(tone()), analyse(-tone())
    assert degrees_apart(swapped.fund_phase_deg, straight.fund_phase_deg) == pytest.approx(180.0, abs=0.01)
    assert swapped.fund_vpp == pytest.approx(straight.fund_vpp, rel=1e-12)
    assert swapped.thd_dbc == pytest.approx(straight.thd_dbc, abs=1e-9)


def test_inverted_harmonic_keeps_thd_and_flips_its_phase():
    straight, inverted = analyse(tone(h3_phase=75.0)), analyse(tone(h3_phase=255.0))
    assert inverted.thd_dbc == pytest.approx(straight.thd_dbc, abs=1e-9)
    gap = degrees_apart(inverted.harmonic_phase_deg[3], straight.harmonic_phase_deg[3])
    assert gap == pytest.approx(180.0, abs=0.01)


def test_window_one_clock_late():
    on_time, late = analyse(tone()), analyse(np.roll(tone(), -1))
    assert degrees_apart(late.fund_phase_deg, on_time.fund_phase_deg) == pytest.approx(20.0, abs=0.01)
    assert late.harmonic_phase_deg[3] == pytest.approx(on_time.harmonic_phase_deg[3], abs=0.01)
    assert late.thd_dbc == pytest.approx(on_time.thd_dbc, abs=1e-9)


def test_one_sample_from_the_previous_clock():
    # Sample 27 still holds the value of sample 26, as a sample edge that came
    # a clock early would give. The step error spreads evenly into every bin,
    # so each harmonic must read 2|error|/N of the peak whichever period holds it.
    clean = tone(h3_dbc=None)
    samples = clean.copy()
    samples[27] = samples[26]
    error = abs(samples[27] - clean[27])
    expected_dbc = 20 * np.log10(2 * error / 36 / 0.25)
    spectrum = analyse(samples)
    for h in range(2, 9):
        assert spectrum.harmonic_dbc[h] == pytest.approx(expected_dbc, abs=0.1)
    assert spectrum.thd_dbc == pytest.approx(expected_dbc + 10 * np.log10(7), abs=0.1)


# invalid input

@pytest.mark.parametrize("samples, message", [
    (tone()[:35], "whole number of periods"),
    (tone()[:17], "less than one period"),
    (np.where(np.arange(36) == 5, np.nan, tone()), "not a finite number"),
    (np.where(np.arange(36) == 9, np.inf, tone()), "not a finite number"),
    (np.zeros(36), "no fundamental"),
    (np.full(36, 0.6), "no fundamental"),
    (np.sin(4 * np.pi * np.arange(36) / 18), "no fundamental"),
])
def test_rejected_samples(samples, message):
    with pytest.raises(MeasurementError, match=message):
        analyse(samples)


# command

def test_command_prints_the_figures():
    result = run_command(str(CASES / "tone_h3.txt"))
    assert result.returncode == 0, result.stderr
    lines = figure_lines(result.stdout)
    assert [line.split(" = ")[0] for line in lines] == FIGURES
    values = dict(line.split(" = ") for line in lines)
    assert float(values["fund_vpp"]) == pytest.approx(0.5, abs=1e-6)
    assert float(values["h3_dbc"]) == pytest.approx(-52.0, abs=0.1)

    # notes follow the figures and carry no ' = '
    notes = result.stdout.splitlines()[len(lines):]
    assert all(line.startswith("note: ") and " = " not in line for line in notes)
    assert not any("h3_dbc" in line for line in notes)


def test_command_plain_prints_the_dft_alone():
    result = run_command(str(CASES / "tone_h3.txt"), "--plain")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == \
        ["plain_thd_dbc", "plain_fund_vpp", "plain_spur_dbc"] + [f"plain_h{h}_dbc" for h in range(2, 9)]
    assert float(dict(line.split(" = ") for line in lines)["plain_h3_dbc"]) == pytest.approx(-52.0, abs=0.1)


def test_command_reads_the_run_folder(tmp_path):
    (tmp_path / "samples.txt").write_text((CASES / "tone_h3.txt").read_text())
    result = run_command(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert float(dict(line.split(" = ") for line in figure_lines(result.stdout))["thd_dbc"]) \
        == pytest.approx(-52.0, abs=0.1)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "holds no samples"),
    ("no_samples.txt", "holds no samples"),
    ("garbled.txt", "not a sample"),
    ("short.txt", "expected 36"),
])
def test_command_fails_without_figures(tmp_path, name, message):
    (tmp_path / "empty.txt").write_text("")
    path = CASES / name if (CASES / name).exists() else tmp_path / name
    result = run_command(str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# spurs between the harmonics, in a late window of four periods

def subharmonic(level_dbc, count=72, peak=0.25):
    return peak * 10 ** (level_dbc / 20) * np.sin(np.pi * np.arange(count) / 18 + 0.3)


def test_subharmonic_spur_read_back():
    assert spur_dbc(tone(count=72) + subharmonic(-80.0)) == pytest.approx(-80.0, abs=0.1)
    assert spur_dbc(tone(count=72) + subharmonic(-74.0)) == pytest.approx(-74.0, abs=0.1)


def test_harmonics_are_not_spurs():
    assert spur_dbc(tone(count=72, h3_dbc=-40.0)) < -200


def test_one_period_has_no_spur_bins():
    with pytest.raises(MeasurementError):
        spur_dbc(tone(count=18))
