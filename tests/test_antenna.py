import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.antenna import AntennaError, check_logs, check_netlist, figures, read_report, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK_LOG = CASES / "antenna_deck.log"
RUNNER_LOG = CASES / "antenna_runner.log"


def report_with(tmp_path, old, new):
    text = (CASES / "antenna_two_items.lyrdb").read_text()
    assert old in text
    path = tmp_path / "edited.lyrdb"
    path.write_text(text.replace(old, new, 1))
    return path


# reports

def test_a_report_with_two_items_gives_2():
    violations = read_report(CASES / "antenna_two_items.lyrdb", "leaf")
    lines = figures(violations)
    assert lines[:2] == ["antenna_violations = 2", "antenna_shapes = 2"]
    assert lines[2] == ("Ant.b_Metal3 in leaf at (13.800, 82.130) um, "
                        "polygon (13.735,81.98;13.735,82.28;13.865,82.28;13.865,81.98)")
    assert lines[3].startswith("Ant.b_Metal3 in leaf at (17.800, 78.700) um")
    assert all(" = " not in line for line in lines[2:])


def test_an_empty_report_with_a_complete_log_gives_0():
    check_logs(DECK_LOG, RUNNER_LOG)
    assert figures(read_report(CASES / "antenna_empty.lyrdb", "leaf")) == \
        ["antenna_violations = 0", "antenna_shapes = 0"]


def test_one_shape_under_several_rules_counts_once_as_a_shape(tmp_path):
    path = report_with(tmp_path, "polygon: (17.735,78.42;17.735,78.98;17.865,78.98;17.865,78.42)",
                       "polygon: (13.735,81.98;13.735,82.28;13.865,82.28;13.865,81.98)")
    assert figures(read_report(path, "leaf"))[:2] == ["antenna_violations = 2", "antenna_shapes = 1"]


def test_a_garbled_report_fails():
    with pytest.raises(AntennaError, match="cannot read the report"):
        read_report(CASES / "antenna_garbled.lyrdb", "leaf")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(AntennaError, match="no report"):
        read_report(tmp_path / "leaf_leaf_antenna.lyrdb", "leaf")


@pytest.mark.parametrize("old, new, message", [
    ("<category>'Ant.b_Metal3'</category>", "<category>'Ant.x'</category>", "names the rule 'Ant.x'"),
    ("<value>polygon: (13.735,81.98;13.735,82.28;13.865,82.28;13.865,81.98)</value>", "",
     "item 1 .Ant.b_Metal3. holds no shape"),
    ("polygon: (13.735,81.98;13.735,82.28;13.865,82.28;13.865,81.98)", "polygon: (13.735,81.98;13.735)",
     "shape that cannot be read"),
    ("<cell>leaf</cell>", "<cell></cell>", "item 1 names no cell"),
    ("<multiplicity>1</multiplicity>", "<multiplicity>x</multiplicity>", "multiplicity of 'x'"),
    ("<top-cell>leaf</top-cell>", "<top-cell>other</top-cell>", "of cell other, not leaf"),
    ("<name>Ant.i</name>", "<name>Ant.j</name>", "no category Ant.i"),
    ("<report-database>", "<report>", "cannot read the report"),
])
def test_report_items_that_cannot_be_read_fail(tmp_path, old, new, message):
    with pytest.raises(AntennaError, match=message):
        read_report(report_with(tmp_path, old, new), "leaf")


def test_a_report_without_items_fails(tmp_path):
    path = report_with(tmp_path, "<items>", "<list>")
    path.write_text(path.read_text().replace("</items>", "</list>"))
    with pytest.raises(AntennaError, match="no items section"):
        read_report(path, "leaf")


# logs

def test_a_cut_off_log_fails():
    with pytest.raises(AntennaError, match="stopped before its last rule Ant.i .the log ends with "
                                           "'.*Executing Ant.f_TopVia2'"):
        check_logs(CASES / "antenna_deck_cut_off.log", RUNNER_LOG)


def test_a_deck_that_klayout_did_not_finish_fails(tmp_path):
    # run_drc.py logs no completion when KLayout exits with an error
    lines = [line for line in RUNNER_LOG.read_text().splitlines() if "Completed running" not in line]
    runner = tmp_path / "run_drc.log"
    runner.write_text("\n".join(lines + ["subprocess.CalledProcessError: Command 'klayout -b -r antenna.drc' "
                                         "returned non-zero exit status 1."]) + "\n")
    with pytest.raises(AntennaError, match="KLayout did not finish the deck"):
        check_logs(DECK_LOG, runner)


def test_a_deck_on_more_threads_fails(tmp_path):
    deck = tmp_path / "deck.log"
    deck.write_text(DECK_LOG.read_text().replace("use 1 thread(s)", "use 8 thread(s)"))
    with pytest.raises(AntennaError, match="did not run on one thread"):
        check_logs(deck, RUNNER_LOG)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(AntennaError, match="deck.log"):
        check_logs(tmp_path / "deck.log", RUNNER_LOG)


def test_the_netlist_must_hold_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt leaf a b\nC0 a b 1f\n.ends leaf\n")
    check_netlist(netlist, "leaf")
    with pytest.raises(AntennaError, match="holds no .subckt lea"):
        check_netlist(netlist, "lea")


# the kit's deck itself, a few seconds

def draw_gates(path):
    """Two NMOS gates of 0.13 x 1 um, one wired to 100 um2 of Metal1 and one to 1 um2."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("leaf")
    activ, poly, contact, metal1 = (layout.layer(number, 0) for number in (1, 5, 6, 8))
    for offset, wire in ((0, 100_000), (10_000, 1_000)):
        shift = db.Trans(0, offset)
        cell.shapes(activ).insert(db.Box(0, 0, 1_000, 1_000).transformed(shift))
        cell.shapes(poly).insert(db.Box(435, -500, 565, 1_500).transformed(shift))
        cell.shapes(poly).insert(db.Box(335, 1_500, 665, 1_900).transformed(shift))
        cell.shapes(contact).insert(db.Box(420, 1_620, 580, 1_780).transformed(shift))
        cell.shapes(metal1).insert(db.Box(300, 1_550, 300 + wire, 2_550).transformed(shift))
    layout.write(str(path))


def test_the_kits_deck_flags_the_long_wire_alone(tmp_path):
    gds = tmp_path / "leaf.gds"
    draw_gates(gds)
    violations = run_deck("leaf", gds, tmp_path / "run", os.environ.get("PDK_ROOT", "/opt/pdk"))

    # Ant.b is cumulative, so the gate fails at Metal1 and at every layer above it
    assert sorted(violation.rule for violation in violations) == sorted(
        f"Ant.b_{layer}" for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                       "TopMetal1", "TopMetal2"))
    assert {(violation.x, violation.y) for violation in violations} == {(0.5, 0.5)}
    assert figures(violations)[:2] == ["antenna_violations = 7", "antenna_shapes = 1"]
    assert (tmp_path / "run" / "drc" / "leaf_leaf_antenna.lyrdb").is_file()


def test_the_command_fails_without_a_layout(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.antenna", "leaf"], cwd=tmp_path,
                            env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "leaf.gds: no layout" in result.stderr
