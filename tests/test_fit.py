import numpy as np
import pytest

from measure.fit import fit_window
from measure.spectrum import HARMONICS, MeasurementError
from tools import biquad_design as design

POLE = (0.965696, 0.347316)
PEAK = 0.25
LEVELS = {2: -90.0, 3: -80.0, 4: -95.0, 5: -87.3, 6: -100.0, 7: -92.6, 8: -98.0}
PHASES = {1: 30.0, 2: 10.0, 3: -40.0, 4: 75.0, 5: 120.0, 6: -150.0, 7: 60.0, 8: -20.0}


def steady(count=36, levels=LEVELS, dc=0.003):
    index = np.arange(count)
    angle = 2 * np.pi * index / 18
    samples = dc + PEAK * np.sin(angle + np.radians(PHASES[1]))
    for harmonic, level in levels.items():
        if level is not None:
            samples += PEAK * 10 ** (level / 20) * np.sin(
                harmonic * angle + np.radians(PHASES[harmonic]))
    return samples


def start_mode(count=36, amplitude=0.02 * PEAK, radius=POLE[0], angle=POLE[1], phase=0.7):
    index = np.arange(count)
    return amplitude * radius ** index * np.cos(angle * index + phase)


def thd(levels):
    return 10 * np.log10(sum(10 ** (level / 10) for level in levels.values() if level is not None))


def relative_phase(harmonic):
    return (PHASES[harmonic] - harmonic * PHASES[1] + 180.0) % 360.0 - 180.0


def degrees_apart(a, b):
    return abs((a - b + 180.0) % 360.0 - 180.0)


# known windows

@pytest.mark.parametrize("radius, angle", [
    POLE,
    (1 - 1.08 * (1 - POLE[0]), POLE[1]),
    (POLE[0], 1.015 * POLE[1]),
])
def test_harmonics_read_back_through_a_start_mode(radius, angle):
    fit = fit_window(steady() + start_mode(radius=radius, angle=angle), POLE)
    assert fit.pole_fitted
    assert fit.pole_radius == pytest.approx(radius, abs=1e-6)
    assert fit.pole_angle == pytest.approx(angle, abs=1e-6)
    assert fit.spectrum.fund_vpp == pytest.approx(2 * PEAK, rel=1e-6)
    for harmonic, level in LEVELS.items():
        assert fit.spectrum.harmonic_dbc[harmonic] == pytest.approx(level, abs=0.1)
        assert degrees_apart(fit.spectrum.harmonic_phase_deg[harmonic],
                             relative_phase(harmonic)) < 1.0
    assert degrees_apart(fit.spectrum.fund_phase_deg, PHASES[1]) < 1e-3
    assert fit.spectrum.thd_dbc == pytest.approx(thd(LEVELS), abs=0.05)
    assert fit.mode_dbc == pytest.approx(20 * np.log10(0.02), abs=0.01)
    # the plain DFT is what the start mode spoils
    assert fit.plain.thd_dbc > thd(LEVELS) + 20


def test_a_window_without_start_mode_holds_the_design_pole():
    fit = fit_window(steady(), POLE)
    assert not fit.pole_fitted
    assert (fit.pole_radius, fit.pole_angle) == POLE
    assert fit.spectrum.thd_dbc == pytest.approx(thd(LEVELS), abs=0.01)
    assert fit.plain.thd_dbc == pytest.approx(thd(LEVELS), abs=0.01)


def test_a_harmonic_at_zero():
    levels = {**LEVELS, 5: None}
    fit = fit_window(steady(levels=levels) + start_mode(), POLE)
    assert fit.spectrum.thd_dbc == pytest.approx(thd(levels), abs=0.05)
    assert fit.spectrum.harmonic_dbc[5] < -140


def test_four_periods():
    fit = fit_window(steady(72) + start_mode(72), POLE)
    assert fit.spectrum.thd_dbc == pytest.approx(thd(LEVELS), abs=0.05)
    assert fit.spectrum.periods == 4


def test_swapped_outputs_move_every_phase_by_the_harmonic():
    straight = fit_window(steady() + start_mode(), POLE).spectrum
    swapped = fit_window(-(steady() + start_mode()), POLE).spectrum
    assert degrees_apart(swapped.fund_phase_deg, straight.fund_phase_deg) == pytest.approx(180, abs=1e-3)
    # an odd harmonic keeps its phase against the fundamental, an even one moves by 180 degrees
    assert degrees_apart(swapped.harmonic_phase_deg[3], straight.harmonic_phase_deg[3]) < 1e-3
    assert degrees_apart(swapped.harmonic_phase_deg[2], straight.harmonic_phase_deg[2]) \
        == pytest.approx(180, abs=1e-3)


