# Draws ldo_inmux from its netlist: run with klayout -zz -r layout/ldo_inmux.py -rd netlist=... -rd gds=...
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import fail, new_layout, read_netlist, size, split  # noqa: E402

# MOS rows from top to bottom; each name takes one finger, "d:NAME" is a dummy shaped like NAME.
# The soft-start capacitor MC1 fills three rows of its own, with its well on VSS.
ROWS = [
    ["M5", "M6", "M4", "M3", "M2", "M1"],
    ["M13", "M7", "M9", "M11", "M8", "M10"],
] + [["MC1"] * 8] * 3

# resistor rows from top to bottom, a segment a column and a dummy at each end: the soft-start
# string in rppd, then the lock-out's divider and pull-up in rhigh
LOADS = [
    ("rppd", {"A": ("RTOP", "SOFT")}),
    ("rhigh", {"B": ("VIN", "DET"), "C": ("DET", "VSS"), "D": ("VIN", "UVD")}),
]
SEGMENT = 29.75
RES_GAP = 2.0
PIN, HEAD = 0.28, 0.43

TIE_REACH = 14.0
GAP = 0.6
WELL_GAP = 3.2
PITCH = 0.6
TRUNK_PITCH = 0.8


def track_order(nets):
    return sorted(nets)


# slots: one finger or tie, with pins (net, x, y, up or down, half width)
def mos_slot(kind, width, length, drain, gate, source, bulk, owner):
    return {
        "kind": kind, "w": width, "l": length, "bulk": bulk, "owner": owner,
        "span": length + 0.68, "top": width,
        "pins": [(source, 0.15, width, "up", 0.08), (drain, length + 0.53, width, "up", 0.08),
                 (gate, 0.34 + length / 2, -0.53, "down", 0.13)],
    }


def slots_of(devices):
    pools = {}
    for name, device in devices.items():
        drain, gate, source, bulk = device["nets"]
        width = device["w"] / device["ng"]
        pools[name] = [mos_slot(device["type"], width, device["l"], drain, gate, source, bulk, name)
                       for _ in range(device["ng"])]
    rows = []
    for names in ROWS:
        row = []
        for name in names:
            if name.startswith("d:"):
                like = devices[name[2:]]
                net = like["nets"][3]
                row.append(mos_slot(like["type"], like["w"] / like["ng"], like["l"], net, net, net, net, "dummy"))
            elif name not in pools or not pools[name]:
                fail(f"{name} is not in the netlist or has no finger left")
            else:
                row.append(pools[name].pop())
        rows.append(row)
    left = sorted(name for name, pool in pools.items() if pool)
    if left:
        fail(f"no place for {' '.join(left)}")
    return rows


def tie_slot(kind, net):
    return {"kind": "ntap" if kind == "pmos" else "ptap", "span": 1.0, "top": 1.0, "bulk": net,
            "pins": [(net, 0.5, 0.5, "up", 0.15)]}


# a tie at the start of every well and at least every TIE_REACH
def with_ties(slots):
    out, x_tie, x, previous = [], 0.0, 0.0, None
    for slot in slots:
        if slot["kind"] == "nmos" and slot["bulk"] != "VSS":
            fail(f"{slot['owner']}: an NMOS body must be VSS")
        if previous is None or previous["bulk"] != slot["bulk"] or x - x_tie > TIE_REACH:
            out.append(tie_slot(slot["kind"], slot["bulk"]))
            x_tie = x
        out.append(slot)
        x += slot["span"] + GAP
        previous = slot
    out.append(tie_slot(previous["kind"], previous["bulk"]))
    return out


