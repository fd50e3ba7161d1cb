"""Path resistors added to the extracted core (layout/loop_resistors.py)."""

import subprocess
import sys

import pytest

from conftest import MAIN

sys.path.insert(0, f"{MAIN}/layout")
import loop_resistors  # noqa: E402

NETLIST = """* merged fingers
* hp_core, extracted by Magic
.subckt hp_core a r1 r1_n vs VDDD VDDA VSS
X23 VSS g vs VSS sg13_lv_nmos ad=1.71p as=1.71p l=0.13u w=9u m=12
X12 VSS gx vs VSS sg13_lv_nmos ad=1.71p as=1.71p l=0.13u w=9u m=40
X218 vs gx VSS VSS sg13_lv_nmos ad=1.71p as=3.06p l=0.13u w=9u m=2
X19 vs gb vs VSS sg13_lv_nmos ad=1.71p as=0 l=0.13u w=9u m=6
X72 VSS xdrv_g3 g VSS sg13_lv_nmos ad=1.36p as=0.76p l=0.13u w=4u
X8 VSS r1 xbank_bp VSS sg13_lv_nmos ad=1.9p as=1.9p l=0.13u w=10u m=14
X179 VSS r1 xbank_bp VSS sg13_lv_nmos ad=3.4p as=1.9p l=0.13u w=10u m=2
X7 VSS VDDD VSS VSS sg13_lv_nmos ad=7.6p as=0 l=2u w=40u m=34
X10 VSS VDDD VSS VSS sg13_lv_nmos
+ ad=13.6p as=0 l=2u w=40u m=5
X13 VSS xdrv_dmp VSS VSS sg13_lv_nmos ad=7.6p as=0 l=2u w=39.745u m=59
X369 xdrv_dmp VDDD VSS rppd l=0.5u w=40u b=0
X63 vs xbank_bp cap_cmim l=19u w=19u
X70 vs VSS cap_cmim l=19u w=19u
C0 vs VSS 1.5e-15
.ends hp_core
"""


def rows(text):
    return {f[0]: f for f in (line.split() for line in text.splitlines()) if f and f[0][0] in "XR"}


def added(text):
    return {name: fields for name, fields in rows(text).items() if name.startswith("R")}


def table_row(name):
    return next(row for row in loop_resistors.TABLE if row.name == name)


def test_each_range_gets_its_own_resistor_on_its_segment():
    out, count = loop_resistors.add_resistors(NETLIST)
    devices = rows(out)
    assert count == 7
    # base segment (108 um): the VSS end moves, drain vs, gate g and bulk stay
    assert devices["X23"][1:5] == ["dis0_source", "g", "vs", "VSS"]
    # range-1 segment in two merged pieces, VSS written first in one and last in the other
    assert devices["X12"][1:5] == ["dis1_source", "gx", "vs", "VSS"]
    assert devices["X218"][1:5] == ["vs", "gx", "dis1_source", "VSS"]
    resistors = added(out)
    assert resistors["Rloop0"][1:5] == ["VSS", "dis0_source", "0.76", "tc1=0.00353"]
    assert resistors["Rloop1"][1:5] == ["VSS", "dis1_source", "0.36", "tc1=0.00353"]


def test_other_devices_on_the_same_nets_stay():
    out, _ = loop_resistors.add_resistors(NETLIST)
    devices = rows(out)
    assert devices["X19"][1:5] == ["vs", "gb", "vs", "VSS"]
    assert devices["X72"][1:5] == ["VSS", "xdrv_g3", "g", "VSS"]
    assert devices["X63"][1:3] == ["vs", "xbank_bp"]
    assert devices["X70"][1:3] == ["vs", "VSS"]
    assert "C0 vs VSS 1.5e-15" in out


def test_bank_switch_and_decap_paths():
    out, _ = loop_resistors.add_resistors(NETLIST)
    devices = rows(out)
    assert devices["X8"][1:5] == ["bank_switch_source", "r1", "xbank_bp", "VSS"]
    assert devices["X179"][1:5] == ["bank_switch_source", "r1", "xbank_bp", "VSS"]
    # xcf: the gate behind one resistor, both channel ends behind the other, bulk on VSS
    for name in ("X7", "X10"):
        assert devices[name][1:5] == ["decap_vss", "decap_vddd", "decap_vss", "VSS"]
    assert devices["X13"][1:5] == ["damping_vss", "xdrv_dmp", "damping_vss", "VSS"]
    assert devices["X369"][1:4] == ["xdrv_dmp", "damping_vddd", "VSS"]
    resistors = added(out)
    assert resistors["Rdecap_vddd"][1:3] == ["VDDD", "decap_vddd"]
    assert resistors["Rdecap_vss"][1:3] == ["VSS", "decap_vss"]
    assert resistors["Rdamping_vddd"][1:3] == ["VDDD", "damping_vddd"]
    assert resistors["Rdamping_vss"][1:3] == ["VSS", "damping_vss"]
    assert resistors["Rbank_switch"][1:3] == ["VSS", "bank_switch_source"]


def test_every_resistor_carries_its_value_and_geometry():
    out, _ = loop_resistors.add_resistors(NETLIST)
    lines = {line.split()[0]: line for line in out.splitlines() if line.startswith("R")}
    for row in loop_resistors.TABLE:
        line = lines["R" + row.name]
        assert line.split()[3] == "%g" % row.ohm
        assert line.endswith("; " + row.geometry)
    # the resistors sit inside the subcircuit, after its devices
    assert out.index("Rdamping_vss") < out.index(".ends hp_core")
    assert out.index("C0 vs VSS") < out.index("Rloop0")


