# Draws level_up from its netlist: run with klayout -zz -r layout/level_up.py -rd netlist=... -rd gds=...
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import fail, new_layout, read_netlist  # noqa: E402

# rows from top to bottom; each name takes one finger, "d:NAME" is a dummy shaped like NAME.
# The cross-coupled pair M5, M6 and the pull-downs M3, M4 stand in the middle of their rows
# between dummies, with the two output drivers mirrored outside them.
ROWS = [
    ["M8", "d:M5", "M5", "M6", "d:M6", "M10", "MC1", "M1"],
    ["M9", "d:M3", "M3", "M4", "d:M4", "M11", "M7", "MC2", "M2"],
]

TIE_REACH = 14.0
GAP = 0.6
WELL_GAP = 3.2
PITCH = 0.6
TRUNK_PITCH = 0.8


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


def main():
    ports, devices = read_netlist(netlist)
    if ports != ["VIN", "VDDL", "VSS", "IN", "OUT", "OUT_B"]:
        fail(f"ports {ports}, expected VIN VDDL VSS IN OUT OUT_B")
    layout, top, drawing = new_layout("level_up")
    rows = [Row(slots) for slots in slots_of(devices)]

    y = 0.0
    for row in rows:
        row.y = y - row.above
        y = row.y - row.below - 1.0
    tracks = {}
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
        if net not in spans:
            fail(f"{net} has no track")
        low, high = spans[net]
        if net in ports:
            high = top_y
        drawing.box("Metal3", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
        if net in ports:
            drawing.pin("Metal3", net, x - 0.15, high - 1.0, x + 0.15, high)

    layout.write(gds)
    print(f"level_up: {len(devices)} devices in {len(rows)} rows, {len(trunk_nets)} trunks, "
          f"box {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


main()