class Row:
    def __init__(self, slots):
        self.slots = with_ties(slots)
        x = 0.0
        for i, slot in enumerate(self.slots):
            if i:
                before = self.slots[i - 1]
                in_well = {"pmos", "ntap"} & {slot["kind"], before["kind"]}
                x += WELL_GAP if in_well and slot["bulk"] != before["bulk"] else GAP
            slot["x"] = x
            x += slot["span"]
        self.width = x
        self.top = max(s["top"] for s in self.slots)
        self.up_nets = track_order({p[0] for s in self.slots for p in s["pins"] if p[3] == "up"})
        self.down_nets = track_order({p[0] for s in self.slots for p in s["pins"] if p[3] == "down"})
        self.above = self.top + 1.2 + PITCH * len(self.up_nets)
        self.below = 1.1 + PITCH * len(self.down_nets)

    def track_y(self, net, direction):
        if direction == "up":
            return self.y + self.top + 1.2 + PITCH * self.up_nets.index(net)
        return self.y - 1.4 - PITCH * self.down_nets.index(net)

    def draw(self, drawing, tracks):
        y0 = self.y
        drawing.box("ThickGateOx", -0.6, y0 - 1.0, self.width + 0.6, y0 + self.top + 0.7)
        for slot in self.slots:
            x = slot["x"]
            if slot["kind"] in ("nmos", "pmos"):
                drawing.hv_finger(slot["kind"], slot["w"], slot["l"], x, y0)
            else:
                drawing.pcell(slot["kind"] + "1", {"w": "1u", "l": "1u"}, x, y0)
            for net, px, py, direction, half in slot["pins"]:
                track = self.track_y(net, direction)
                drawing.box("Metal1", x + px - half, y0 + py, x + px + half, track)
                if direction == "down":
                    drawing.box("Metal1", x + px - 0.13, y0 + py - 0.13, x + px + 0.13, y0 + py + 0.13)
                drawing.via1(x + px, track)
                tracks.setdefault((net, track), []).append(x + px)

        # one NWell over each run of slots on one well net, one pSD over each run of PMOS fingers
        for kinds, layer, margin, extra in ((("pmos", "ntap"), "NWell", 0.62, 0.62), (("pmos",), "pSD", 0.18, 0.4)):
            run = []
            for slot in self.slots + [None]:
                if slot is not None and slot["kind"] in kinds and (not run or run[-1]["bulk"] == slot["bulk"]):
                    run.append(slot)
                    continue
                if run:
                    top = self.top if layer == "NWell" else max(s["w"] for s in run)
                    drawing.box(layer, run[0]["x"] - margin, y0 - extra, run[-1]["x"] + run[-1]["span"] + margin,
                                y0 + top + extra)
                run = [slot] if slot is not None and slot["kind"] in kinds else []



# the units from `start` to `end`, in order along the string, and the units left over
def string(resistors, start, end, chain=()):
    net = chain[-1][2] if chain else start
    if net == end:
        used = {device["name"] for device, _, _ in chain}
        return list(chain), {n: d for n, d in resistors.items() if n not in used}
    used = {device["name"] for device, _, _ in chain}
    for device in resistors.values():
        if device["name"] in used or net not in device["nets"][:2]:
            continue
        plus, minus = device["nets"][:2]
        found = string(resistors, start, end, chain + ((device, net, minus if net == plus else plus),))
        if found:
            return found
    if chain:
        return None
    fail(f"no string from {start} to {end}")


# tracks of one side of the resistor row: nets whose spans do not overlap share a level
def levels(spans):
    level, rows = {}, []
    for net in sorted(spans, key=lambda n: spans[n][0]):
        low, high = spans[net]
        for i, row in enumerate(rows):
            if all(high + 1.0 < a or low - 1.0 > b for a, b in row):
                row.append((low, high))
                level[net] = i
                break
        else:
            rows.append([(low, high)])
            level[net] = len(rows) - 1
    return level, len(rows)


