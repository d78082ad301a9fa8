# Draws ldo_bias from its netlist: run with klayout -zz -r layout/ldo_bias.py -rd netlist=... -rd gds=...
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import fail, new_layout, read_netlist, size  # noqa: E402

# Rows from top to bottom, each a pattern of fingers. A device's width is shared evenly among its
# fingers in the pattern, and "-" is a dummy of its neighbour's size, tied to the row's bulk.
# MPNB sits between the MPI fingers, MNB between MNF1 and MNF2 and MNSM between the MNS fingers.
# MPB stays one 16 um finger, the geometry of the tail units in ldo_core that mirror it.
ROWS = [
    ["-", "MPI", "MPI", "MPNB", "MPI", "MPI", "-"],
    ["-", "MPB", "MPT", "-"],
    ["-", "MNF1", "MNB", "MNF2", "-"],
    ["-"] + ["MNS"] * 6 + ["MNSM"] + ["MNS"] * 6 + ["-"],
    ["-"] + ["MNT"] * 8 + ["-"],
]

TIE_REACH = 14.0
GAP = 0.6
PITCH = 0.6
TRUNK_PITCH = 0.8


def mos_slot(kind, width, length, nets, owner):
    drain, gate, source, bulk = nets
    right = 0.15 + length + 0.38
    return {
        "kind": kind, "w": width, "l": length, "bulk": bulk, "owner": owner, "span": length + 0.68,
        "pins": [(source, 0.15, width, "up", 0.08), (drain, right, width, "up", 0.08),
                 (gate, 0.34 + length / 2, -0.53, "down", 0.13)],
    }


def tie_slot(kind, net):
    return {"kind": "ntap" if kind == "pmos" else "ptap", "span": 1.0, "w": 1.0, "bulk": net,
            "pins": [(net, 0.5, 0.5, "up", 0.15)]}


def fingers(pattern, devices):
    counts = {}
    for name in pattern:
        counts[name] = counts.get(name, 0) + 1
    slots = []
    for index, name in enumerate(pattern):
        if name == "-":
            slots.append(None)
            continue
        if name not in devices:
            fail(f"{name} is in the placement but not in the netlist")
        device = devices[name]
        if counts[name] % device["ng"]:
            fail(f"{name}: {counts[name]} fingers do not split its {device['ng']} gates")
        slots.append(mos_slot(device["type"], device["w"] / counts[name], device["l"], device["nets"], name))
    for index, slot in enumerate(slots):
        if slot is None:
            like = slots[index + 1] if index + 1 < len(slots) and slots[index + 1] else slots[index - 1]
            net = like["bulk"]
            slots[index] = mos_slot(like["kind"], like["w"], like["l"], [net] * 4, "dummy")
    return slots


# a tie at each end of the row, and ties between them at even spacing where the row is longer
# than twice TIE_REACH, so a short mirror row keeps its pattern whole
def with_ties(slots):
    kind, bulk = slots[0]["kind"], slots[0]["bulk"]
    if any(s["bulk"] != bulk for s in slots):
        fail("a row must share one bulk")
    total = sum(s["span"] + GAP for s in slots)
    count = max(0, math.ceil(total / (2 * TIE_REACH)) - 1)
    marks = [total * (i + 1) / (count + 1) for i in range(count)]
    out, x = [tie_slot(kind, bulk)], 0.0
    for slot in slots:
        if marks and x + (slot["span"] + GAP) / 2 > marks[0]:
            out.append(tie_slot(kind, bulk))
            marks.pop(0)
        out.append(slot)
        x += slot["span"] + GAP
    out.append(tie_slot(kind, bulk))
    return out


