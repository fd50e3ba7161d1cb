#!/usr/bin/env python3
"""Add the drawn core's discharge-loop and decap-path resistances to its extracted netlist."""
import argparse
import collections
import re
import sys

from merge_fingers import NetlistError, logical_lines

# Estimated series resistance of each path, in ohm at 27 C. A row names a drawn device as the
# merged extraction shows it (model, gate, the two channel or resistor ends, total width in um),
# the net that leaves its terminals (where: "ds" drain and source, "g" gate, "ends" a resistor's
# ends) for a node of its own, and the resistor that joins the node back to the net.
#
# The values come from build/gds/hp_core.gds as layout/hp_core.py draws it, with the sheet and cut
# resistances of the typical section of the kit's Magic tech file (Metal1 110, Metal2 to Metal5
# 88, TopMetal1 18 mohm/sq; contact 17, Via1 to Via4 9, TopVia1 2.2 ohm a cut). Every piece is
# counted by the power it dissipates at the path's current, so a strap fed evenly along its
# length counts one third of its end-to-end resistance. The sheets that spread current in two
# dimensions (TopMetal1 over the bank, the stack over hp_dis, Metal3 and Metal4 between hp_dis,
# the bank switch and the bank's strips) were solved on a 0.1 um grid of the drawn shapes. The
# cap_cmim model holds its plates (55 mohm a unit) and the MOS models their channels, so neither
# is counted here. In range 1 the bank current is taken as half through Ce0 and half through Ce1.
#
# The two discharge segments are told apart by width, not by gate net, so that a segment wired
# to the wrong gate still gets its loop resistor.
Row = collections.namedtuple("Row", "name model gate ends width net where node ohm geometry")
TABLE = (
    Row("loop0", "sg13_lv_nmos", "*", ("vs", "VSS"), 108, "VSS", "ds", "dis0_source", 0.76,
        "range 0 loop: TopMetal1 and 245 TopVia1 over hp_dis 0.02, Via4/Via3 stack spreading "
        "to the base segment's 9 um 0.05, 6 drain runs of 18 Via2 0.18 and 7 source strips of "
        "10 Via2 0.32 (with Via1, contacts, strips), Metal4 to the bank's 3 VSS strips and "
        "their 72-cut Via4 rings 0.19"),
    Row("loop1", "sg13_lv_nmos", "*", ("vs", "VSS"), 378, "VSS", "ds", "dis1_source", 0.36,
        "range 1 loop: TopMetal1 and the Via4/Via3 stack over all 42 fingers 0.04, 21 drain "
        "runs 0.05, 23 source strips 0.10, Metal4 to Ce0's VSS strips and Via4 rings 0.17"),
    Row("bank_switch", "sg13_lv_nmos", "r1", ("xbank_bp", "VSS"), 160, "VSS", "ds",
        "bank_switch_source", 1.60,
        "Ce1's return beyond loop1: Metal4 from hp_dis to the switch 0.30, the switch's 16 "
        "fingers (Via2 12/11, Via1 24, contacts 29 a strip) 0.47, the 3 um Metal3 bus and "
        "riser from Ce1's bottom-plate strips 0.65, the strips and their Via3 and Via4 0.18"),
    Row("decap_vddd", "sg13_lv_nmos", "VDDD", ("VSS", "VSS"), 1560, "VDDD", "g", "decap_vddd",
        12.6,
        "xcf gate to g's output stage: gate bars 0.1, 19 gate pins of 2 or 4 single cuts 1.3, "
        "channel 1 track (Metal3 1.2 um) 1.5, VDDD trunk (Metal4 3 um, 199 um) 5.8, channel 8 "
        "track to xp4 2.3, two 12-cut Via3 joins 1.5"),
    Row("decap_vss", "sg13_lv_nmos", "VDDD", ("VSS", "VSS"), 1560, "VSS", "ds", "decap_vss",
        13.5,
        "xcf channel ends to g's output stage: 40 um S/D strips 0.1, 25 S/D pins 1.2, channel "
        "0 and 2 tracks 1.4, VSS trunk (Metal4 3 um, up to 262 um) 6.1, channel 10 track to "
        "xn4's single pin 3.6, Via3 joins 1.1"),
    Row("damping_vddd", "rppd", "", ("VDDD", "xdrv_dmp"), 40, "VDDD", "ends", "damping_vddd",
        15.4,
        "Rd's VDDD end to g's output stage: 26 pins of 40.6 um Metal2 and 4 cuts 1.9, channel "
        "2 track 1.3, trunk 4.5, channel 8 track 2.3, Via3 joins 1.5; in series on dmp, its "
        "0.4 um Metal4 jumper to Cd's third row 3.2 and Rd's top pins 0.7"),
    Row("damping_vss", "sg13_lv_nmos", "xdrv_dmp", ("VSS", "VSS"), 2345, "VSS", "ds",
        "damping_vss", 10.0,
        "Cd channel ends to g's output stage: 40 um S/D strips 0.1, 35 S/D pins 0.8, channel "
        "2 and 4 tracks 1.6, VSS trunk 2.6, channel 10 track to xn4's single pin 3.6, Via3 "
        "joins 1.3"),
)

MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
# The kit's Rparasitic would be the element of choice, but signoff does not read it in a project
# netlist, so a plain R carries its temperature coefficient (res_rpara is 1 at every corner).
TC1 = 3.53e-3


def si_value(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError("%s: unreadable value %r" % (where, text))
    try:
        return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)
    except ValueError:
        raise NetlistError("%s: unreadable value %r" % (where, text))