def test_each_node_joins_only_its_devices_and_its_resistor():
    out, _ = loop_resistors.add_resistors(NETLIST)
    expected = {"dis0_source": {"X23", "Rloop0"}, "dis1_source": {"X12", "X218", "Rloop1"},
                "bank_switch_source": {"X8", "X179", "Rbank_switch"},
                "decap_vddd": {"X7", "X10", "Rdecap_vddd"},
                "decap_vss": {"X7", "X10", "Rdecap_vss"},
                "damping_vddd": {"X369", "Rdamping_vddd"}, "damping_vss": {"X13", "Rdamping_vss"}}
    for node, names in expected.items():
        assert {name for name, f in rows(out).items() if node in f} == names


def test_wrong_gate_on_the_base_segment_still_gets_the_loop():
    # the gate fault wires hp_dis's base segment to g3: the segment is found by its width
    text = NETLIST.replace("X23 VSS g vs VSS", "X23 VSS xdrv_g3 vs VSS")
    out, _ = loop_resistors.add_resistors(text)
    assert rows(out)["X23"][1:5] == ["dis0_source", "xdrv_g3", "vs", "VSS"]


def test_values_come_from_the_table():
    table = [table_row("loop0")._replace(ohm=1.52), table_row("loop1")._replace(ohm=0.18)]
    out, count = loop_resistors.add_resistors(NETLIST, table)
    resistors = added(out)
    assert count == 2
    assert resistors["Rloop0"][3] == "1.52" and resistors["Rloop1"][3] == "0.18"
    assert "decap_vddd" not in out


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("X23 VSS g vs VSS sg13_lv_nmos ad=1.71p as=1.71p l=0.13u w=9u m=12\n", ""),
     "loop0: .* is missing"),
    (lambda t: t.replace("w=9u m=12", "w=9u m=6"), "loop0: .* is missing"),
    (lambda t: t.replace("X19 vs gb vs VSS", "X19 vs gb VSS VSS").replace("w=9u m=6", "w=18u m=6"),
     "loop0: .* appears 2 times"),
    (lambda t: t.replace("w=9u m=12", "w=9u m=24"), "loop0: .* appears 2 times"),
    (lambda t: t.replace("X8 VSS r1 xbank_bp", "X8 VSS r1_n xbank_bp"), "bank_switch: .* missing"),
    (lambda t: t.replace("X369 xdrv_dmp VDDD VSS rppd l=0.5u w=40u b=0\n", ""),
     "damping_vddd: .* missing"),
])
def test_missing_or_doubled_device_fails(edit, message):
    with pytest.raises(loop_resistors.NetlistError, match=message):
        loop_resistors.add_resistors(edit(NETLIST))


@pytest.mark.parametrize("broken, message", [
    (NETLIST.replace(".ends hp_core\n", ""), "one .subckt"),
    (NETLIST + ".subckt other a\n.ends other\n", "one .subckt"),
    (NETLIST.replace("w=10u m=14", "w10u m=14"), "unreadable parameter"),
    (NETLIST.replace("w=10u m=14", "w=10q m=14"), "unreadable value"),
    (NETLIST.replace("X8 VSS r1 xbank_bp VSS", "X8 VSS r1 xbank_bp"), "needs 4 nets"),
    (NETLIST.replace("ad=1.9p as=1.9p l=0.13u w=10u m=14", "ad=1.9p l=0.13u m=14"), "without w"),
    ("+ ad=1p\n" + NETLIST, "continuation"),
    ("", "one .subckt"),
])
def test_garbled_netlist_fails(broken, message):
    with pytest.raises(loop_resistors.NetlistError, match=message):
        loop_resistors.add_resistors(broken)


def test_names_already_taken_fail():
    with pytest.raises(loop_resistors.NetlistError, match="node dis0_source"):
        loop_resistors.add_resistors(NETLIST.replace("C0 vs VSS", "C0 vs dis0_source"))
    with pytest.raises(loop_resistors.NetlistError, match="instance Rloop1"):
        loop_resistors.add_resistors(NETLIST.replace("C0 vs VSS", "Rloop1 vs VSS"))


def test_row_whose_net_is_on_none_of_its_terminals_fails():
    table = [table_row("loop0")._replace(net="vs", where="g")]
    with pytest.raises(loop_resistors.NetlistError, match="on none of the g terminals"):
        loop_resistors.add_resistors(NETLIST, table)


def command(tmp_path, source):
    target = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, f"{MAIN}/layout/loop_resistors.py", str(source),
                             str(target)], capture_output=True, text=True)
    return result, target


def test_command_writes_the_netlist(tmp_path):
    source = tmp_path / "merged.spice"
    source.write_text(NETLIST)
    result, target = command(tmp_path, source)
    assert result.returncode == 0
    text = target.read_text()
    assert text.startswith("* generated by layout/loop_resistors.py from ")
    assert len(added(text)) == 7


def test_command_fails_on_missing_file(tmp_path):
    result, target = command(tmp_path, tmp_path / "none.spice")
    assert result.returncode != 0
    assert not target.exists()


def test_command_fails_on_a_missing_device(tmp_path):
    source = tmp_path / "merged.spice"
    source.write_text(NETLIST.replace("X13 VSS xdrv_dmp", "X13 VSS xdrv_other"))
    result, target = command(tmp_path, source)
    assert result.returncode != 0
    assert "damping_vss" in result.stderr and "missing" in result.stderr
    assert not target.exists()
