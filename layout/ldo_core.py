# Draws ldo_core from its netlist: run with klayout -zz -r layout/ldo_core.py -rd netlist=... -rd gds=...
import fnmatch
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import fail, new_layout, on_grid, read_netlist, size, split  # noqa: E402

# placement table: device name (glob) -> row and role
PLACEMENT = [
    ("MT*", "load", None),
    ("ML*", "load", None),
    ("MIP", "pair", "A"),
    ("MIN", "pair", "B"),
    ("MCP", "pmos", None),
    ("MW*", "pmos", None),
    ("MIV*P", "pmos", None),
    ("MMA", "mirror", "A"),
    ("MMB", "mirror", "B"),
    ("MS2", "mirror", "S"),
    ("MS2S", "switch", None),
    ("MC", "switch", None),
    ("MCD", "switch", None),
    ("MXH", "switch", None),
    ("MXT", "switch", None),
    ("MCL", "pmos", None),
    ("MCN", "switch", None),
    ("MEQ*", "switch", None),
    ("MIV*N", "switch", None),
    ("MCB", "switch", None),
    ("MU*", "dac", None),
    ("MSW*", "dac", None),
    ("RZ", "res", None),
    ("CC", "cap", None),
]

# rows from top to bottom, with their arrangement
ROWS = [
    ("load", "line"),
    ("pair", "centroid"),
    ("pmos", "line"),
    ("mirror", "interleave"),
    ("switch", "line"),
    ("dac", "dac"),
    ("res", "line"),
]

MIRROR = ("N1", "NA")
DAC_CELLS_PER_ROW = 8
TIE_REACH = 14.0
GAP = 0.6
WELL_GAP = 3.2
PITCH = 0.6
TRUNK_PITCH = 0.8
RES_GAP = 2.0
# longest straight piece of each resistor, so a meander stays as tall as the rows beside it;
# rsil pieces are longer because every piece adds two contact ends
RES_SEGMENT = {"rppd": 36.0, "rsil": 66.0}
# pin centre below the body and above its far end, and the top of the drawing, for each PCell
RES_ENDS = {"rppd": (0.28, 0.43), "rsil": (0.2, 0.53)}
MIM_MAX_AREA = 5625.0
MIM_GAP = 1.2


def place(devices):
    rows = {name: [] for name, _ in ROWS}
    rows["cap"] = []
    placed = set()
    for pattern, row, role in PLACEMENT:
        names = [n for n in devices if fnmatch.fnmatchcase(n, pattern)]
        if not names:
            fail(f"placement {pattern} matches no device in the netlist")
        for name in names:
            if name in placed:
                continue
            placed.add(name)
            rows[row].append((devices[name], role))
    missing = sorted(set(devices) - placed)
    if missing:
        fail(f"no place for {' '.join(missing)}")
    return rows


# slots: one finger, tie or resistor, with pins (net, x, y, up or down)
def mos_slot(kind, width, length, drain, gate, source, bulk, owner):
    right = 0.15 + length + 0.38
    return {
        "kind": kind, "w": width, "l": length, "bulk": bulk, "owner": owner,
        "span": length + 0.68, "top": width,
        "pins": [(source, 0.15, width, "up", 0.08), (drain, right, width, "up", 0.08),
                 (gate, 0.34 + length / 2, -0.53, "down", 0.13)],
    }


def fingers(device):
    drain, gate, source, bulk = device["nets"]
    width = device["w"] / device["ng"]
    return [mos_slot(device["type"], width, device["l"], drain, gate, source, bulk, device["name"])
            for _ in range(device["ng"])]


def dummy(like):
    net = like["bulk"]
    return mos_slot(like["kind"], like["w"], like["l"], net, net, net, net, "dummy")