class Device:
    def __init__(self, line_number, fields, model):
        count = MODELS[model]
        if len(fields) < count + 2 or fields[count + 1] != model:
            raise NetlistError("line %d: %s needs %d nets before its model"
                               % (line_number, model, count))
        self.name = fields[0]
        self.nets = fields[1:1 + count]
        self.model = model
        self.params = fields[2 + count:]
        values = {}
        for item in self.params:
            if item.count("=") != 1:
                raise NetlistError("line %d: unreadable parameter %r" % (line_number, item))
            key, value = item.split("=")
            values[key.lower()] = value
        if "w" not in values:
            raise NetlistError("line %d: %s without w" % (line_number, self.name))
        where = "line %d" % line_number
        self.width = si_value(values["w"], where) * 1e6 * si_value(values.get("m", "1"), where)

    def gate(self):
        return self.nets[1] if self.model != "rppd" else ""

    def ends(self):
        if self.model == "rppd":
            return tuple(sorted(self.nets[:2]))
        return tuple(sorted((self.nets[0], self.nets[2])))

    def text(self):
        return " ".join([self.name] + self.nets + [self.model] + self.params)


def parse(text):
    """Lines, devices by line index, the index of .ends, net names and instance names."""
    lines = logical_lines(text)
    heads = [i for i, (_, line) in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, (_, line) in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise NetlistError("expected one .subckt ... .ends block, found %d and %d"
                           % (len(heads), len(ends)))
    nets = set(lines[heads[0]][1].split()[2:])
    names = set()
    devices = {}
    for i in range(heads[0] + 1, ends[0]):
        line_number, line = lines[i]
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        names.add(fields[0].lower())
        model = [f for f in fields[1:] if f in MODELS][:1]
        if fields[0][:1] in "Xx" and model:
            devices[i] = Device(line_number, fields, model[0])
            nets.update(devices[i].nets)
        elif fields[0][:1] in "XxCcRr" and len(fields) >= 3:
            nets.update(f for f in fields[1:3] if "=" not in f)
    return lines, devices, ends[0], nets, names


def matches(row, device):
    if device.model != row.model:
        return False
    if row.gate != "*" and device.gate() != row.gate:
        return False
    return device.ends() == tuple(sorted(row.ends))


def find(row, devices):
    """Indices of the instances that make up the row's device: one gate and pair, row.width."""
    groups = collections.OrderedDict()
    for i, device in devices.items():
        if matches(row, device):
            groups.setdefault((device.gate(), device.ends()), []).append(i)
    widths = {key: sum(devices[i].width for i in group) for key, group in groups.items()}
    found = [key for key, width in widths.items() if abs(width - row.width) <= 1e-3 * row.width]
    what = "%s of %g um between %s and %s%s" % (
        row.model, row.width, row.ends[0], row.ends[1],
        "" if row.gate in ("*", "") else " on gate %s" % row.gate)
    if len(found) > 1:
        raise NetlistError("%s: %s appears %d times (gates %s)"
                           % (row.name, what, len(found), ", ".join(k[0] for k in found)))
    if not found:
        for key, width in widths.items():
            times = width / row.width
            if times > 1.5 and abs(times - round(times)) < 1e-3:
                raise NetlistError("%s: %s appears %d times (%g um on gate %s)"
                                   % (row.name, what, round(times), width, key[0]))
        seen = ", ".join("%g um on %s" % (w, k[0] or "-") for k, w in widths.items()) or "none"
        raise NetlistError("%s: %s is missing (of its kind: %s)" % (row.name, what, seen))
    return groups[found[0]]


def terminals(device, where):
    if device.model == "rppd":
        return [0, 1] if where == "ends" else []
    return {"ds": [0, 2], "g": [1]}.get(where, [])


def add_resistors(text, table=TABLE):
    """The netlist with each row's net moved onto its node and joined by its resistor."""
    lines, devices, ends, nets, names = parse(text)
    found = []
    for row in table:
        if row.node in nets:
            raise NetlistError("%s: node %s is already a net of the netlist" % (row.name, row.node))
        if ("r" + row.name).lower() in names:
            raise NetlistError("%s: instance R%s is already in the netlist" % (row.name, row.name))
        found.append(find(row, devices))

    # every device is found before any terminal moves, since two rows may share a device
    moved = set()
    added = []
    for row, indices in zip(table, found):
        count = 0
        for i in indices:
            device = devices[i]
            for k in terminals(device, row.where):
                if device.nets[k] == row.net:
                    if (i, k) in moved:
                        raise NetlistError("%s: terminal %d of %s is moved twice"
                                           % (row.name, k, device.name))
                    moved.add((i, k))
                    device.nets[k] = row.node
                    count += 1
        if count == 0:
            raise NetlistError("%s: %s is on none of the %s terminals"
                               % (row.name, row.net, row.where))
        nets.add(row.node)
        added.append("R%s %s %s %g tc1=%g ; %s" % (row.name, row.net, row.node, row.ohm, TC1,
                                                   row.geometry))
    out = []
    for i, (_, line) in enumerate(lines):
        if i == ends:
            out += added
        out.append(devices[i].text() if i in devices else line)
    return "\n".join(out) + "\n", len(added)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="extracted netlist with merged fingers")
    parser.add_argument("target", help="netlist written with the path resistors")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text = handle.read()
        result, count = add_resistors(text)
    except (OSError, NetlistError) as error:
        print("loop_resistors: %s: %s" % (args.source, error), file=sys.stderr)
        return 1
    header = ("* generated by layout/loop_resistors.py from %s: %d path resistors from its table\n"
              % (args.source, count))
    with open(args.target, "w") as handle:
        handle.write(header + result)
    print("loop_resistors: %d path resistors -> %s" % (count, args.target))
    return 0


if __name__ == "__main__":
    sys.exit(main())