@pytest.mark.parametrize("settle", [5, 10])
def test_charge_equations_from_a_preset_two_percent_low(settle):
    # The ideal biquad of spice/biquad.sp, started from its steady state scaled by
    # 1/1.022, as the generator bench starts the drawn array. The fit must give the
    # steady state's THD from a window a few clocks after the first step.
    caps = design.netlist_caps()
    units = design.input_units()
    v1, vo = design.preset(caps, idle_clocks=0, vref=0.25)
    v1, vo = v1 / 1.022, vo / 1.022
    samples = []
    for clock in range(1, settle + 36 + 1):
        v1, vo = design.clock(caps, v1, vo, units[clock % 18] * 0.25)
        samples.append(vo)
    window = np.array(samples[settle:])
    settled, _ = design.response(caps)
    reference = fit_window(settled, design.design_pole(caps))
    fit = fit_window(window, design.design_pole(caps))
    assert reference.spectrum.thd_dbc == pytest.approx(-86.15, abs=0.05)
    assert fit.spectrum.thd_dbc == pytest.approx(reference.spectrum.thd_dbc, abs=0.05)
    assert fit.spectrum.fund_vpp == pytest.approx(reference.spectrum.fund_vpp, rel=1e-5)
    assert fit.plain.thd_dbc > -70


# each harmonic's own floor

def power_sum(levels):
    return 10 * np.log10(sum(10 ** (level / 10) for level in levels))


def test_a_fast_mode_beside_the_tone_is_read_no_lower_than_each_floor():
    # A real mode of radius 0.9 a clock at -80 dBc, which the fit has no term for, beside
    # the start mode and a tone with H3 and H5 alone. Its residual puts every harmonic's
    # floor near -106.9 dBc and leaks into H2 at -106.1 dBc, so H2 reads just above its floor.
    index = np.arange(36)
    window = steady(levels={3: -86.0, 5: -95.0}) + start_mode() + 1e-4 * PEAK * 0.9 ** index
    fit = fit_window(window, POLE)
    assert fit.pole_fitted
    assert fit.floor_dbc == pytest.approx(-98.37, abs=0.3)
    expected_floor = {2: -106.47, 3: -106.80, 4: -106.87, 5: -106.90, 6: -106.91, 7: -106.92, 8: -106.92}
    for harmonic, level in expected_floor.items():
        assert fit.harmonic_floor_dbc[harmonic] == pytest.approx(level, abs=0.3)
    assert power_sum(fit.harmonic_floor_dbc.values()) == pytest.approx(fit.floor_dbc, abs=0.01)

    # the fitted terms of H4, H6, H7 and H8 lie under their floors, which are reported instead
    assert fit.at_floor == [4, 6, 7, 8]
    for harmonic in HARMONICS:
        assert fit.spectrum.harmonic_dbc[harmonic] == max(fit.fitted.harmonic_dbc[harmonic],
                                                          fit.harmonic_floor_dbc[harmonic])
    assert fit.fitted.harmonic_dbc[8] == pytest.approx(-110.56, abs=0.3)
    assert fit.spectrum.harmonic_dbc[8] == pytest.approx(-106.92, abs=0.3)
    assert fit.spectrum.harmonic_dbc[2] == pytest.approx(-106.06, abs=0.3)
    assert fit.spectrum.harmonic_dbc[3] == pytest.approx(-86.0, abs=0.3)
    assert fit.spectrum.harmonic_dbc[5] == pytest.approx(-95.0, abs=1.0)

    # THD sums what is reported, so the floors raise it a little
    assert fit.spectrum.thd_dbc == pytest.approx(power_sum(fit.spectrum.harmonic_dbc.values()), abs=1e-6)
    assert fit.spectrum.thd_dbc - fit.fitted.thd_dbc == pytest.approx(0.047, abs=0.01)
    assert fit.spectrum.fund_vpp == fit.fitted.fund_vpp