class Row:
    def __init__(self, slots):
        self.slots = with_ties(slots)
        x = 0.0
        for slot in self.slots:
            slot["x"] = x
            x += slot["span"] + GAP
        self.width = x - GAP
        self.top = max(s["w"] for s in self.slots)
        self.up_nets = sorted({p[0] for s in self.slots for p in s["pins"] if p[3] == "up"})
        self.down_nets = sorted({p[0] for s in self.slots for p in s["pins"] if p[3] == "down"})
        self.above = self.top + 1.2 + PITCH * len(self.up_nets)
        self.below = 1.1 + PITCH * len(self.down_nets)

    def track_y(self, net, direction):
        if direction == "up":
            return self.y + self.top + 1.2 + PITCH * self.up_nets.index(net)
        return self.y - 1.4 - PITCH * self.down_nets.index(net)

    def draw(self, drawing, tracks):
        y0 = self.y
        kind = self.slots[1]["kind"]
        drawing.box("ThickGateOx", -0.6, y0 - 1.0, self.width + 0.6, y0 + self.top + 0.7)
        for slot in self.slots:
            x = slot["x"]
            if slot["kind"] in ("nmos", "pmos"):
                drawing.pcell(slot["kind"] + "HV", {"w": size(slot["w"]), "l": size(slot["l"]), "ng": "1"}, x, y0)
                drawing.box("GatPoly", x + 0.34, y0 - 0.75, x + 0.34 + slot["l"], y0 - 0.18)
                gate_x = x + 0.34 + slot["l"] / 2
                drawing.box("Cont", gate_x - 0.08, y0 - 0.61, gate_x + 0.08, y0 - 0.45)
            else:
                drawing.pcell(slot["kind"] + "1", {"w": "1u", "l": "1u"}, x, y0)
            for net, px, py, direction, half in slot["pins"]:
                track = self.track_y(net, direction)
                drawing.box("Metal1", x + px - half, y0 + py, x + px + half, track)
                if direction == "down":
                    drawing.box("Metal1", x + px - 0.13, y0 + py - 0.13, x + px + 0.13, y0 + py + 0.13)
                drawing.via1(x + px, track)
                tracks.setdefault((net, track), []).append(x + px)
        if kind == "pmos":
            drawing.box("NWell", -0.62, y0 - 0.62, self.width + 0.62, y0 + self.top + 0.62)

            # one pSD over each run of PMOS fingers, so no narrow pSD gap is left between them
            run = []
            for slot in self.slots + [None]:
                if slot is not None and slot["kind"] == "pmos":
                    run.append(slot)
                    continue
                if run:
                    drawing.box("pSD", run[0]["x"] - 0.18, y0 - 0.4, run[-1]["x"] + run[-1]["span"] + 0.18,
                                y0 + max(s["w"] for s in run) + 0.4)
                run = []


def main():
    ports, devices = read_netlist(netlist)
    placed = {name for pattern in ROWS for name in pattern if name != "-"}
    missing = sorted(set(devices) - placed)
    if missing:
        fail(f"no place for {' '.join(missing)}")
    layout, top, drawing = new_layout("ldo_bias")

    rows = [Row(fingers(pattern, devices)) for pattern in ROWS]
    y = 0.0
    for row in rows:
        row.y = y - row.above
        y = row.y - row.below - 1.0
    tracks = {}
    for row in rows:
        row.draw(drawing, tracks)

    # trunks on Metal3, left of the rows, one for each port and each net on more than one track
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
            left = trunk_x[net]
            drawing.via2(trunk_x[net], track)
            low, high = spans.get(net, (track, track))
            spans[net] = (min(low, track), max(high, track))
        drawing.box("Metal2", left - 0.2, track - 0.15, right + 0.2, track + 0.15)
    for net, x in trunk_x.items():
        if net not in spans:
            fail(f"port {net} has no device")
        low, high = spans[net]
        if net in ports:
            high = top_y
        drawing.box("Metal3", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
        if net in ports:
            drawing.pin("Metal3", net, x - 0.15, high - 1.0, x + 0.15, high)

    layout.write(gds)
    print(f"ldo_bias: {len(devices)} devices in {len(rows)} rows, {len(trunk_nets)} trunks, "
          f"box {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


main()
