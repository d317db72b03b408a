"""Periodic part of a sampled tone, with the filter's own start response fitted out.

A window taken before the biquad has settled holds the steady-state tone plus the
free response of the biquad's pole pair, r^n (u cos(theta n) + v sin(theta n)). We
fit DC, harmonics 1 to 8 and that pair by least squares and read THD from the
harmonic terms alone, each raised to its own noise floor where it lies below it. The
pole is held at the design's unless the start mode stands well above the noise, and is
then fitted too and must stay near the design's.
"""

from dataclasses import dataclass, replace

import numpy as np

from .spectrum import HARMONICS, MeasurementError, Spectrum, analyse, from_phasors

# refusal bounds
FLOOR_MARGIN_DB = 10.0
STRONG_MODE_DB = 20.0
DAMPING_TOLERANCE = 0.15
ANGLE_TOLERANCE = 0.03


@dataclass(frozen=True)
class WindowFit:
    spectrum: Spectrum
    fitted: Spectrum
    plain: Spectrum
    pole_radius: float
    pole_angle: float
    pole_fitted: bool
    mode_dbc: float
    floor_dbc: float
    harmonic_floor_dbc: dict

    @property
    def at_floor(self):
        """Harmonics whose reported figure is their floor, not the fitted term."""
        return [h for h in HARMONICS if self.fitted.harmonic_dbc[h] < self.harmonic_floor_dbc[h]]


def _basis(count, period, radius, angle):
    index = np.arange(count)
    columns = [np.ones(count)]
    for harmonic in range(1, max(HARMONICS) + 1):
        phase = 2.0 * np.pi * harmonic * index / period
        columns += [np.cos(phase), np.sin(phase)]
    decay = radius ** index
    columns += [decay * np.cos(angle * index), decay * np.sin(angle * index)]
    return np.column_stack(columns)


def _solve(values, period, radius, angle):
    basis = _basis(values.size, period, radius, angle)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("the window cannot separate the start mode from the tone")
    residual = values - basis @ coefficients
    return basis, coefficients, residual


def _free_pole(values, period, radius, angle, iterations=60):
    """Levenberg-Marquardt on the pole, the linear terms solved at every step."""
    point = np.array([np.log(1.0 - radius), angle])

    def residual(p):
        return _solve(values, period, 1.0 - np.exp(p[0]), p[1])[2]

    current = residual(point)
    cost = current @ current
    blend = 1e-3
    for _ in range(iterations):
        steps = np.array([1e-6, 1e-6 * max(abs(point[1]), 1e-3)])
        jacobian = np.column_stack([(residual(point + np.eye(2)[k] * steps[k]) - current) / steps[k]
                                    for k in range(2)])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        improved = False
        while blend < 1e12:
            move = np.linalg.solve(normal + blend * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = residual(point + move)
            if trial @ trial < cost:
                point, current, cost = point + move, trial, trial @ trial
                blend = max(blend / 10.0, 1e-9)
                improved = True
                break
            blend *= 10.0
        if not improved or np.all(np.abs(move) < 1e-10 * (1.0 + np.abs(point))):
            break
    return 1.0 - float(np.exp(point[0])), float(point[1])


def _terms(values, period, radius, angle, free_parameters):
    """Harmonic spectrum, mode level and the noise floors the residual implies at a given pole."""
    basis, coefficients, residual = _solve(values, period, radius, angle)
    count = values.size
    dof = count - basis.shape[1] - free_parameters
    if dof < 1:
        raise MeasurementError(f"{count} samples leave no degree of freedom for the fit")
    variance = residual @ residual / dof
    covariance = np.linalg.inv(basis.T @ basis)

    # cos and sin coefficients as the phasor of a sine term
    phasors = {harmonic: coefficients[2 * harmonic] + 1j * coefficients[2 * harmonic - 1]
               for harmonic in range(1, max(HARMONICS) + 1)}
    spectrum = from_phasors(phasors, count // period)

    # expected power of the residual in each harmonic's cos and sin terms
    scale = variance / spectrum.peak ** 2
    noise = {h: scale * (covariance[2 * h - 1, 2 * h - 1] + covariance[2 * h, 2 * h]) for h in HARMONICS}
    with np.errstate(divide="ignore"):
        harmonic_floor = {h: float(10.0 * np.log10(noise[h])) for h in HARMONICS}
        floor_dbc = float(10.0 * np.log10(sum(noise.values())))
        mode_dbc = float(20.0 * np.log10(np.hypot(coefficients[-2], coefficients[-1]) / spectrum.peak))
    return spectrum, mode_dbc, floor_dbc, harmonic_floor


def _bounded(spectrum, harmonic_floor):
    """The spectrum with every harmonic raised to its own floor, and THD summed from those."""
    harmonic_dbc = {h: max(spectrum.harmonic_dbc[h], harmonic_floor[h]) for h in HARMONICS}
    with np.errstate(divide="ignore"):
        thd_dbc = float(10.0 * np.log10(sum(10.0 ** (level / 10.0) for level in harmonic_dbc.values())))
    return replace(spectrum, harmonic_dbc=harmonic_dbc, thd_dbc=thd_dbc)


def fit_window(samples, design_pole, period=18):
    """Periodic part of a window of whole tone periods, with its start mode fitted out.

    design_pole is (radius a sample, angle in radians) of the filter's pole pair.
    Raises MeasurementError for a window shorter than two periods or not whole
    periods, a noise floor within 10 dB of the fitted THD, or a strong start mode whose
    fitted pole is far from the design's. The result's spectrum reports each harmonic no
    lower than its own floor; fitted holds the terms as fitted.
    """
    plain = analyse(samples, period)
    values = np.asarray(samples, dtype=float)
    if plain.periods < 2:
        raise MeasurementError(
            f"{values.size} samples is one period; the fit needs at least two")
    radius, angle = (float(part) for part in design_pole)
    if not 0.0 < radius < 1.0 or not 0.0 < angle < np.pi:
        raise MeasurementError(f"design pole {radius}, {angle} rad is not a decaying pair")

    # held pole first; a strong mode earns a pole of its own
    spectrum, mode_dbc, floor_dbc, harmonic_floor = _terms(values, period, radius, angle, 0)
    fitted = mode_dbc >= floor_dbc + STRONG_MODE_DB
    if fitted:
        free_radius, free_angle = _free_pole(values, period, radius, angle)
        damping_error = abs((1.0 - free_radius) - (1.0 - radius)) / (1.0 - radius)
        angle_error = abs(free_angle - angle) / angle
        if damping_error > DAMPING_TOLERANCE or angle_error > ANGLE_TOLERANCE:
            raise MeasurementError(
                f"fitted pole {free_radius:.5f}, {free_angle:.5f} rad is "
                f"{100 * damping_error:.1f} percent off the design's damping and "
                f"{100 * angle_error:.1f} percent off its angle ({radius:.5f}, {angle:.5f} rad)")
        radius, angle = free_radius, free_angle
        spectrum, mode_dbc, floor_dbc, harmonic_floor = _terms(values, period, radius, angle, 2)

    # The refusal looks at the fitted terms, so raising harmonics to their floors refuses no run.
    if floor_dbc > spectrum.thd_dbc - FLOOR_MARGIN_DB:
        raise MeasurementError(
            f"noise floor {floor_dbc:.1f} dBc is within {FLOOR_MARGIN_DB:.0f} dB "
            f"of the fitted THD {spectrum.thd_dbc:.1f} dBc")
    return WindowFit(_bounded(spectrum, harmonic_floor), spectrum, plain, radius, angle, fitted,
                     mode_dbc, floor_dbc, harmonic_floor)
