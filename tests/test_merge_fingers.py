import re
from pathlib import Path

import pytest

from tools import merge_fingers
from tools.merge_fingers import (NetlistError, add_finger, check_totals, main, merge, schematic_ports,
                                 totals)

CASES = Path(__file__).resolve().parent / "cases"
PORTS = ["a", "b", "on", "onb", "vdd", "vss"]


def devices(netlist):
    rows = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5].startswith("sg13_"):
            rows[words[0]] = words[1:]
    return rows


def merged(case):
    return merge((CASES / case).read_text(), "pair", PORTS)


def test_ports_come_from_the_schematic():
    assert schematic_ports(CASES / "merge_schematic.sp", "pair") == PORTS
    with pytest.raises(NetlistError, match="no .subckt other"):
        schematic_ports(CASES / "merge_schematic.sp", "other")


def test_three_fingers_with_swapped_source_and_drain_merge():
    netlist = merged("merge_three_fingers.spice")
    rows = devices(netlist)
    # X1's drain side is b, so its ad and pd count on the merged source
    assert rows == {
        "X0": ["a", "on", "b", "vss", "sg13_lv_nmos", "w=6u", "l=0.13u", "ng=3",
               "ad=2.04p", "as=1.74p", "pd=14.04u", "ps=11.74u"],
        "X2": ["a", "onb", "b", "vdd", "sg13_lv_pmos", "w=0.3u", "l=0.13u", "ng=1",
               "ad=0.102p", "as=0.102p", "pd=1.28u", "ps=1.28u"],
    }
    assert ".subckt pair a b on onb vdd vss" in netlist.splitlines()

    # capacitors and MIM units pass unchanged
    assert "X4 b a cap_cmim l=3u w=3u" in netlist
    assert "C0 a vss 1.5f" in netlist and "C1 b on 0.21427f" in netlist


def test_fingers_without_junctions_leave_them_to_the_kit():
    text = re.sub(r" (ad|as|pd|ps)=[0-9.]+[pu]", "", (CASES / "merge_three_fingers.spice").read_text())
    rows = devices(merge(text, "pair", PORTS))
    assert rows["X0"] == ["a", "on", "b", "vss", "sg13_lv_nmos", "w=6u", "l=0.13u", "ng=3"]


def test_unlike_fingers_stay_apart():
    rows = devices(merged("merge_unlike_fingers.spice"))
    assert sorted(rows) == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert all(row[7] == "ng=1" for row in rows.values())
    assert rows["X1"][5:7] == ["w=2u", "l=0.15u"]
    assert rows["X2"][5:7] == ["w=1u", "l=0.13u"]


def test_a_garbled_width_fails():
    with pytest.raises(NetlistError, match="line 5: cannot read the number '2x'"):
        merged("merge_garbled.spice")


@pytest.mark.parametrize("line, message", [
    ("X9 a on b vss sg13_lv_nmos w=2u", "has no l"),
    ("X9 a on b sg13_lv_nmos w=2u l=0.13u", "four nets and a model"),
    ("C9 a vss", "two nets and a value"),
    ("R9 a b 10", "not one Magic writes"),
    (".include other.lib", "not expected"),
    ("X9 a on b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p", "but not all of"),
    ("X9 b on a vss sg13_lv_nmos w=2u l=0.13u", "differ in giving junctions"),
    ("X9 a on b vss sg13_lv_nmos w=2u l=0.13u m=2", "has m"),
])
def test_lines_that_cannot_be_kept_fail(line, message):
    text = (CASES / "merge_three_fingers.spice").read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(NetlistError, match=message):
        merge(text, "pair", PORTS)


def test_ports_that_differ_from_the_schematic_fail():
    with pytest.raises(NetlistError, match=r"missing \['gnd'\], not in the schematic \['vss'\]"):
        merge((CASES / "merge_three_fingers.spice").read_text(), "pair", PORTS[:-1] + ["gnd"])


def test_the_command_writes_the_merged_netlist(tmp_path):
    output = tmp_path / "pair.spice"
    main(["pair", str(CASES / "merge_three_fingers.spice"), str(CASES / "merge_schematic.sp"), str(output)])
    assert output.read_text().splitlines()[0].startswith("* pair, extracted by Magic")
    with pytest.raises(SystemExit, match="cannot read the number"):
        main(["pair", str(CASES / "merge_garbled.spice"), str(CASES / "merge_schematic.sp"), str(output)])


