#!/usr/bin/env python3
"""Capacitor ratios of the Fleischer-Laker biquad from its design equations.

Prints the pole targets, the ratios the netlist must meet and the ideal
charge-equation response of the netlist's own capacitor values.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.units import WEIGHTS  # noqa: E402

STEPS = 18
Q_TARGET = 5.0
W0T = 2 * math.pi / STEPS


def set_weight(step):
    """Signed units of one weight set at a step of the tone."""
    angle = (step % STEPS) * 20
    folded = angle if angle <= 180 else angle - 180
    weight = min(folded, 180 - folded) // 20
    magnitude = WEIGHTS[weight] if weight else 0
    return magnitude if angle < 180 else -magnitude


def input_units(cancel=True):
    """Signed units switched onto integrator 1 at each step."""
    if cancel:
        return np.array([set_weight(q) + set_weight(q + 2) + set_weight(q - 2) for q in range(STEPS)], float)
    return np.array([set_weight(q) for q in range(STEPS)], float)


def pole_targets():
    """z-plane poles matched to w0 T = 2 pi/18 and Q = 5."""
    radius = math.exp(-W0T / (2 * Q_TARGET))
    angle = W0T * math.sqrt(1 - 1 / (4 * Q_TARGET ** 2))
    return radius, angle


def targets():
    radius, angle = pole_targets()
    f_over_b = 1 / radius ** 2 - 1
    ac_over_db = (1 + radius ** 2 - 2 * radius * math.cos(angle)) / radius ** 2
    return f_over_b, ac_over_db


def clock(caps, v1, vo, charge):
    """One clock of the charge equations; charge is the weights' units times Vref.

    p1: B (Vo[n] - Vo[n-1]) = C V1[n-1] - F Vo[n]
    p2: D (V1[n] - V1[n-1]) = -A Vo[n] + x[n] Vref
    """
    vo = (caps["B"] * vo + caps["C"] * v1) / (caps["B"] + caps["F"])
    v1 = v1 + (-caps["A"] * vo + charge) / caps["D"]
    return v1, vo


def response(caps, vref=0.25, clocks=STEPS * 60, cancel=True):
    """Integrator outputs from the charge equations, last two tone periods."""
    x = input_units(cancel)
    v1 = vo = 0.0
    out, first = [], []
    for n in range(clocks):
        v1, vo = clock(caps, v1, vo, x[n % STEPS] * vref)
        out.append(vo)
        first.append(v1)
    return np.array(out[-2 * STEPS:]), np.array(first[-2 * STEPS:])


def preset(caps, idle_clocks=2, vref=1.0):
    """Integrator states (V1, Vo) for a start that is already in steady state.

    The sequencer plays nothing for idle_clocks clocks after reset and then
    starts at step 1. The state returned, run freely through the idle clocks,
    lands on the periodic steady state just ahead of step 1.
    """
    x = input_units()
    v1 = vo = 0.0
    for n in range(STEPS * 200):
        v1, vo = clock(caps, v1, vo, x[(n + 1) % STEPS] * vref)
    # free response over the idle clocks, inverted
    return np.linalg.solve(np.linalg.matrix_power(free_step(caps), idle_clocks), np.array([v1, vo]))


def free_step(caps):
    """Matrix of one clock of the charge equations with no input, on the state (V1, Vo)."""
    return np.column_stack([clock(caps, *np.eye(2)[k], 0.0) for k in range(2)])


def amplitude(samples):
    spectrum = np.fft.rfft(samples) / len(samples)
    return 2 * abs(spectrum[len(samples) // STEPS])


CAPACITORS = (("A", "xa1p"), ("B", "xb2p"), ("C", "xc2p"), ("D", "xd1p"), ("F", "xf2p"))
LEAF = "biquad_core"
UNIT = r"cap_cmim w=3u l=3u"


def _unit_count(instance, text, path):
    """Units a side of one capacitor: its repeated unit instances, or one cap_cmim with m=.

    The N side must hold as many units as the P side.
    """
    counts = []
    for side in (instance, instance[:-1] + "n"):
        units = re.findall(rf"^{side}_\d+ \S+ \S+ {UNIT}\s*$", text, re.MULTILINE | re.IGNORECASE)
        single = re.findall(rf"^{side} \S+ \S+ {UNIT}(.*)$", text, re.MULTILINE | re.IGNORECASE)
        if units and single:
            raise ValueError(f"{path}: {side} is drawn both as units and as one instance")
        if single:
            count = re.search(r"\bm=(\d+)", single[0])
            if not count:
                raise ValueError(f"{path}: no m= on {side}")
            counts.append(int(count.group(1)))
        elif units:
            counts.append(len(units))
        else:
            raise ValueError(f"{path}: no capacitor {side}")
    if counts[0] != counts[1]:
        raise ValueError(f"{path}: {instance} has {counts[0]} units on the P side and {counts[1]} on the N side")
    return counts[0]


def netlist_caps(path="spice/biquad_core.sp"):
    """Units a side of A, B, C, D and F in the biquad core's netlist.

    Either form is read: N unit instances a side (xa1p_0 ...), or one cap_cmim with
    m=N a side. A biquad parent that instantiates the leaf biquad_core is read
    through spice/biquad_core.sp beside it.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    defined = re.search(rf"^\.subckt {LEAF}\b", text, re.MULTILINE | re.IGNORECASE)
    used = re.search(rf"^x\S*(\s+\S+)+\s+{LEAF}\s*$", text, re.MULTILINE | re.IGNORECASE)
    if used and not defined:
        try:
            text += "\n" + (path.parent / f"{LEAF}.sp").read_text()
        except OSError as error:
            raise ValueError(f"{path}: cannot read {LEAF}.sp: {error.strerror}") from None
    return {key: _unit_count(name, text, path) for key, name in CAPACITORS}


def design_pole(caps):
    """Radius a clock and angle in radians of the charge equations' pole pair."""
    pole = np.linalg.eigvals(free_step(caps))
    pole = pole[np.argmax(pole.imag)]
    return float(abs(pole)), float(np.angle(pole))


def main(path="spice/biquad_core.sp"):
    caps = netlist_caps(path)
    f_over_b, ac_over_db = targets()
    radius, angle = pole_targets()
    out, first = response(caps)
    x = input_units()
    print(f"pole radius {radius:.6f}, angle {angle:.6f} rad")
    print(f"F/B target {f_over_b:.5f}, netlist {caps['F'] / caps['B']:.5f}")
    print(f"AC/DB target {ac_over_db:.5f}, netlist {caps['A'] * caps['C'] / (caps['D'] * caps['B']):.5f}")
    print(f"input fundamental {amplitude(np.tile(x, 2)):.3f} units")
    print(f"output {2 * amplitude(out):.4f} Vpp differential, integrator 1 {amplitude(first) / 2:.4f} V a side")
    print("capacitors (units):", ", ".join(f"{key} {value}" for key, value in caps.items()))


if __name__ == "__main__":
    main(*sys.argv[1:])

