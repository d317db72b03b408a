"""Model bench: block simulations at the corner, then the real-number model in Icarus.

signoff runs this once a corner with the corner's kit header and the netlists of the
listed blocks. Every model parameter comes from the simulations made here, in the run
folder, and the figures are read from the model's samples with the generator's fit.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tools.biquad_design import STEPS, design_pole, netlist_caps, preset

from .fit import fit_window
from .generator import floor_lines, floor_notes, read_window, spectrum_lines
from .spectrum import MeasurementError
from .biquad_core import CoreError, capacitors, read_caps
from .weight_ratio import SETS, UNITS, RatioError, read_pairs

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCES = [ROOT / "model" / "cobwave.sv", ROOT / "rtl" / "sequencer.sv"]
BIQUAD = ROOT / "spice" / "biquad.sp"

# Agreement window, as the generator bench takes it: 36 samples from clock 13
WINDOW_FIRST = 13
WINDOW_COUNT = 36
# Long records: a start from reset and 20 tone periods from the first step
LONG_FIRST = 3
LONG_PERIODS = 20
# h3_cancel: w4 error common to the three sets, and the draws of unit mismatch
W4_ERROR = 0.02
DRAWS = 101
DRAW_SEED = 20261224
# Kit's cap_cmim matching, 1 percent over the square root of the area in um^2, on 3 x 3 um
UNIT_SIGMA = 0.01 / math.sqrt(9.0)
# The large step, 96 mV at integrator 1's output, is about the largest that the tone
# gives it. At 3x the step slews and overshoots, which the tone never does.
STEP_SCALES = (1, 1.5)
# The 10 ps steps of integrator_settle's own tran line give the same tail within 0.3
# percent at 50 ps, for a third of the time.
SETTLE_TRAN = ("tran 10p 110n", "tran 10p 110n 0 50p")
SETTLE_STOP = 109.99e-9
# Tenfold tighter transient settings for the recorded reference run (--tight). The clock
# generator's operating point fails at slow with reltol 1e-5, so its run only takes a
# tenfold shorter step.
TIGHT_SETTLE = [("reltol=1e-4", "reltol=1e-5"), ("tran 10p 110n", "tran 5p 110n 0 5p")]
TIGHT_PHASES = [("tran 20p $&tstop 0 20p", "tran 2p $&tstop 0 2p")]


class BenchError(Exception):
    """A simulation that failed or gave output that cannot be read."""


def read_table(path, columns, header=True):
    """Rows of COLUMNS finite numbers, after a first line of names when HEADER is set."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    rows = []
    first = 1 if header else 0
    for number, line in enumerate(lines[first:], start=first + 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read '{line}'") from None
        if len(values) != columns or not all(math.isfinite(v) for v in values):
            raise BenchError(f"{path}:{number}: cannot read '{line}'")
        rows.append(values)
    return np.array(rows)


def read_named(path, names):
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in names:
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise BenchError(f"{path}: cannot read '{line}'") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{path}: no value for {' '.join(missing)}")
    return values


class Run:
    """Decks and model runs in one run folder."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)

    def header_at(self, fclk):
        """The corner's header with its clock replaced by fclk."""
        text = self.header.read_text()
        text, count = re.subn(r"(?m)^\.param fclk=.*$", f".param fclk={fclk:g}", text)
        if count != 1:
            raise BenchError(f"{self.header}: expected one '.param fclk=' line, found {count}")
        path = self.folder / f"header_{fclk / 1e6:g}mhz.spice"
        path.write_text(text)
        return path

    def deck(self, template, name, params=(), replace=(), header=None, output=None):
        """Write TEMPLATE with the kit header and the netlist after its title, run it."""
        lines = (BENCHES / template).read_text().split("\n")
        body = "\n".join(lines[1:])
        for old, new in replace:
            if body.count(old) != 1:
                raise BenchError(f"{template}: expected one '{old}'")
            body = body.replace(old, new)
        text = "\n".join([
            lines[0],
            f".include {header or self.header}",
            f".include {self.netlist}",
            *[f".param {key} = {value}" for key, value in params],
            body,
        ])
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=self.folder,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        if output is not None:
            path = self.folder / output
            if not path.exists():
                raise BenchError(f"{name}: no {output}, see {log}")
            renamed = self.folder / f"{name}_{output}"
            path.replace(renamed)
            return renamed
        return None

    def compile(self, testbench, name):
        binary = self.folder / f"{name}.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-I", str(BENCHES / "model"), "-o", str(binary),
                                 *map(str, SOURCES), str(BENCHES / "model" / testbench)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog {testbench}: {result.stderr.strip()}")
        return binary

    def simulate(self, binary, name, plusargs):
        log = self.folder / f"{name}.log"
        result = subprocess.run(["vvp", "-n", str(binary), *[f"+{a}" for a in plusargs]],
                                cwd=self.folder, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"ERROR|FATAL", result.stdout + result.stderr):
            raise BenchError(f"{name}: vvp failed, see {log}")


# OTA: input against output at DC

def ota_transfer(path):
    """Cubic fit of the input (V) against the differential output (V)."""
    table = read_table(path, 2)
    if len(table) != 9:
        raise BenchError(f"{path}: {len(table)} operating points, expected 9")
    vod, vid = table[:, 0], table[:, 1]
    if np.any(np.diff(vod) <= 0) or np.any(np.diff(vid) <= 0):
        raise BenchError(f"{path}: the output does not rise with the input")
    offset, inverse_gain, k2, k3 = np.polynomial.polynomial.polyfit(vod, vid, 3)
    return {"ota_offset": offset, "ota_inverse_gain": inverse_gain, "ota_k2": k2, "ota_k3": k3}


# Integrator settling

def settling_tail(path, step_time=10.1e-9):
    """Time constant (ns), kick and step (V) of a step response's exponential tail.

    The tail is the last stretch of one sign in which the missing fraction of the step
    stays over 1e-5, from its largest value on and under 1e-2. The kick is that
    exponential's value at the step, so a step that slewed and overshot has a kick of the
    other sign.
    """
    wave = read_table(path, 2, header=False)
    time, vod = wave[:, 0], wave[:, 1]
    if not len(time) or time[-1] < SETTLE_STOP:
        raise BenchError(f"{path}: the step response stops before {SETTLE_STOP * 1e9:g} ns")
    before = vod[np.searchsorted(time, 9e-9)]
    final = vod[-1]
    step = final - before
    if abs(step) < 10e-3:
        raise BenchError(f"{path}: output step of {step * 1e3:.2f} mV")
    missing = (final - vod) / step
    above = np.flatnonzero((np.abs(missing) > 1e-5) & (time > step_time + 1e-9))
    if not len(above):
        raise BenchError(f"{path}: no settling left to fit")
    last = above[-1]
    first = last
    while first > 0 and np.sign(missing[first - 1]) == np.sign(missing[last]):
        first -= 1
    run = np.arange(first, last + 1)
    run = run[np.argmax(np.abs(missing[run])):]
    tail = np.zeros(len(time), bool)
    tail[run] = np.abs(missing[run]) < 1e-2
    if np.count_nonzero(tail) < 20:
        raise BenchError(f"{path}: no exponential tail to fit")
    slope, intercept = np.polyfit(time[tail] - step_time, np.log(np.abs(missing[tail])), 1)
    if slope >= 0:
        raise BenchError(f"{path}: the step response does not settle")
    return -1e9 / slope, np.sign(missing[tail][0]) * math.exp(intercept), abs(step)


def peak_slope(path):
    """Steepest slope (V/us) of a step response after its first nanosecond."""
    wave = read_table(path, 2, header=False)
    time, vod = wave[:, 0], wave[:, 1]
    later = time > 11.1e-9
    return float(np.max(np.abs(np.gradient(vod, time)[later]))) * 1e-6


# Weighted input, for h3_cancel

def pair_weights(charge):
    """Model parameter lines of the weight pairs from the array's charge per volt (fF)."""
    return {f"weight_{s}{w}_{side}": charge[s, w, side] for s in SETS for w in UNITS for side in "pn"}


def draw_weights(charge, draw, w4_error):
    """Extracted pairs with every unit's own mismatch and a w4 error common to the sets."""
    generator = np.random.default_rng([DRAW_SEED, draw])
    weights = {}
    for s in SETS:
        for w, units in UNITS.items():
            for side in "pn":
                spread = generator.normal(0.0, UNIT_SIGMA, units).mean()
                gain = (1 + w4_error) if w == 4 else 1.0
                weights[f"weight_{s}{w}_{side}"] = charge[s, w, side] * (1 + spread) * gain
    return weights


def third_harmonic(values):
    """H3 in dBc and its absolute level (dB) of one period of the weighted input."""
    spectrum = np.fft.rfft(values) / len(values)
    fundamental, third = abs(spectrum[1]), abs(spectrum[3])
    return 20 * math.log10(third / fundamental), 20 * math.log10(third)


def write_params(path, values):
    Path(path).write_text("".join(f"{name} {value:.12g}\n" for name, value in values.items()))


def model_bench(run, fclk, vref, tight=False, clock_5mhz=5e6):
    caps = netlist_caps(BIQUAD)
    pole = design_pole(caps)

    # block simulations
    unit = read_named(run.deck("model/unit_cap.sp", "unit_cap", output="unit_cap.txt"),
                      ["unit_ff"])["unit_ff"]
    ota = ota_transfer(run.deck("model/ota_dc.sp", "ota_dc", output="ota_dc.txt"))
    charge = read_pairs(run.deck("weight_ratio.sp", "weight_ratio", output="pairs.txt"))
    core = capacitors(read_caps(run.deck("biquad_core_caps.sp", "biquad_core_caps", output="caps.txt")))
    settle = {}
    for stage in (1, 2):
        for scale in STEP_SCALES:
            wave = run.deck("integrator_settle.sp", f"settle{stage}_x{scale}",
                            params=[("stage", stage)],
                            replace=[(".param step_scale = 1", f".param step_scale = {scale}"),
                                     *(TIGHT_SETTLE if tight else [SETTLE_TRAN])],
                            output="integrator_settle_wave")
            settle[stage, scale] = settling_tail(wave)
            if stage == 1 and scale == STEP_SCALES[1]:
                slope = peak_slope(wave)
    phases = {}
    for clock in (fclk, clock_5mhz):
        header = run.header_at(clock)
        phases[clock] = read_named(run.deck("model/phases.sp", f"phases_{clock / 1e6:g}mhz",
                                            header=header, output="phases.txt",
                                            replace=TIGHT_PHASES if tight else ()),
                                   ["loss1_ns", "loss2_ns"])
        for name, value in phases[clock].items():
            if not 0 < value < 0.25e3 / (clock / 1e6):
                raise BenchError(f"phases at {clock / 1e6:g} MHz: {name} = {value}")

    # model parameters
    # the biquad's capacitors as extracted, the mean of the two sides
    params = {f"cap_{name.lower()}": (core[name, "p"] + core[name, "n"]) / 2 for name in caps}
    params.update(ota)
    for stage in (1, 2):
        for size, scale in zip(("small", "large"), STEP_SCALES):
            tau, kick, step = settle[stage, scale]
            params[f"tau{stage}_{size}_ns"] = tau
            params[f"kick{stage}_{size}"] = kick
            params[f"step{stage}_{size}"] = step
    params.update(pair_weights(charge))
    files = {}
    for clock in (fclk, clock_5mhz):
        files[clock] = run.folder / f"params_{clock / 1e6:g}mhz.txt"
        write_params(files[clock], {**params, **phases[clock]})

    # tone records
    tone = run.compile("tone.sv", "tone")
    v1, vo = preset(caps, vref=vref)

    def record(name, params_file, clock, first, count, start=()):
        run.simulate(tone, name, [f"params={params_file}", f"fclk_mhz={clock / 1e6:g}",
                                  f"vref={vref:g}", *start, f"first={first}", f"count={count}",
                                  f"out={name}.txt"])
        return read_window(run.folder / f"{name}.txt", count)

    from_preset = [f"preset_v1={v1:.9g}", f"preset_vo={vo:.9g}"]
    window = record("window", files[fclk], fclk, WINDOW_FIRST, WINDOW_COUNT, from_preset)

    # the same window with an ideal OTA, to show what the OTA's parameters move
    ideal = {name: value for name, value in params.items()
             if not name.startswith(("ota_", "tau", "kick", "step"))}
    ideal_file = run.folder / "params_ideal_ota.txt"
    write_params(ideal_file, ideal)
    window_ideal = record("window_ideal_ota", ideal_file, fclk, WINDOW_FIRST, WINDOW_COUNT,
                          from_preset)
    long_5mhz = record("long_5mhz", files[clock_5mhz], clock_5mhz, LONG_FIRST,
                       STEPS * LONG_PERIODS)

    # weighted input over the draws
    draws = run.folder / "draws"
    draws.mkdir(exist_ok=True)
    for draw in range(DRAWS):
        write_params(draws / f"draw_{draw:03d}.txt", draw_weights(charge, draw, W4_ERROR))
    weighted = run.compile("weighted_input.sv", "weighted_input")
    run.simulate(weighted, "weighted_input", [f"params={files[fclk]}", f"draws={DRAWS}",
                                              f"fclk_mhz={fclk / 1e6:g}", f"vref={vref:g}",
                                              "out=weighted_input.txt"])
    table = read_table(run.folder / "weighted_input.txt", 2 * STEPS)
    if len(table) != DRAWS:
        raise BenchError(f"weighted_input.txt: {len(table)} draws, expected {DRAWS}")
    improvement, drop = [], []
    for row in table:
        cancelled_dbc, cancelled_db = third_harmonic(row[:STEPS])
        plain_dbc, plain_db = third_harmonic(row[STEPS:])
        improvement.append(plain_dbc - cancelled_dbc)
        drop.append(plain_db - cancelled_db)

    fit = fit_window(window, pole, STEPS)
    lines = spectrum_lines(fit.spectrum) + floor_lines(fit)
    fit_5mhz = fit_window(long_5mhz, pole, STEPS).spectrum
    lines += [
        f"fund_ideal_ota_vpp = {fit_window(window_ideal, pole, STEPS).spectrum.fund_vpp:.6f}",
        f"thd_5mhz_dbc = {fit_5mhz.thd_dbc:.3f}",
        f"fund_5mhz_vpp = {fit_5mhz.fund_vpp:.6f}",
        f"h3_cancel_db = {np.median(improvement):.2f}",
        f"h3_cancel_min_db = {np.min(improvement):.2f}",
        f"h3_drop_db = {np.median(drop):.2f}",
        f"ota_gain_db = {-20 * math.log10(ota['ota_inverse_gain']):.2f}",
        f"ota_offset_mv = {1e3 * ota['ota_offset']:.4f}",
        f"tau1_ns = {params['tau1_small_ns']:.4f}",
        f"kick1 = {params['kick1_small']:.4f}",
        f"kick1_large = {params['kick1_large']:.4f}",
        f"tau2_ns = {params['tau2_small_ns']:.4f}",
        f"slope1_v_us = {slope:.2f}",
        f"unit_ff = {unit:.4f}",
    ]
    return lines + floor_notes(fit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model", description=__doc__)
    parser.add_argument("--tight", action="store_true",
                        help="transient block benches at tenfold tighter settings (reference run)")
    options = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        fclk = float(os.environ["SIGNOFF_FCLK"])
        vref = float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError) as error:
        print(f"measure.model: run by signoff, with its environment ({error})", file=sys.stderr)
        return 2
    try:
        lines = model_bench(Run(folder, header, netlist), fclk, vref, options.tight)
    except (BenchError, RatioError, CoreError, MeasurementError, OSError, ValueError) as error:
        print(f"measure.model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
