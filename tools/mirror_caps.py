#!/usr/bin/env python3
"""Make chosen wiring capacitors of the extracted weight array mirror-symmetric.

The mirror swaps the P and N side of every net (bp_XX and bn_XX, tp_XX and tn_XX,
vgp and vgn, vrefp and vrefn). A capacitor and its mirror image are both set to
their mean, so their sum is kept; devices are left alone. Used by the recorded
run that shows which asymmetry of the drawn array makes the second harmonic.

usage: python3 tools/mirror_caps.py IN OUT GROUP [GROUP ...]

A group is CLASS:CLASS (either order) or "all". Classes: vg (vgp, vgn), bottom
(bp_XX, bn_XX), top (tp_XX, tn_XX), ref (vrefp, vrefn), vcm, vcmi, supply (vdd,
vss) and control (the switch controls).
"""
import re
import sys
from pathlib import Path

SWAPPED = {"vgp": "vgn", "vgn": "vgp", "vrefp": "vrefn", "vrefn": "vrefp"}


def mirror(net):
    if net in SWAPPED:
        return SWAPPED[net]
    match = re.fullmatch(r"([bt])([pn])_(\w+)", net)
    if match:
        side = "n" if match.group(2) == "p" else "p"
        return f"{match.group(1)}{side}_{match.group(3)}"
    return net


def net_class(net):
    if net in ("vgp", "vgn"):
        return "vg"
    if net in ("vrefp", "vrefn"):
        return "ref"
    if net in ("vdd", "vss"):
        return "supply"
    if net in ("vcm", "vcmi"):
        return net
    if re.fullmatch(r"b[pn]_\w+", net):
        return "bottom"
    if re.fullmatch(r"t[pn]_\w+", net):
        return "top"
    return "control"


def chosen(groups, first, second):
    classes = {net_class(first), net_class(second)}
    return any(group == "all" or classes == set(group.split(":")) for group in groups)


SCALE = {"f": 1e-15, "p": 1e-12}


def farads(text):
    """A capacitor value, plain or with the f or p suffix that the extraction writes."""
    suffix = text[-1].lower()
    return float(text[:-1]) * SCALE[suffix] if suffix in SCALE else float(text)


def balance(lines, groups):
    """The netlist's lines with the chosen capacitors and their mirrors at their mean."""
    value = {}
    for line in lines:
        if line.startswith("C"):
            _, first, second, farad = line.split()[:4]
            key = frozenset((first, second))
            value[key] = value.get(key, 0.0) + farads(farad)

    # mean of each chosen pair and its image
    mean = {}
    for key, farad in value.items():
        first, second = sorted(key) if len(key) == 2 else (next(iter(key)),) * 2
        image = frozenset((mirror(first), mirror(second)))
        if image == key or not chosen(groups, first, second):
            continue
        mean[key] = mean[image] = 0.5 * (farad + value.get(image, 0.0))

    # rewrite, adding the images that the extraction did not have
    out, written = [], set()
    for line in lines:
        if line.startswith("C"):
            name, first, second = line.split()[:3]
            key = frozenset((first, second))
            if key in written:
                continue
            if key in mean:
                written.add(key)
                line = f"{name} {first} {second} {mean[key]:.6g}"
        elif line.startswith(".ends"):
            added = [key for key in mean if key not in value]
            for count, key in enumerate(added):
                first, second = sorted(key)
                out.append(f"Cmirror{count} {first} {second} {mean[key]:.6g}")
        out.append(line)
    return out, len(mean)


def main(source, target, *groups):
    if not groups:
        sys.exit("mirror_caps: name at least one group")
    lines, count = balance(Path(source).read_text().splitlines(), groups)
    if count == 0:
        sys.exit(f"mirror_caps: no capacitor of {source} is in {' '.join(groups)}")
    Path(target).write_text("\n".join(lines) + "\n")
    print(f"{count} capacitors set to the mean of themselves and their mirrors")


if __name__ == "__main__":
    main(*sys.argv[1:])
