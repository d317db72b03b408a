#!/usr/bin/env python3
"""Progress and result lines of `make run`, from its run folder and configuration."""
import re
import sys
import tomllib
from pathlib import Path

PARAMETER = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE | re.MULTILINE)


def deck_parameters(deck):
    values = {}
    for line in PARAMETER.findall(Path(deck).read_text()):
        for name, text in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line):
            values[name.lower()] = float(text)
    return values


def progress(folder, elapsed, cpu="0", last_run=""):
    """Clocks simulated so far, or ngspice's CPU time against the last complete run."""
    folder = Path(folder)
    deck = deck_parameters(folder / "run.sp")
    fclk = deck.get("fclk")
    clocks = deck["nrun"] + 2.5 + deck["nsample"] if {"nrun", "nsample"} <= deck.keys() else None

    # the log is written with carriage returns between progress reports
    log = (folder / "run.log").read_text(errors="replace")
    start = log.rfind("Initial Transient Solution")
    phase = "parsing the netlist and finding the operating point" if start < 0 else "in the transient"
    times = re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)", log[max(start, 0):])
    if start >= 0 and times and fclk and clocks:
        done = float(times[-1]) * fclk
        print(f"make run: {elapsed}, {done:.1f} of {clocks:.1f} clocks ({100 * done / clocks:.0f} %)")
        return

    # Under signoff ngspice prints no 'Reference value' lines, so the share of CPU time
    # against the last complete run stands in for the clock count.
    cpu = int(cpu)
    reference = Path(last_run) if last_run else None
    if reference and reference.is_file() and int(reference.read_text().split()[0]) > 0:
        total = int(reference.read_text().split()[0])
        share = f", about {min(99, round(100 * cpu / total))} % of the {total} s of the last complete run"
    else:
        share = ", of about 750 s on a free core"
    print(f"make run: {elapsed}, {phase}, ngspice at {cpu} s of CPU{share}")


def figures(post_log):
    values = {}
    for line in Path(post_log).read_text().splitlines():
        name, equals, text = line.partition(" = ")
        if equals:
            values[name.strip()] = float(text)
    return values


def load(config):
    data = tomllib.loads(Path(config).read_text())
    include = data.get("include")
    if include:
        data["_included"] = tomllib.loads(Path(include).read_text())
    return data


def drawn_cells(data):
    """Cells simulated from a layout, each with where its netlist comes from."""
    library = data.get("library", {})
    cells = {name: dict(library, name=name) for name in library.get("cells", [])}
    for cell in data.get("cell", []):
        cells[cell["name"]] = {**library, **cells.get(cell["name"], {}), **cell}
    drawn = {}
    for name, cell in cells.items():
        if cell.get("layout"):
            layout = cell["layout"].replace("{cell}", name)
            extracted = cell.get("extracted", "").replace("{cell}", name)
            drawn[name] = (f"{extracted}, the project's own extraction of {layout}" if extracted
                           else f"{layout}, extracted by signoff")
    return drawn


def corner_text(data, corner_name):
    for corner in data.get("_included", {}).get("corner", []) + data.get("corner", []):
        if corner.get("name") == corner_name:
            return f"{corner_name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"
    return corner_name


def summary(folder, config, corner_name):
    folder = Path(folder)
    values = figures(folder / "post.log")
    fclk = deck_parameters(folder / "run.sp")["fclk"]
    data = load(config)
    drawn = drawn_cells(data)

    print()
    print(f"Corner {corner_text(data, corner_name)}, clock {fclk / 1e6:g} MHz, "
          f"tone {fclk / 18e3:.0f} kHz.")
    print(f"The circuit's steady-state THD is {values['thd_dbc']:.2f} dBc and its fundamental "
          f"{values['fund_vpp']:.4f} Vpp, from the fit of the window's periodic part.")
    print(f"The plain DFT of the same window reads {values['plain_thd_dbc']:.1f} dBc and "
          f"{values['plain_fund_vpp']:.4f} Vpp. It still holds the start of the run, so it is not "
          f"the circuit's figure.")
    if drawn:
        for name, source in drawn.items():
            print(f"Drawn: {name}, simulated from {source}.")
        print("Every other block is simulated from its schematic.")
    else:
        print("Every block is simulated from its schematic.")
    print(f"Samples, deck and logs are in {folder}, the plot in {folder.parents[2]}/tone_typ.png "
          f"(`make tone-plot` copies it to doc/tone_typ.png).")


def view(config):
    drawn = drawn_cells(load(config))
    print(f"extracted {', '.join(drawn)}, the rest schematic" if drawn else "schematic")


if __name__ == "__main__":
    command, *arguments = sys.argv[1:]
    {"progress": progress, "summary": summary, "view": view}[command](*arguments)