def palindrome(counts):
    odd = [k for k, n in counts.items() if n % 2]
    if len(odd) > 1:
        fail(f"cannot interleave {counts} symmetrically")
    half = {k: n // 2 for k, n in counts.items()}
    total = sum(half.values())
    spread = sorted(((i + 0.5) * total / n, order, k)
                    for order, (k, n) in enumerate(half.items()) for i in range(n))
    left = [k for _, _, k in spread]
    return left + odd + left[::-1]


def arrange(row, style, members):
    if style == "line":
        slots = []
        for device, _ in members:
            if device["type"] == "res":
                slots += res_slots(device)
            else:
                slots += fingers(device)
        return [slots]
    if style == "interleave":
        pools = {role: fingers(device) for device, role in members}
        order = palindrome({role: len(pool) for role, pool in pools.items()})
        slots = [pools[role].pop() for role in order]
        return [[dummy(slots[0])] + slots + [dummy(slots[-1])]]
    if style == "centroid":
        roles = {role: fingers(device) for device, role in members}
        if sorted(roles) != ["A", "B"] or len(roles["A"]) != len(roles["B"]) or len(roles["A"]) % 4:
            fail(f"row {row}: a common centroid needs two devices of 4n fingers")
        quarter = len(roles["A"]) // 4
        lines = []
        for pattern in ("ABBA" * quarter, "BAAB" * quarter):
            slots = [roles[role].pop() for role in pattern]
            lines.append([dummy(slots[0])] + slots + [dummy(slots[-1])])
        return lines
    if style == "dac":
        return dac_rows(row, [device for device, _ in members])
    fail(f"row {row}: unknown style {style}")


def dac_rows(row, members):
    drains = {}
    for device in members:
        drains.setdefault(device["nets"][0], []).append(device)
    cells = []
    for unit in members:
        source = unit["nets"][2]
        switches = [d for d in drains.get(source, []) if d is not unit]
        if not switches:
            continue
        if len(switches) != 1:
            fail(f"{unit['name']}: more than one switch on {source}")
        cells.append((unit, switches[0]))
    pools = {}
    for unit, switch in cells:
        pools.setdefault(switch["name"], fingers(switch))
    used = {name for unit, switch in cells for name in (unit["name"], switch["name"])}
    stray = [d["name"] for d in members if d["name"] not in used]
    if stray:
        fail(f"row {row}: {' '.join(stray)} is neither a unit nor its switch")
    lines, unit_slot = [], None
    for unit, switch in cells:
        if not pools[switch["name"]]:
            fail(f"{switch['name']} has fewer fingers than units")
        unit_slot = fingers(unit)[0]
        pair = [unit_slot, pools[switch["name"]].pop()]
        if not lines or len(lines[-1]) == 2 * DAC_CELLS_PER_ROW:
            lines.append([])
        lines[-1] += pair
    left = [name for name, pool in pools.items() if pool]
    if left:
        fail(f"{' '.join(left)} has more fingers than units")
    lines = [[dummy(unit_slot)] + line + [dummy(unit_slot)] for line in lines]
    return [[dummy(s) for s in lines[0]]] + lines + [[dummy(s) for s in lines[-1]]]


# LVS merges series rppd of one width, so a long resistor is drawn as a meander of equal segments
def res_slots(device):
    model = device["model"]
    count = split(device["l"], math.ceil(device["l"] / RES_SEGMENT[model]))
    pin, top = RES_ENDS[model]
    length = device["l"] / count
    plus, minus = device["nets"][:2]
    nodes = [plus] + [f"{device['name']}_{i}" for i in range(1, count)] + [minus]
    slots = []
    for i in range(count):
        lower, upper = (nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i])
        slots.append({
            "kind": "res", "model": model, "w": device["w"], "l": length, "span": device["w"],
            "top": length + top, "bulk": None,
            "pins": [(upper, device["w"] / 2, length + pin, "up", 0.15),
                     (lower, device["w"] / 2, -pin, "down", 0.15)],
        })
    return slots


def tie_slot(kind, net):
    return {"kind": "ntap" if kind == "pmos" else "ptap", "span": 1.0, "top": 1.0, "bulk": net,
            "pins": [(net, 0.5, 0.5, "up", 0.15)]}


# a well or substrate tie at the start of every well and at least every TIE_REACH
def with_ties(slots):
    out, x_tie, x, previous = [], None, 0.0, None
    for slot in slots:
        kind = slot["kind"]
        if kind not in ("nmos", "pmos"):
            out.append(slot)
            continue
        new_well = previous is None or previous["bulk"] != slot["bulk"]
        if kind == "nmos" and slot["bulk"] != "VSS":
            fail(f"{slot['owner']}: an NMOS body must be VSS")
        if new_well or x - x_tie > TIE_REACH:
            out.append(tie_slot(kind, slot["bulk"]))
            x_tie = x
        out.append(slot)
        x += slot["span"] + GAP
        previous = slot
    if previous is not None:
        out.append(tie_slot(previous["kind"], previous["bulk"]))
    return out


