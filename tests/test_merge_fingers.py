"""Merging parallel MOS fingers of an extracted netlist (layout/merge_fingers.py)."""

import subprocess
import sys

import pytest

from conftest import MAIN

sys.path.insert(0, f"{MAIN}/layout")
import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted
.subckt cell a y vs VDD VSS
X0 y a VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.6p ps=4u w=2u l=0.13u pre_layout=0
X1 VSS a y VSS sg13_lv_nmos ad=0.6p pd=4u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 y a VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.6p ps=4u w=2u l=0.13u pre_layout=0 m=2
X3 y a VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.6p ps=4u w=3u l=0.13u pre_layout=0
X4 y a VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.6p ps=4u w=2u l=0.13u pre_layout=0
X5 y a VDD VDD sg13_lv_pmos
+ ad=0.5p pd=3u as=0.6p ps=4u w=2u l=0.13u pre_layout=0
X6 vs vs VSS rppd l=2u w=1u b=0
X7 vs VSS cap_cmim l=19u w=19u
X8 vs VSS cap_cmim l=19u w=19u
Cw0 y VSS 1.5e-15
.ends cell
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def by_name(text):
    return {fields[0]: fields for fields in instances(text)}


def test_parallel_fingers_become_one_instance():
    merged, fingers, count = merge_fingers.merge(NETLIST)
    rows = by_name(merged)
    # X0, X1 (drain and source swapped with their areas) and X2 (m = 2) are one device of m = 4
    assert "m=4" in rows["X0"]
    assert "X1" not in rows and "X2" not in rows
    # X3 differs in w, so it stays apart with no multiplier
    assert not any(f.startswith("m=") for f in rows["X3"])
    # the two PMOS, one written on a continuation line, are one device of m = 2
    assert "m=2" in rows["X4"] and "X5" not in rows
    assert fingers == 7 and count == 3


def test_swapped_finger_keeps_its_areas_with_its_terminals():
    merged, _, _ = merge_fingers.merge(NETLIST)
    fields = by_name(merged)["X0"]
    values = dict(f.split("=") for f in fields[6:])
    drain, source = fields[1], fields[3]
    assert (drain, source) == ("VSS", "y")
    # y carries the 0.5p / 3u side in X0, so after ordering VSS first, as (on y) must be 0.5p
    assert values["as"] == "0.5p" and values["ps"] == "3u"
    assert values["ad"] == "0.6p" and values["pd"] == "4u"


def test_other_lines_are_kept_in_order():
    merged, _, _ = merge_fingers.merge(NETLIST)
    rows = by_name(merged)
    assert {"X6", "X7", "X8"} <= set(rows)
    assert "Cw0 y VSS 1.5e-15" in merged
    assert merged.index(".subckt") < merged.index("X0") < merged.index("Cw0") < merged.index(".ends")


def test_total_width_is_kept():
    def width(text, model):
        total = 0.0
        for fields in instances(text):
            if fields[5] != model:
                continue
            values = dict(f.split("=") for f in fields[6:])
            total += float(values["w"].rstrip("u")) * int(values.get("m", "1"))
        return total

    merged, _, _ = merge_fingers.merge(NETLIST)
    assert width(merged, "sg13_lv_nmos") == pytest.approx(width(NETLIST, "sg13_lv_nmos"))
    assert width(merged, "sg13_lv_nmos") == pytest.approx(11.0)
    assert width(merged, "sg13_lv_pmos") == pytest.approx(4.0)


def test_different_nets_are_not_merged():
    text = NETLIST.replace("X1 VSS a y VSS", "X1 VSS b y VSS")
    merged, _, count = merge_fingers.merge(text)
    assert "X1" in by_name(merged)
    assert count == 4


@pytest.mark.parametrize("broken, what", [
    (NETLIST.replace(".ends cell\n", ""), "no .ends"),
    (NETLIST.replace("w=3u", "w3u"), "unreadable parameter"),
    (NETLIST.replace("ad=0.5p pd=3u as=0.6p ps=4u w=3u l=0.13u", "ad=0.5p w=3u"), "without l"),
    (NETLIST.replace("pre_layout=0 m=2", "pre_layout=0 m=1.5"), "positive whole number"),
    ("+ ad=1p\n" + NETLIST, "continuation"),
])
def test_garbled_netlist_fails(broken, what):
    with pytest.raises(merge_fingers.NetlistError, match=what):
        merge_fingers.merge(broken)


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, f"{MAIN}/layout/merge_fingers.py",
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_command_fails_without_mos(tmp_path):
    source = tmp_path / "passive.spice"
    source.write_text(".subckt p a b\nR1 a b 1k\n.ends p\n")
    result = subprocess.run([sys.executable, f"{MAIN}/layout/merge_fingers.py",
                             str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