def draw_loads(drawing, strings, resistors, leaving, y_top, tracks):
    segments, model, width = {}, None, None
    left = dict(resistors)
    for role, (start, end) in strings.items():
        chain, left = string(left, start, end)
        segments[role] = []
        for device, a, b in chain:
            count = split(device["l"], round(device["l"] / SEGMENT))
            nodes = [a] + [f"{device['name']}_{i}" for i in range(1, count)] + [b]
            segments[role] += [(nodes[i], nodes[i + 1], device["l"] / count) for i in range(count)]
            model, width = device["model"], device["w"]
    if left:
        fail(f"{' '.join(left)} is not in the string")
    lengths = {s[2] for role in segments for s in segments[role]}
    if len(lengths) != 1:
        fail(f"the segments differ: {sorted(lengths)}")
    length = lengths.pop()

    pattern = "".join(role * len(segments[role]) for role in strings)
    columns = [None] + [segments[role].pop(0) + (role,) for role in pattern] + [None]
    pitch = width + RES_GAP

    # even segments of a string run upwards, odd ones downwards, so each link is one track
    pins, step = [], {role: 0 for role in strings}
    for index, column in enumerate(columns):
        if column is None:
            pins += [("VSS", index, "top"), ("VSS", index, "bottom")]
            continue
        a, b, _, role = column
        upward = step[role] % 2 == 0
        step[role] += 1
        pins += [(b if upward else a, index, "top"), (a if upward else b, index, "bottom")]
    spans = {"top": {}, "bottom": {}}
    for net, index, side in pins:
        x = index * pitch + width / 2
        low, high = spans[side].get(net, (x, x))
        spans[side][net] = (min(low, x), max(high, x))
    # nets that leave the row run left to their trunks, so their tracks start at the left edge
    for side in spans:
        for net, (low, high) in spans[side].items():
            if net in leaving:
                spans[side][net] = (-RES_GAP - 1.0, high)
    track_levels = {side: levels(spans[side]) for side in spans}
    height = track_levels["top"][1] * PITCH + 1.6
    body_y = y_top - height - length

    def track_y(net, side):
        level = track_levels[side][0][net]
        if side == "top":
            return body_y + length + HEAD + 1.0 + PITCH * level
        return body_y - HEAD - 1.0 - PITCH * level

    for index in range(len(columns)):
        drawing.pcell(model, {"w": size(width), "l": size(length), "b": "0"}, index * pitch, body_y)
    for net, index, side in pins:
        x = index * pitch + width / 2
        pin_y = body_y + length + PIN if side == "top" else body_y - PIN
        y = track_y(net, side)
        drawing.box("Metal1", x - 0.15, min(pin_y, y), x + 0.15, max(pin_y, y))
        drawing.via1(x, y)
        tracks.setdefault((net, y), []).append(x)

    # substrate ties beside the end dummies, on the VSS tracks
    right = (len(columns) - 1) * pitch + width
    for x in (-RES_GAP - 1.0, right + RES_GAP):
        drawing.pcell("ptap1", {"w": "1u", "l": size(length)}, x, body_y)
        for side in ("top", "bottom"):
            y = track_y("VSS", side)
            drawing.box("Metal1", x + 0.35, min(y, body_y + length / 2), x + 0.65, max(y, body_y + length / 2))
            drawing.via1(x + 0.5, y)
            tracks.setdefault(("VSS", y), []).append(x + 0.5)
    return body_y - HEAD - 1.0 - PITCH * track_levels["bottom"][1] - 1.0


def main():
    ports, devices = read_netlist(netlist)
    if ports != ["VREF", "FB", "INP", "INN", "TRIMH", "TRIMH_B", "VIN", "VSS"]:
        fail(f"ports {ports}, expected VREF FB INP INN TRIMH TRIMH_B VIN VSS")
    layout, top, drawing = new_layout("ldo_inmux")
    transistors = {n: d for n, d in devices.items() if d["type"] in ("nmos", "pmos")}
    resistors = {n: d for n, d in devices.items() if d["type"] == "res"}
    if len(transistors) + len(resistors) != len(devices):
        fail("ldo_inmux holds only transistors and resistors")

    tracks = {}
    leaving = set(ports) | {net for d in transistors.values() for net in d["nets"]}
    if {d["model"] for d in resistors.values()} - {model for model, _ in LOADS}:
        fail("a resistor model has no row")
    y = 0.0
    for model, strings in LOADS:
        y = draw_loads(drawing, strings, {n: d for n, d in resistors.items() if d["model"] == model},
                       leaving, y, tracks)
    rows = [Row(slots) for slots in slots_of(transistors)]
    for row in rows:
        row.y = y - row.above
        y = row.y - row.below - 1.0
    for row in rows:
        row.draw(drawing, tracks)

    # Metal3 trunks left of the rows, ports first in their order
    count = {}
    for net, _ in tracks:
        count[net] = count.get(net, 0) + 1
    trunk_nets = ports + sorted(n for n in count if n not in ports and count[n] > 1)
    trunk_x = {net: -2.0 - TRUNK_PITCH * i for i, net in enumerate(trunk_nets)}
    top_y = 2.0
    spans = {}
    for (net, track), xs in tracks.items():
        left, right = min(xs), max(xs)
        if net in trunk_x:
            left = min(left, trunk_x[net])
            drawing.via2(trunk_x[net], track)
            low, high = spans.get(net, (track, track))
            spans[net] = (min(low, track), max(high, track))
        drawing.box("Metal2", left - 0.2, track - 0.15, right + 0.2, track + 0.15)
    for net, x in trunk_x.items():
        # a port that no device uses, such as VIN, is a labelled stub
        low, high = spans.get(net, (top_y - 2.0, top_y))
        if net in ports:
            high = top_y
        drawing.box("Metal3", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
        if net in ports:
            drawing.pin("Metal3", net, x - 0.15, high - 1.0, x + 0.15, high)

    layout.write(gds)
    print(f"ldo_inmux: {len(devices)} devices, {len(trunk_nets)} trunks, "
          f"box {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


main()