def test_capacitor_order_does_not_change_the_netlist():
    text = (CASES / "merge_three_fingers.spice").read_text()
    lines = text.splitlines()
    capacitors = [line for line in lines if line.startswith("C")]
    assert len(capacitors) >= 2
    others = [line for line in lines if not line.startswith("C")]
    ends = others.index(".ends")
    shuffled = others[:ends] + capacitors[::-1] + others[ends:]
    assert merge("\n".join(shuffled) + "\n", "pair", PORTS) == merged("merge_three_fingers.spice")


# sums kept through the merge

def test_a_netlist_cut_off_before_its_ends_fails(tmp_path):
    with pytest.raises(NetlistError, match="stops before its .ends"):
        merged("merge_cut_off.spice")
    with pytest.raises(SystemExit, match="merge_cut_off.spice: the netlist stops before its .ends"):
        main(["pair", str(CASES / "merge_cut_off.spice"), str(CASES / "merge_schematic.sp"),
              str(tmp_path / "pair.spice")])
    assert not (tmp_path / "pair.spice").exists()


def test_elements_after_the_ends_fail():
    text = (CASES / "merge_three_fingers.spice").read_text() + "C9 a b 1f\n"
    with pytest.raises(NetlistError, match="'C9' after .ends"):
        merge(text, "pair", PORTS)
    assert merge(text.replace("C9 a b 1f", ".end"), "pair", PORTS) == merged("merge_three_fingers.spice")


def test_the_sums_are_the_same_before_and_after():
    before = totals((CASES / "merge_three_fingers.spice").read_text())
    after = totals(merged("merge_three_fingers.spice"))
    assert after.keys() == before.keys()
    for key, amount in before.items():
        assert after[key] == pytest.approx(amount, rel=1e-9)
    assert before[("capacitance",)] == pytest.approx(1.71427e-15)
    assert before[("width", "sg13_lv_nmos")] == pytest.approx(6e-6)
    # X1 is drawn the other way round, so its drain side adds to b's area with X0's and X3's sources
    assert before[("junction area", "sg13_lv_nmos", "b")] == pytest.approx(1.74e-12)
    assert before[("junction perimeter", "sg13_lv_nmos", "a")] == pytest.approx(14.04e-6)


def unswapped(group, device, where):
    # a merge that forgets which way round a finger is drawn
    group["w"] += device["w"]
    group["ng"] += device["ng"]
    for key, amount in device["junctions"].items():
        group["junctions"][key] += amount


def lost_width(group, device, where):
    width = group["w"]
    add_finger(group, device, where)
    group["w"] = width


@pytest.mark.parametrize("wrong, message", [
    (unswapped, "junction area sg13_lv_nmos a from 2.04e-12 to 1.74e-12"),
    (lost_width, "width sg13_lv_nmos from 6e-06 to 2e-06"),
])
def test_a_wrong_merge_fails(monkeypatch, wrong, message):
    monkeypatch.setattr(merge_fingers, "add_finger", wrong)
    with pytest.raises(NetlistError, match=message):
        merged("merge_three_fingers.spice")


@pytest.mark.parametrize("old, new, message", [
    ("C1 b on 0.21427f\n", "", "capacitance from 1.71427e-15 to 1.5e-15"),
    ("X4 b a cap_cmim l=3u w=3u\n", "", "instances cap_cmim from 1 to 0"),
    (" ad=2.04p", " ad=2.4p", "junction area sg13_lv_nmos a"),
    (" ps=11.74u", " ps=1.174u", "junction perimeter sg13_lv_nmos b"),
    (" ng=3", " ng=2", "fingers sg13_lv_nmos from 3 to 2"),
])
def test_a_merged_netlist_whose_sums_differ_fails(old, new, message):
    text = (CASES / "merge_three_fingers.spice").read_text()
    output = merged("merge_three_fingers.spice")
    assert old in output
    with pytest.raises(NetlistError, match=message):
        check_totals(totals(text), totals(output.replace(old, new)))
