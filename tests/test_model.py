import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.model import (BenchError, W4_ERROR, draw_weights, ota_transfer, settling_tail,
                           third_harmonic)
from measure.weight_ratio import SETS, UNITS

STEP_TIME = 10.1e-9


def write_wave(path, missing, step=-0.064):
    """Step response of integrator_settle's wave file from a missing fraction of the step."""
    time = np.arange(0, 110e-9 + 1e-12, 10e-12)
    vod = np.where(time < STEP_TIME, 0.0, step * (1 - missing(time - STEP_TIME)))
    np.savetxt(path, np.column_stack([time, vod]))
    return path


def test_tail_of_a_plain_exponential(tmp_path):
    path = write_wave(tmp_path / "wave", lambda t: 2.2 * np.exp(-t / 2.9e-9))
    tau, kick, step = settling_tail(path)
    assert tau == pytest.approx(2.9, rel=1e-3)
    assert kick == pytest.approx(2.2, rel=1e-2)
    assert step == pytest.approx(0.064)


def test_overshoot_gives_a_negative_kick(tmp_path):
    # slews to an overshoot of 2.5 percent, which then decays
    def missing(t):
        return np.where(t < 10e-9, 1 - t / 10e-9 * 1.025, -0.025 * np.exp(-(t - 10e-9) / 3e-9))
    tau, kick, _ = settling_tail(write_wave(tmp_path / "wave", missing, step=-0.19))
    assert tau == pytest.approx(3.0, rel=1e-2)
    assert kick == pytest.approx(-0.025 * math.exp(10 / 3), rel=2e-2)


def test_small_step_is_refused(tmp_path):
    path = write_wave(tmp_path / "wave", lambda t: np.exp(-t / 2e-9), step=-0.005)
    with pytest.raises(BenchError, match="output step"):
        settling_tail(path)


def test_response_that_never_settles_is_refused(tmp_path):
    path = write_wave(tmp_path / "wave", lambda t: 0.5 + 0 * t)
    with pytest.raises(BenchError):
        settling_tail(path)


def write_transfer(path, vid_of_vod, points=9):
    vod = np.linspace(-0.4, 0.4, points)
    rows = [f"{a:.9g} {b:.9g}" for a, b in zip(vod, vid_of_vod(vod))]
    path.write_text("vod_v vid_v\n" + "\n".join(rows) + "\n")
    return path


def test_transfer_coefficients(tmp_path):
    path = write_transfer(tmp_path / "ota_dc.txt",
                          lambda v: 1e-4 + v / 2400 + 2e-5 * v ** 2 + 1.2e-4 * v ** 3)
    values = ota_transfer(path)
    assert values["ota_offset"] == pytest.approx(1e-4, rel=1e-6)
    assert values["ota_inverse_gain"] == pytest.approx(1 / 2400, rel=1e-6)
    assert values["ota_k2"] == pytest.approx(2e-5, rel=1e-4)
    assert values["ota_k3"] == pytest.approx(1.2e-4, rel=1e-4)


def test_transfer_needs_every_point(tmp_path):
    with pytest.raises(BenchError, match="operating points"):
        ota_transfer(write_transfer(tmp_path / "ota_dc.txt", lambda v: v / 2400, points=8))


def test_transfer_must_rise(tmp_path):
    with pytest.raises(BenchError, match="does not rise"):
        ota_transfer(write_transfer(tmp_path / "ota_dc.txt", lambda v: -v / 2400))


def test_third_harmonic_in_dbc_and_absolute():
    angle = 2 * np.pi * np.arange(18) / 18
    values = 80 * np.sin(angle) + 0.08 * np.sin(3 * angle + 0.4)
    dbc, level = third_harmonic(values)
    assert dbc == pytest.approx(-60.0, abs=1e-9)
    assert level == pytest.approx(20 * math.log10(0.04), abs=1e-9)


def test_draws_repeat_and_carry_the_w4_error():
    charge = {(s, w, side): 14.3 * units for s in SETS for w, units in UNITS.items() for side in "pn"}
    first = draw_weights(charge, 7, W4_ERROR)
    assert first == draw_weights(charge, 7, W4_ERROR)
    assert first != draw_weights(charge, 8, W4_ERROR)
    ratio = np.mean([first[f"weight_{s}4_{side}"] / charge[s, 4, side] for s in SETS for side in "pn"])
    assert ratio == pytest.approx(1.02, abs=0.005)
    spread = [first[f"weight_{s}1_{side}"] / charge[s, 1, side] - 1 for s in SETS for side in "pn"]
    assert 0 < np.std(spread) < 0.01


def test_truncated_response_is_refused(tmp_path):
    path = write_wave(tmp_path / "wave", lambda t: 2.2 * np.exp(-t / 2.9e-9))
    wave = np.loadtxt(path)
    np.savetxt(path, wave[wave[:, 0] <= 50e-9])
    with pytest.raises(BenchError, match="stops before"):
        settling_tail(path)


ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "cobwave.sv", ROOT / "rtl" / "sequencer.sv",
                 ROOT / "benches" / "model" / "tone.sv"]


def test_parameter_file_holds_in_a_second_simulator(tmp_path):
    # Both simulators must read the file over the model's defaults, whatever order they run
    # initial blocks in; Verilator runs them in another order than Icarus.
    params = tmp_path / "params.txt"
    params.write_text("weight_c4_p 140\nweight_c4_n 139\ncap_a 1700\nota_inverse_gain 0.0005\n")
    plusargs = [f"+params={params}", "+first=564", "+count=36"]
    include = str(ROOT / "benches" / "model")

    subprocess.run(["iverilog", "-g2012", "-I", include, "-o", str(tmp_path / "tone.vvp"),
                    *map(str, MODEL_SOURCES)], check=True)
    subprocess.run(["vvp", "-n", str(tmp_path / "tone.vvp"), *plusargs, "+out=icarus.txt"],
                   cwd=tmp_path, check=True, capture_output=True)

    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "1", "--top-module",
                    "tone", "-I" + include, "--Mdir", str(tmp_path / "verilator"),
                    *map(str, MODEL_SOURCES)], check=True, capture_output=True)
    subprocess.run([str(tmp_path / "verilator" / "Vtone"), *plusargs, "+out=verilator.txt"],
                   cwd=tmp_path, check=True, capture_output=True)

    icarus = np.loadtxt(tmp_path / "icarus.txt")
    verilator = np.loadtxt(tmp_path / "verilator.txt")
    # the file moves the settled peak away from the ideal model's 0.2509 V
    assert len(icarus) == 36
    assert abs(np.max(np.abs(icarus)) - 0.25091) > 0.002
    assert np.allclose(icarus, verilator, rtol=0, atol=1e-9)