# N1 and NA take the outer tracks of a row, and VSS runs between their trunks, because every
# femtofarad from N1 to NA slows the differential settling that the trim search waits for
def track_order(nets):
    order = sorted(nets, key=lambda net: (net == MIRROR[1], net != MIRROR[0], net))
    if order[0] == MIRROR[0] and len(order) > 1:
        order.insert(1, None)
    if order[-1] == MIRROR[1] and len(order) > 2:
        order.insert(-1, None)
    return order


# rows
class Row:
    def __init__(self, slots):
        self.slots = with_ties(slots)
        x = 0.0
        for i, slot in enumerate(self.slots):
            if i:
                before = self.slots[i - 1]
                in_well = {"pmos", "ntap"} & {slot["kind"], before["kind"]}
                if "res" in (slot["kind"], before["kind"]):
                    x += RES_GAP
                elif in_well and slot["bulk"] != before["bulk"]:
                    x += WELL_GAP
                else:
                    x += GAP
            slot["x"] = x
            x += slot["span"]
        self.width = x
        self.top = max(s["top"] for s in self.slots)
        self.up_nets = track_order({p[0] for s in self.slots for p in s["pins"] if p[3] == "up"})
        self.down_nets = track_order({p[0] for s in self.slots for p in s["pins"] if p[3] == "down"})
        self.above = self.top + 1.2 + PITCH * len(self.up_nets)
        self.below = 1.1 + PITCH * len(self.down_nets) if self.down_nets else 0.6

    def track_y(self, net, direction):
        if direction == "up":
            return self.y + self.top + 1.2 + PITCH * self.up_nets.index(net)
        return self.y - 1.4 - PITCH * self.down_nets.index(net)

    def draw(self, drawing, tracks):
        y0 = self.y
        if any(s["kind"] != "res" for s in self.slots):
            drawing.box("ThickGateOx", -0.6, y0 - 1.0, self.width + 0.6, y0 + self.top + 0.7)
        for slot in self.slots:
            x = slot["x"]
            kind = slot["kind"]
            if kind in ("nmos", "pmos"):
                drawing.pcell(kind + "HV", {"w": size(slot["w"]), "l": size(slot["l"]), "ng": "1"}, x, y0)
                gate_x = x + 0.34 + slot["l"] / 2
                drawing.box("GatPoly", x + 0.34, y0 - 0.75, x + 0.34 + slot["l"], y0 - 0.18)
                drawing.box("Cont", gate_x - 0.08, y0 - 0.61, gate_x + 0.08, y0 - 0.45)
            elif kind in ("ntap", "ptap"):
                drawing.pcell(kind + "1", {"w": "1u", "l": "1u"}, x, y0)
            elif kind == "res":
                drawing.pcell(slot["model"], {"w": size(slot["w"]), "l": size(slot["l"]), "b": "0"}, x, y0)
            for net, px, py, direction, half in slot["pins"]:
                track = self.track_y(net, direction)
                drawing.box("Metal1", x + px - half, y0 + py, x + px + half, track)
                if direction == "down":
                    drawing.box("Metal1", x + px - 0.13, y0 + py - 0.13, x + px + 0.13, y0 + py + 0.13)
                drawing.via1(x + px, track)
                tracks.setdefault((net, track, "Metal2"), []).append(x + px)
        wells, previous = [], None
        for slot in self.slots:
            if slot["kind"] in ("pmos", "ntap"):
                if previous in ("pmos", "ntap") and wells[-1][0] == slot["bulk"]:
                    wells[-1][2] = slot["x"] + slot["span"]
                else:
                    wells.append([slot["bulk"], slot["x"], slot["x"] + slot["span"]])
            previous = slot["kind"]
        for _, x1, x2 in wells:
            drawing.box("NWell", x1 - 0.62, y0 - 0.62, x2 + 0.62, y0 + self.top + 0.62)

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


