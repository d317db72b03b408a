#!/usr/bin/env python3
"""Merge the parallel fingers of a flat Magic netlist into multi-finger devices."""
import argparse
import re
import sys
from pathlib import Path

MOSFET_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)

JUNCTION_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the number '{text}'")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with their continuations joined, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return [(number, line) for number, line in lines]


def schematic_ports(path, cell):
    for number, line in logical_lines(Path(path).read_text()):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"{path} has no .subckt {cell}")


def format_length(metres):
    return f"{round(metres * 1e6, 6):g}u"


def parse_mosfet(words, where):
    if len(words) < 6 or "=" in words[5]:
        raise NetlistError(f"{where}: a MOSFET needs four nets and a model")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or not key:
            raise NetlistError(f"{where}: '{word}' is not a parameter")
        parameters[key.lower()] = value(text, where)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: MOSFET {name} has no {key}")
    unknown = set(parameters) - {"w", "l", "ng", "m", "pre_layout"} - set(JUNCTION_KEYS)
    if unknown:
        raise NetlistError(f"{where}: MOSFET {name} has parameters {sorted(unknown)} that no merge keeps")
    if parameters.get("m", 1.0) != 1.0:
        raise NetlistError(f"{where}: MOSFET {name} has m, which a merge would lose")
    fingers = parameters.get("ng", 1.0)
    if fingers < 1 or fingers != int(fingers):
        raise NetlistError(f"{where}: MOSFET {name} has ng={fingers}")
    given = [key for key in JUNCTION_KEYS if key in parameters]
    if given and len(given) != len(JUNCTION_KEYS):
        raise NetlistError(f"{where}: MOSFET {name} gives {given} but not all of {list(JUNCTION_KEYS)}")
    return {
        "name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
        "model": model, "w": parameters["w"], "l": parameters["l"], "ng": int(fingers),
        "junctions": {key: parameters[key] for key in given} or None,
    }


def add_finger(group, device, where):
    group["w"] += device["w"]
    group["ng"] += device["ng"]
    if (group["junctions"] is None) != (device["junctions"] is None):
        raise NetlistError(f"{where}: {device['name']} and {group['name']} differ in giving junctions")
    if group["junctions"] is None:
        return

    # a finger drawn the other way round brings its source side to the group's drain
    swapped = device["drain"] != group["drain"]
    for key, amount in device["junctions"].items():
        if swapped:
            key = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
        group["junctions"][key] += amount


def check_element(words, where):
    """A line kept as it is must still be an element Magic writes."""
    kind = words[0][0].lower()
    if kind == "c":
        if len(words) != 4:
            raise NetlistError(f"{where}: a capacitor needs two nets and a value")
        value(words[3], where)
    elif kind == "x":
        if len(words) < 3 or "=" in words[1] or "=" in words[2]:
            raise NetlistError(f"{where}: subcircuit {words[0]} has no nets or no name")
        for word in words[3:]:
            if "=" in word:
                value(word.partition("=")[2], where)
    else:
        raise NetlistError(f"{where}: element '{words[0]}' is not one Magic writes here")


def elements(text):
    """Element lines of the one subcircuit, each with its line number; .ends is required."""
    lines = []
    started = ended = False
    for number, line in logical_lines(text):
        where = f"line {number}"
        if not line or line.startswith("*"):
            continue
        keyword = line.split()[0].lower()
        if ended:
            if keyword != ".end":
                raise NetlistError(f"{where}: '{line.split()[0]}' after .ends")
            continue
        if keyword == ".subckt":
            if started:
                raise NetlistError(f"{where}: a second .subckt in a flat netlist")
            started = True
        elif keyword == ".ends":
            if not started:
                raise NetlistError(f"{where}: .ends with no .subckt before it")
            ended = True
            continue
        lines.append((number, line))
    if not ended:
        raise NetlistError("the netlist stops before its .ends, so it may be cut off")
    return lines


def totals(text):
    """Sums that merging fingers must keep: capacitance, MOSFET width and fingers per model,
    junction area and perimeter per model and net, and the other subcircuits' w*l per name."""
    sums = {}

    def add(key, amount):
        sums[key] = sums.get(key, 0.0) + amount

    for number, line in elements(text):
        words = line.split()
        where = f"line {number}"
        kind = words[0][0].lower()
        if kind == "c" and len(words) == 4:
            add(("capacitance",), value(words[3], where))
        elif kind == "x":
            names = [word for word in words if "=" not in word]
            parameters = {key.lower(): value(number_text, where) for key, _, number_text in
                          (word.partition("=") for word in words if "=" in word)}
            if MOSFET_MODEL.match(names[-1]):
                model, drain, source = names[5], names[1], names[3]
                add(("width", model), parameters["w"])
                add(("fingers", model), parameters.get("ng", 1.0))
                for key, net in (("ad", drain), ("as", source)):
                    add(("junction area", model, net), parameters.get(key, 0.0))
                for key, net in (("pd", drain), ("ps", source)):
                    add(("junction perimeter", model, net), parameters.get(key, 0.0))
            else:
                add(("w*l", names[-1]), parameters.get("w", 0.0) * parameters.get("l", 0.0))
                add(("instances", names[-1]), 1.0)
    return sums


