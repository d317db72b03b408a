"""Antenna rules of a drawn leaf, from the kit's KLayout deck run on build/layout/CELL.gds."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc")

# antenna.drc ends with rule Ant.i and logs the line below as it starts it. run_drc.py
# logs DECK_DONE only once KLayout has exited without an error.
LAST_RULE = "Ant.i"
LAST_RULE_LINE = "Executing rule Ant.i"
DECK_DONE = "Completed running Antenna checks."
ONE_THREAD = "KLayout will use 1 thread(s)"

SHAPE = re.compile(r"^(polygon|box|edge-pair|edge|path|point): (\(.*\))$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", re.IGNORECASE)


class AntennaError(Exception):
    """A run or a report that cannot give the count."""


@dataclass(frozen=True)
class Violation:
    rule: str
    cell: str
    shape: str
    x: float
    y: float
    count: int

    def line(self):
        return f"{self.rule} in {self.cell} at ({self.x:.3f}, {self.y:.3f}) um, {self.shape}"


def read_report(path, cell):
    """Violations of a .lyrdb report of the antenna deck on CELL."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: cannot read the report ({error})") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path}: not a KLayout report database")
    top = root.findtext("top-cell")
    if top != cell:
        raise AntennaError(f"{path}: the report is of cell {top}, not {cell}")

    # the deck writes a category for every rule it ran, items or none
    rules = {category.findtext("name") for category in root.iter("category")
             if category.find("name") is not None}
    if LAST_RULE not in rules:
        raise AntennaError(f"{path}: no category {LAST_RULE}, so the deck did not reach its last rule")
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{path}: the report has no items section")

    violations = []
    for number, item in enumerate(items, start=1):
        where = f"{path}: item {number}"
        if item.tag != "item":
            raise AntennaError(f"{where} is a '{item.tag}', not an item")
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise AntennaError(f"{where} names the rule '{rule}', which the report does not list")
        item_cell = (item.findtext("cell") or "").strip()
        if not item_cell:
            raise AntennaError(f"{where} names no cell")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise AntennaError(f"{where} has a multiplicity of '{multiplicity}'")
        shapes = [SHAPE.match(value.text.strip()) for value in item.iter("value") if value.text]
        shapes = [shape for shape in shapes if shape]
        if not shapes:
            raise AntennaError(f"{where} ({rule}) holds no shape")
        coordinates = [float(text) for text in NUMBER.findall(shapes[0].group(2))]
        if len(coordinates) < 2 or len(coordinates) % 2:
            raise AntennaError(f"{where} ({rule}) has a shape that cannot be read: {shapes[0].group(0)}")
        xs, ys = coordinates[0::2], coordinates[1::2]
        violations.append(Violation(rule, item_cell, f"{shapes[0].group(1)} {shapes[0].group(2)}",
                                    (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2, int(multiplicity)))
    return violations


def check_logs(deck_log, runner_log):
    """Fail unless the deck ran on one thread to its last rule and KLayout exited cleanly."""
    texts = {}
    for path in (deck_log, runner_log):
        try:
            texts[path] = Path(path).read_text(errors="replace")
        except OSError as error:
            raise AntennaError(f"{path}: {error.strerror}") from None
    deck = texts[deck_log]
    if ONE_THREAD not in deck:
        raise AntennaError(f"{deck_log}: the deck did not run on one thread")
    if LAST_RULE_LINE not in deck:
        lines = deck.strip().splitlines()
        last = lines[-1] if lines else "nothing"
        raise AntennaError(f"{deck_log}: the deck stopped before its last rule {LAST_RULE} "
                           f"(the log ends with '{last}')")
    if DECK_DONE not in texts[runner_log]:
        raise AntennaError(f"{runner_log}: KLayout did not finish the deck ('{DECK_DONE}' is missing)")


def check_netlist(netlist, cell):
    """The netlist that signoff hands the bench must hold CELL, so both name the same leaf."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise AntennaError(f"{netlist}: {error.strerror}") from None
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text):
        raise AntennaError(f"{netlist} holds no .subckt {cell}, so the bench's cell is another leaf")


def run_deck(cell, gds, folder, pdk_root):
    """The kit's antenna deck on GDS, one thread, in FOLDER/drc; the violations it found."""
    gds = Path(gds).resolve()
    folder = Path(folder).resolve()
    if not gds.is_file():
        raise AntennaError(f"{gds}: no layout (make build/layout/{cell}.gds)")
    if shutil.which("klayout") is None:
        raise AntennaError("klayout is not on the PATH")
    script = Path(pdk_root) / DRC / "run_drc.py"
    if not script.is_file():
        raise AntennaError(f"{script}: no such file (is PDK_ROOT right?)")

    # a fresh folder, so that no report of an earlier run can stand in
    run_dir = folder / "drc"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    runner_log = folder / "run_drc.log"
    with open(runner_log, "w") as log:
        result = subprocess.run([sys.executable, str(script), f"--path={gds}", f"--topcell={cell}",
                                 f"--run_dir={run_dir}", "--antenna_only", "--density_thr=1"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT)

    stem = f"{gds.stem}_{cell}_antenna"
    check_logs(run_dir / f"{stem}.log", runner_log)
    violations = read_report(run_dir / f"{stem}.lyrdb", cell)

    # run_drc.py exits with 1 on violations as on errors, so its status must agree with the report
    if result.returncode not in (0, 1) or (result.returncode == 1) != bool(violations):
        raise AntennaError(f"run_drc.py exited with {result.returncode} and the report holds "
                           f"{len(violations)} items, see {runner_log}")
    return violations


def figures(violations):
    shapes = {(violation.cell, violation.shape) for violation in violations}
    lines = [f"antenna_violations = {sum(violation.count for violation in violations)}",
             f"antenna_shapes = {len(shapes)}"]
    return lines + [violation.line() for violation in violations]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.antenna", description=__doc__)
    parser.add_argument("cell", help="leaf whose build/layout/CELL.gds is checked")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/antenna/CELL)")
    options = parser.parse_args(argv)

    folder = options.folder or os.environ.get("SIGNOFF_DIR") or f"build/antenna/{options.cell}"
    try:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            check_netlist(netlist, options.cell)
        violations = run_deck(options.cell, Path("build/layout") / f"{options.cell}.gds", folder,
                              os.environ.get("PDK_ROOT", "/opt/pdk"))
    except (AntennaError, OSError) as error:
        print(f"measure.antenna: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures(violations)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