def draw_caps(drawing, caps, x0, y_top, tracks):
    """Stacks the MIM capacitors downwards and brings both plates out to Metal4 lines below each."""
    y_next = y_top
    for device in caps:
        top_net, bottom_net = device["nets"]

        # MIM.g allows 5625 um2 a device, so a large capacitor becomes an n x n array of equal units
        n = math.ceil(math.sqrt(device["w"] * device["l"] / MIM_MAX_AREA))
        while not (on_grid(device["w"] / n) and on_grid(device["l"] / n)):
            n += 1
        unit_w, unit_l = device["w"] / n, device["l"] / n
        width = n * unit_w + (n - 1) * MIM_GAP
        height = n * unit_l + (n - 1) * MIM_GAP
        x, y0 = x0, y_next - 0.6 - height
        for i in range(n):
            for j in range(n):
                drawing.pcell("cmim", {"w": size(unit_w), "l": size(unit_l)},
                              x + i * (unit_w + MIM_GAP), y0 + j * (unit_l + MIM_GAP))
        drawing.box("Metal5", x - 0.6, y0 - 0.6, x + width + 0.6, y0 + height + 0.6)
        drawing.box("TopMetal1", x - 0.04, y0 - 0.04, x + width + 0.04, y0 + height + 0.04)

        # bottom plate tab on Metal5
        drawing.box("Metal5", x + 4, y0 - 6, x + 12, y0)
        drawing.via_array("Via4", "Metal4", None, x + 4, y0 - 6, x + 12, y0 - 3, 0.19, 0.3, 0.1)

        # top plate tab on TopMetal1 down to a Metal5 island
        drawing.box("TopMetal1", x + 20, y0 - 6, x + 29, y0 + 2)
        drawing.box("Metal5", x + 20, y0 - 6, x + 29, y0 - 2)
        drawing.via_array("TopVia1", None, None, x + 20, y0 - 6, x + 29, y0 - 2, 0.42, 0.42, 0.5)
        drawing.via_array("Via4", "Metal4", None, x + 20, y0 - 6, x + 29, y0 - 3, 0.19, 0.3, 0.1)

        for i, (net, stub_x) in enumerate(((bottom_net, x + 8), (top_net, x + 24.5))):
            line_y = y0 - 8 - 2 * i
            drawing.box("Metal4", stub_x - 1, line_y - 0.15, stub_x + 1, y0 - 3)
            tracks.setdefault((net, line_y, "Metal4"), []).append(stub_x)
        y_next = y0 - 14


def main():
    ports, devices = read_netlist(netlist)
    members = place(devices)
    layout, top, drawing = new_layout("ldo_core")

    rows = []
    for name, style in ROWS:
        for slots in arrange(name, style, members[name]):
            rows.append(Row(slots))

    # stack the rows downwards
    y = 0.0
    for row in rows:
        row.y = y - row.above
        y = row.y - row.below - 1.0
    tracks = {}
    for row in rows:
        row.draw(drawing, tracks)
    draw_caps(drawing, [device for device, _ in members["cap"]], max(row.width for row in rows) + 10, 0.0, tracks)

    # trunks on Metal3, left of the rows
    count = {}
    for net, _, _ in tracks:
        count[net] = count.get(net, 0) + 1
    first = [MIRROR[0], None, "VSS", None, MIRROR[1], None]
    trunk_nets = first + [p for p in ports if p not in first] + \
        sorted(n for n in count if n not in ports and count[n] > 1)
    trunk_x = {net: -2.0 - TRUNK_PITCH * i for i, net in enumerate(trunk_nets) if net}
    top_y = 2.0
    spans = {}
    for (net, track, layer), xs in tracks.items():
        left, right = min(xs), max(xs)
        if net in trunk_x:
            left = min(left, trunk_x[net])
            (drawing.via3 if layer == "Metal4" else drawing.via2)(trunk_x[net], track)
            low, high = spans.get(net, (track, track))
            spans[net] = (min(low, track), max(high, track))
        drawing.box(layer, left - 0.2, track - 0.15, right + 0.2, track + 0.15)
    for net, x in trunk_x.items():
        low, high = spans.get(net, (top_y - 2.0, top_y))
        if net in ports:
            high = top_y
        drawing.box("Metal3", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
        if net in ports:
            drawing.box("Metal3.pin", x - 0.15, high - 1.0, x + 0.15, high)
            drawing.text("Metal3.pin", net, x, high - 0.5)
            drawing.text("Metal3.text", net, x, high - 0.5)

    layout.write(gds)
    print(f"ldo_core: {len(devices)} devices in {len(rows)} rows, {len(trunk_nets)} trunks, "
          f"box {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


main()