def check_totals(before, after):
    """Fail unless every sum of the merged netlist equals the extracted one's."""
    for key in sorted(set(before) | set(after)):
        old, new = before.get(key, 0.0), after.get(key, 0.0)
        if abs(new - old) > 1e-5 * max(abs(old), abs(new)) + 1e-30:
            raise NetlistError(f"the merge changed the {' '.join(key)} from {old:.6g} to {new:.6g}")


def merge(text, cell, ports):
    body = []
    capacitors = []
    groups = {}
    extracted_ports = None
    for number, line in elements(text):
        where = f"line {number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            extracted_ports = [word for word in words[2:] if "=" not in word]
            continue
        if keyword.startswith("."):
            raise NetlistError(f"{where}: card '{words[0]}' is not expected in a flat netlist")
        subcircuit = [word for word in words if "=" not in word][-1]
        if keyword.startswith("x") and MOSFET_MODEL.match(subcircuit):
            device = parse_mosfet(words, where)

            # fingers of one device: same model, gate, bulk, channel nets either way, l and finger width
            finger_width = device["w"] / device["ng"]
            key = (device["model"], device["gate"], device["bulk"],
                   frozenset((device["drain"], device["source"])),
                   round(device["l"] * 1e9, 3), round(finger_width * 1e9, 3))
            if key in groups:
                add_finger(groups[key], device, where)
            else:
                groups[key] = device
                body.append(device)
            continue
        check_element(words, where)
        if keyword.startswith("c"):
            capacitors.append(words)
        else:
            body.append(line)

    if extracted_ports is None:
        raise NetlistError("no .subckt line in the extracted netlist")
    missing = sorted(set(ports) - set(extracted_ports))
    extra = sorted(set(extracted_ports) - set(ports))
    if missing or extra:
        raise NetlistError(f"ports differ from the schematic: missing {missing}, not in the schematic {extra}")

    # Magic's junction areas and perimeters are summed over the fingers and kept. The kit
    # takes given ones as totals with no ng adjustment, so the merged device has the drawn
    # diffusions. Dropping them would let the kit assume shared diffusion between fingers,
    # which a leaf drawn from single-finger cells does not have.
    out = [f"* {cell}, extracted by Magic, parallel fingers merged",
           "* Generated by tools/merge_fingers.py from the flat extraction of layout/extract.tcl.",
           f".subckt {cell} {' '.join(ports)}"]
    for item in body:
        if isinstance(item, str):
            out.append(item)
        else:
            junctions = item["junctions"] or {}
            areas = "".join(f" {key}={junctions[key] * 1e12:.6g}p" for key in ("ad", "as") if key in junctions)
            perimeters = "".join(f" {key}={format_length(junctions[key])}" for key in ("pd", "ps")
                                 if key in junctions)
            out.append(f"{item['name']} {item['drain']} {item['gate']} {item['source']} {item['bulk']} "
                       f"{item['model']} w={format_length(item['w'])} l={format_length(item['l'])} "
                       f"ng={item['ng']}{areas}{perimeters}")

    # Magic writes the wiring capacitors in an order that changes from one extraction to the
    # next, and identical layouts then gave generator figures a few hundredths of a dB apart.
    # Sorted and numbered afresh, the same layout always gives the same netlist.
    capacitors.sort(key=lambda words: (sorted(words[1:3]), words[3:]))
    out += [" ".join([f"C{index}", *words[1:]]) for index, words in enumerate(capacitors)]
    out.append(f".ends {cell}")
    merged = "\n".join(out) + "\n"

    # the merged netlist read back against the extraction
    check_totals(totals(text), totals(merged))
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("extracted", help="flat netlist from layout/extract.tcl")
    parser.add_argument("schematic", help="netlist that gives the port order")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        ports = schematic_ports(args.schematic, args.cell)
        merged = merge(Path(args.extracted).read_text(), args.cell, ports)
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_fingers: {args.extracted}: {error}")
    Path(args.output).write_text(merged)


if __name__ == "__main__":
    main()
