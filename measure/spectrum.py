"""Harmonic analysis of a clocked tone sampled over whole periods."""

from dataclasses import dataclass

import numpy as np

HARMONICS = range(2, 9)


class MeasurementError(ValueError):
    """Input that cannot give a valid figure."""


@dataclass(frozen=True)
class Spectrum:
    periods: int
    peak: float
    fund_vpp: float
    fund_phase_deg: float
    harmonic_dbc: dict
    harmonic_phase_deg: dict
    thd_dbc: float


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def analyse(samples, period=18):
    """Fundamental, harmonics 2 to 8 and THD of a tone sampled `period` times a cycle.

    Phases are those of sine terms at the first sample. A harmonic's phase is
    given relative to the fundamental's (phase_h - h * phase_1), so it does not
    move when the window starts a clock later.
    """
    if int(period) != period or period <= 2 * max(HARMONICS):
        raise MeasurementError(
            f"{period} samples a period cannot resolve harmonic {max(HARMONICS)}")
    period = int(period)
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1:
        raise MeasurementError("samples must be one sequence")
    count = values.size
    if count < period:
        raise MeasurementError(f"{count} samples is less than one period of {period}")
    if count % period:
        raise MeasurementError(
            f"{count} samples is not a whole number of periods of {period}")
    if not np.all(np.isfinite(values)):
        bad = int(np.flatnonzero(~np.isfinite(values))[0])
        raise MeasurementError(f"sample {bad + 1} is not a finite number")

    # DFT at the tone's exact bins, no window
    periods = count // period
    index = np.arange(count)

    def bin_phasor(harmonic):
        kernel = np.exp(-2j * np.pi * harmonic * periods * index / count)
        return 2.0 * np.dot(values, kernel) / count

    scale = float(np.sqrt(np.mean(values ** 2)))
    if abs(bin_phasor(1)) <= 1e-9 * scale:
        raise MeasurementError("the samples hold no fundamental")
    # a DFT bin's angle is that of a cosine; the phasors below are of sine terms
    return from_phasors({harmonic: 1j * bin_phasor(harmonic) for harmonic in range(1, max(HARMONICS) + 1)},
                        periods)


def spur_dbc(samples, period=18):
    """Largest bin between the tone's harmonics (a subharmonic or other spur), in dBc.

    Only a window of two periods or more has such bins. DC and the harmonics'
    own bins are left out.
    """
    values = np.asarray(samples, dtype=float)
    periods = analyse(values, period).periods
    if periods < 2:
        raise MeasurementError("one period has no bins between the harmonics")
    spectrum = np.abs(np.fft.rfft(values))
    between = [k for k in range(1, spectrum.size) if k % periods]
    return float(20.0 * np.log10(spectrum[between].max() / spectrum[periods]))


def from_phasors(phasors, periods):
    """Spectrum from the peak phasors of sine terms, harmonic 1 to 8 (angle: the sine's phase)."""
    fundamental = phasors[1]
    peak = float(abs(fundamental))
    if peak == 0.0:
        raise MeasurementError("the samples hold no fundamental")
    fund_phase = float(np.degrees(np.angle(fundamental)))

    # harmonics relative to the fundamental
    harmonic_dbc = {}
    harmonic_phase = {}
    power = 0.0
    for harmonic in HARMONICS:
        ratio = abs(phasors[harmonic]) / peak
        power += ratio ** 2
        with np.errstate(divide="ignore"):
            harmonic_dbc[harmonic] = float(20.0 * np.log10(ratio))
        phase = np.degrees(np.angle(phasors[harmonic]))
        harmonic_phase[harmonic] = float(wrap_degrees(phase - harmonic * fund_phase))
    with np.errstate(divide="ignore"):
        thd_dbc = float(10.0 * np.log10(power))

    return Spectrum(
        periods=periods,
        peak=peak,
        fund_vpp=2.0 * peak,
        fund_phase_deg=float(wrap_degrees(fund_phase)),
        harmonic_dbc=harmonic_dbc,
        harmonic_phase_deg=harmonic_phase,
        thd_dbc=thd_dbc,
    )