def test_each_floor_is_the_noise_that_its_harmonic_reads():
    # White noise of -95 dBc a sample puts 4 sigma^2/N of peak power in each harmonic's
    # pair of terms, a little more near the pole (H2 by 0.5 dB), where the mode's terms take
    # part of the window. The floors must say so, and the fitted terms of absent harmonics
    # must read the same on average over many windows.
    rng = np.random.default_rng(11)
    sigma = PEAK * 10 ** (-95 / 20)
    expected = 10 * np.log10(4 * sigma ** 2 / 36 / PEAK ** 2)
    absent = [2, 4, 5, 6, 7, 8]
    fitted = {h: [] for h in absent}
    floors = {h: [] for h in absent}
    for _ in range(300):
        fit = fit_window(steady(levels={3: -60.0}) + sigma * rng.standard_normal(36), POLE)
        for harmonic in absent:
            fitted[harmonic].append(10 ** (fit.fitted.harmonic_dbc[harmonic] / 10))
            floors[harmonic].append(10 ** (fit.harmonic_floor_dbc[harmonic] / 10))
    for harmonic in absent:
        mean_floor = 10 * np.log10(np.mean(floors[harmonic]))
        assert mean_floor == pytest.approx(expected, abs=1.0)
        assert 10 * np.log10(np.mean(fitted[harmonic])) == pytest.approx(mean_floor, abs=1.0)
    pooled = np.mean([fitted[h] for h in absent]) / np.mean([floors[h] for h in absent])
    assert 10 * np.log10(pooled) == pytest.approx(0.0, abs=0.3)


# refused windows

def test_a_pole_far_from_the_design_is_refused():
    with pytest.raises(MeasurementError, match="off the design's damping"):
        fit_window(steady() + start_mode(radius=1 - 1.3 * (1 - POLE[0])), POLE)
    with pytest.raises(MeasurementError, match="off the design's damping"):
        fit_window(steady() + start_mode(angle=1.06 * POLE[1]), POLE)


def test_a_weak_mode_keeps_the_design_pole_even_when_its_own_is_elsewhere():
    rng = np.random.default_rng(7)
    noise = 10 ** (-110 / 20) * PEAK * rng.standard_normal(36)
    fit = fit_window(steady() + noise + start_mode(amplitude=1e-6 * PEAK, radius=0.8), POLE)
    assert not fit.pole_fitted
    assert fit.spectrum.thd_dbc == pytest.approx(thd(LEVELS), abs=0.1)


def test_noise_near_the_thd_is_refused():
    rng = np.random.default_rng(3)
    noise = 10 ** (-80 / 20) * PEAK * rng.standard_normal(36)
    with pytest.raises(MeasurementError, match="noise floor"):
        fit_window(steady() + start_mode() + noise, POLE)


def test_noise_well_under_the_thd_is_accepted():
    rng = np.random.default_rng(3)
    noise = 10 ** (-110 / 20) * PEAK * rng.standard_normal(36)
    fit = fit_window(steady() + start_mode() + noise, POLE)
    assert fit.spectrum.thd_dbc == pytest.approx(thd(LEVELS), abs=0.3)
    assert fit.floor_dbc < fit.spectrum.thd_dbc - 10


@pytest.mark.parametrize("count, message", [
    (35, "whole number of periods"),
    (18, "at least two"),
])
def test_short_windows_are_refused(count, message):
    with pytest.raises(MeasurementError, match=message):
        fit_window(steady(count) + start_mode(count), POLE)


def test_a_design_pole_that_does_not_decay_is_refused():
    with pytest.raises(MeasurementError, match="not a decaying pair"):
        fit_window(steady(), (1.01, POLE[1]))


# A subharmonic spur at f0/2 of -80 dBc is absorbed by the free pole of a strong start
# mode (radius near 0.963, inside the bounds) and moves THD by up to 0.85 dB. No check on
# 36 samples was found that refuses it and passes healthy windows with noise at -95 dBc,
# so the spur is left to a recorded late window, and this case stays as a listed miss.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="f0/2 spur absorbed by the start mode's free pole")
def test_a_subharmonic_spur_is_refused():
    index = np.arange(36)
    spur = PEAK * 10 ** (-80 / 20) * np.sin(2 * np.pi * index / 36 + 0.3)
    window = steady() + start_mode() + spur
    try:
        fit = fit_window(window, POLE)
    except MeasurementError:
        return
    assert fit.pole_fitted and fit.pole_radius == pytest.approx(0.9682, abs=1e-3)
    assert fit.spectrum.thd_dbc - thd(LEVELS) == pytest.approx(0.85, abs=0.05)
    raise AssertionError(f"spur not refused: THD moved by {fit.spectrum.thd_dbc - thd(LEVELS):.2f} dB")
