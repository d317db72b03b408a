#!/usr/bin/env python3
"""Write spice/biquad_core.sp, the biquad's capacitors and switches as one leaf.

Every capacitor unit is its own cap_cmim instance, since copies made with m= share one
mismatch draw. With --m-form IN OUT it writes the biquad parent with the leaf in the
earlier m= form instead, under its own name, for a recorded comparison.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.units import BIQUAD, UNIT_UM  # noqa: E402

UNITS = BIQUAD
LEAF = "biquad_core"
PORTS = ("vgp vgn v1p v1n vg2p vg2n outp outn p1 p1b p1d p1db p2 p2b p2d p2db "
         "rst rstb vcm vcmi vdd vss")

# switch widths in um (n, p) by family, with the reason beside each
SWITCHES = {
    "a_out": (110, 138, "A on the outputs and VCM, 117 units at mid-rail"),
    "a_vg": (9.6, 0.3, "A on the virtual ground and VCMI, near 0.3 V, so mostly NMOS"),
    "c_out": (24, 34, "C on integrator 1's output and VCM, 27 units at mid-rail"),
    "c_vg": (2.4, 0.3, "C on integrator 2's virtual ground and VCMI"),
    "f_out": (5.4, 8.6, "F on the outputs and VCM, 6 units at mid-rail"),
    "f_vg": (0.6, 0.3, "F on integrator 2's virtual ground and VCMI"),
    "r_vg": (0.56, 0.3, "reset of the virtual grounds to VCMI, sized for Ron*C under 30 ns on 300 units, clears in 200 ns, two clocks at 10 MHz"),
    "r_out": (4.7, 7.4, "reset across the outputs, mid-rail"),
}

# capacitor: instance stem, plus (virtual ground) and minus nodes for P and N, and the note
CAPACITORS = [
    ("D", "xd1", ("vgp", "v1n"), ("vgn", "v1p"), "integrator 1's feedback, sets its swing to +-0.15 V a side"),
    ("A", "xa1", ("ap_vg", "ap_in"), ("an_vg", "an_in"), "integrator 2's output into integrator 1"),
    ("C", "xc2", ("cp_vg", "cp_in"), ("cn_vg", "cn_in"), "samples integrator 1 in p2, delivers in p1"),
    ("B", "xb2", ("vg2p", "outn"), ("vg2n", "outp"), "integrator 2's feedback"),
    ("F", "xf2", ("fp_vg", "fp_in"), ("fn_vg", "fn_in"), "damping, crossed like B and reset in p2"),
]

# switch instances: name, a, b, on, onb, family
SWITCH_LINES = {
    "A": [("xsa1p", "ap_in", "vcm", "p1d", "p1db", "a_out"), ("xsa1n", "an_in", "vcm", "p1d", "p1db", "a_out"),
          ("xsa2p", "ap_in", "outp", "p2d", "p2db", "a_out"), ("xsa2n", "an_in", "outn", "p2d", "p2db", "a_out"),
          ("xsa3p", "ap_vg", "vcmi", "p1", "p1b", "a_vg"), ("xsa3n", "an_vg", "vcmi", "p1", "p1b", "a_vg"),
          ("xsa4p", "ap_vg", "vgp", "p2", "p2b", "a_vg"), ("xsa4n", "an_vg", "vgn", "p2", "p2b", "a_vg")],
    "D": [],
    "C": [("xsc1p", "cp_in", "v1p", "p2d", "p2db", "c_out"), ("xsc1n", "cn_in", "v1n", "p2d", "p2db", "c_out"),
          ("xsc2p", "cp_in", "vcm", "p1d", "p1db", "c_out"), ("xsc2n", "cn_in", "vcm", "p1d", "p1db", "c_out"),
          ("xsc3p", "cp_vg", "vcmi", "p2", "p2b", "c_vg"), ("xsc3n", "cn_vg", "vcmi", "p2", "p2b", "c_vg"),
          ("xsc4p", "cp_vg", "vg2p", "p1", "p1b", "c_vg"), ("xsc4n", "cn_vg", "vg2n", "p1", "p1b", "c_vg")],
    "B": [],
    "F": [("xsf1p", "fp_in", "outn", "p1d", "p1db", "f_out"), ("xsf1n", "fn_in", "outp", "p1d", "p1db", "f_out"),
          ("xsf2p", "fp_in", "vcm", "p2d", "p2db", "f_out"), ("xsf2n", "fn_in", "vcm", "p2d", "p2db", "f_out"),
          ("xsf3p", "fp_vg", "vg2p", "p1", "p1b", "f_vg"), ("xsf3n", "fn_vg", "vg2n", "p1", "p1b", "f_vg"),
          ("xsf4p", "fp_vg", "vcmi", "p2", "p2b", "f_vg"), ("xsf4n", "fn_vg", "vcmi", "p2", "p2b", "f_vg")],
}

RESETS = [
    ("integrator 1", [("xr1p", "vgp", "vcmi", "rst", "rstb", "r_vg"), ("xr1n", "vgn", "vcmi", "rst", "rstb", "r_vg"),
                      ("xr1o", "v1p", "v1n", "rst", "rstb", "r_out")]),
    ("integrator 2", [("xr2p", "vg2p", "vcmi", "rst", "rstb", "r_vg"), ("xr2n", "vg2n", "vcmi", "rst", "rstb", "r_vg"),
                      ("xr2o", "outp", "outn", "rst", "rstb", "r_out")]),
]


def width(value):
    return f"{value:g}u"


def switch_line(name, a, b, on, onb, family):
    wn, wp, _ = SWITCHES[family]
    return f"{name} {a} {b} {on} {onb} vdd vss tgate wn={width(wn)} wp={width(wp)}"


def capacitor_lines(key, stem, plus_minus_p, plus_minus_n, m_form=False):
    unit = f"cap_cmim w={UNIT_UM}u l={UNIT_UM}u"
    lines = []
    for side, (plus, minus) in (("p", plus_minus_p), ("n", plus_minus_n)):
        if m_form:
            lines.append(f"{stem}{side} {plus} {minus} {unit} m={UNITS[key.lower()]}")
        else:
            lines += [f"{stem}{side}_{index} {plus} {minus} {unit}" for index in range(UNITS[key.lower()])]
    return lines


def leaf(name=LEAF, m_form=False):
    out = [f".subckt {name} {PORTS}", ""]
    out.append("* switch widths (n / p), Ron*C under 0.5 ns at slow and hot_low with the corner's own unit")
    for family, (wn, wp, reason) in SWITCHES.items():
        out.append(f"* {family}: {width(wn)} / {width(wp)}, {reason}")
    for key, stem, plus_minus_p, plus_minus_n, note in CAPACITORS:
        units = UNITS[key.lower()]
        out += ["", f"* {key}, {units} units a side, {note}"]
        out += capacitor_lines(key, stem, plus_minus_p, plus_minus_n, m_form)
        out += [switch_line(*line) for line in SWITCH_LINES[key]]
    for integrator, lines in RESETS:
        out += ["", f"* reset of {integrator}"]
        out += [switch_line(*line) for line in lines]
    out += ["", f".ends {name}", ""]
    return out


def netlist():
    header = ["* biquad core: the biquad's capacitors, their switches and the integrators' resets",
              "* Generated by tools/biquad_core.py from spice/capacitor_units.txt; edit those, not this file.",
              f"* One {UNIT_UM} x {UNIT_UM} um cap_cmim instance a unit, PLUS on the virtual-ground side.",
              ""]
    return "\n".join(header + leaf())


def m_form(biquad):
    """The biquad parent with the leaf's capacitors as one cap_cmim with m= a side, under its own name."""
    name = f"{LEAF}_m"
    lines = [line[:-len(LEAF)] + name if line.endswith(f" {LEAF}") else line for line in biquad.splitlines()]
    return "\n".join(lines + [""] + leaf(name, m_form=True))


if __name__ == "__main__":
    if sys.argv[1:2] == ["--m-form"]:
        Path(sys.argv[3]).write_text(m_form(Path(sys.argv[2]).read_text()))
    else:
        target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("spice/biquad_core.sp")
        target.write_text(netlist())
