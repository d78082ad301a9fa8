# Draws ldo_divider from its netlist: run with klayout -zz -r layout/ldo_divider.py -rd netlist=... -rd gds=...
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import fail, new_layout, read_netlist, size  # noqa: E402

COLUMN_GAP = 2.0
TAP_GAP = 2.0
PITCH = 0.6
TRACK_CLEAR = 1.0
# pin centre beyond each end of the body, and the poly head's length, of an rppd PCell
PIN, HEAD = 0.28, 0.43


# the units from `start` to `end`, in order along the string
def string(resistors, start, end):
    chain, net, left = [], start, dict(resistors)
    while net != end:
        step = [d for d in left.values() if net in d["nets"][:2]]
        if len(step) != 1:
            fail(f"the string from {start} to {end} branches or stops at {net}")
        device = step[0]
        del left[device["name"]]
        plus, minus = device["nets"][:2]
        chain.append((device, net, minus if net == plus else plus))
        net = chain[-1][2]
    return chain


# upper units as A, lower as B, spread evenly over each half and mirrored, so both centroids
# fall on the middle of the row
def pattern(upper, lower):
    if upper % 2 or lower % 2:
        fail(f"{upper} upper and {lower} lower units cannot be mirrored")
    spread = sorted([((i + 0.5) / (upper // 2), "A") for i in range(upper // 2)] +
                    [((i + 0.5) / (lower // 2), "B") for i in range(lower // 2)])
    left = [role for _, role in spread]
    return left + left[::-1]


# tracks of one side: FB alone nearest the row to keep it short, VOUT and VSS outermost, and
# nets whose spans do not overlap share a level between them
def levels(spans):
    level, rows = {}, []
    if "FB" in spans:
        level["FB"] = 0
        rows.append([])
    for net in sorted((n for n in spans if n not in ("FB", "VOUT", "VSS")), key=lambda n: spans[n][0]):
        low, high = spans[net]
        for i, row in enumerate(rows):
            if i > 0 or "FB" not in spans:
                if all(high + 1.0 < a or low - 1.0 > b for a, b in row):
                    row.append((low, high))
                    level[net] = i
                    break
        else:
            rows.append([(low, high)])
            level[net] = len(rows) - 1
    for net in ("VOUT", "VSS"):
        if net in spans:
            level[net] = len(rows)
            rows.append([])
    return level


def main():
    ports, devices = read_netlist(netlist)
    if ports != ["VOUT", "FB", "VSS"]:
        fail(f"ports {ports}, expected VOUT FB VSS")
    resistors = {n: d for n, d in devices.items() if d["type"] == "res"}
    caps = [d for d in devices.values() if d["type"] == "cap"]
    if len(caps) != 1 or caps[0]["nets"] != ["VOUT", "FB"]:
        fail("expected one cap_cmim from VOUT (top plate) to FB")
    upper = string(resistors, "VOUT", "FB")
    used = {device["name"] for device, _, _ in upper}
    lower = string({n: d for n, d in resistors.items() if n not in used}, "FB", "VSS")
    if len(upper) + len(lower) != len(resistors):
        fail("some resistors are not in the string")
    shapes = {(d["model"], d["w"], d["l"]) for d, _, _ in upper + lower}
    if len(shapes) != 1:
        fail(f"the units differ: {sorted(shapes)}")
    model, width, length = shapes.pop()

    # columns: a dummy at each end, then the mirrored pattern; the upper string runs left to right
    # and the lower one back from the right, so FB joins two neighbours
    roles = pattern(len(upper), len(lower))
    queues = {"A": list(upper), "B": list(lower)}
    columns = [None] * len(roles)
    for index, role in enumerate(roles):
        if role == "A":
            columns[index] = queues["A"].pop(0)
    for index in reversed(range(len(roles))):
        if roles[index] == "B":
            columns[index] = queues["B"].pop(0)
    columns = [None] + columns + [None]
    pitch = width + COLUMN_GAP

    # each unit's far and near ends alternate between top and bottom along its string
    pins = []
    for string_units in (upper, lower):
        for step, (device, start, end) in enumerate(string_units):
            index = next(i for i, c in enumerate(columns) if c is not None and c[0] is device)
            top, bottom = (start, end) if step % 2 == 0 else (end, start)
            pins += [(top, index, "top"), (bottom, index, "bottom")]
    for index in (0, len(columns) - 1):
        pins += [("VSS", index, "top"), ("VSS", index, "bottom")]

    layout, top_cell, drawing = new_layout("ldo_divider")
    right = (len(columns) - 1) * pitch + width
    tap_left = -TAP_GAP - 1.0
    tap_right = right + TAP_GAP
    riser_vss = tap_left - 1.5
    cap_side = caps[0]["w"]
    cap_x = right - cap_side - 4.0
    riser_vout = tap_right + 2.5

    spans = {"top": {}, "bottom": {}}
    for net, index, side in pins:
        x = index * pitch + width / 2
        low, high = spans[side].get(net, (x, x))
        spans[side][net] = (min(low, x), max(high, x))
    for side in spans:
        low, high = spans[side]["VSS"]
        spans[side]["VSS"] = (riser_vss, max(high, tap_right + 0.5))
    low, high = spans["top"]["VOUT"]
    spans["top"]["VOUT"] = (low, riser_vout)
    track_levels = {side: levels(spans[side]) for side in spans}

    def track_y(net, side):
        level = track_levels[side][net]
        if side == "top":
            return length + HEAD + TRACK_CLEAR + PITCH * level
        return -HEAD - TRACK_CLEAR - PITCH * level

    # resistors, dummies and taps
    for index in range(len(columns)):
        drawing.pcell(model, {"w": size(width), "l": size(length), "b": "0"}, index * pitch, 0.0)
    for x in (tap_left, tap_right):
        drawing.pcell("ptap1", {"w": "1u", "l": size(length)}, x, 0.0)

    # end strips out to Via1 on the Metal2 tracks
    for net, index, side in pins:
        x = index * pitch + width / 2
        pin_y = length + PIN if side == "top" else -PIN
        y = track_y(net, side)
        drawing.box("Metal1", x - 0.15, pin_y, x + 0.15, y)
        drawing.via1(x, y)
    for x in (tap_left, tap_right):
        for side in ("top", "bottom"):
            drawing.box("Metal1", x + 0.35, length / 2, x + 0.65, track_y("VSS", side))
            drawing.via1(x + 0.5, track_y("VSS", side))
    for side in spans:
        for net, (low, high) in spans[side].items():
            y = track_y(net, side)
            drawing.box("Metal2", low - 0.2, y - 0.15, high + 0.2, y + 0.15)

    # speed-up capacitor above the tracks, its bottom plate FB on Metal5 and its top plate VOUT on TopMetal1
    cap_y = track_y("VOUT", "top") + 3.0
    drawing.pcell("cmim", {"w": size(cap_side), "l": size(caps[0]["l"])}, cap_x, cap_y)
    fb_low, fb_high = spans["top"]["FB"]
    fb_x = (fb_low + fb_high) / 2
    if not cap_x + 1.5 < fb_x < cap_x + cap_side - 1.5:
        fail("the FB track does not lie under the capacitor")
    drawing.via2(fb_x, track_y("FB", "top"))
    drawing.box("Metal3", fb_x - 0.2, track_y("FB", "top") - 0.15, fb_x + 0.2, cap_y + 2.0)
    drawing.via_stack("Metal3", "Metal5", fb_x - 1.0, cap_y + 0.5, fb_x + 1.0, cap_y + 2.5)
    drawing.pin("Metal3", "FB", fb_x - 0.2, cap_y - 1.5, fb_x + 0.2, cap_y - 0.5)

    plate_right = cap_x + cap_side + 0.6
    island = (plate_right + 1.0, cap_y + 2.0, riser_vout + 2.0, cap_y + 8.0)
    drawing.via2(riser_vout, track_y("VOUT", "top"))
    drawing.box("Metal3", riser_vout - 0.2, track_y("VOUT", "top") - 0.15, riser_vout + 0.2, island[3])
    drawing.via_stack("Metal3", "TopMetal1", *island)
    drawing.box("TopMetal1", cap_x + cap_side / 2, island[1], island[2], island[3])
    drawing.pin("TopMetal1", "VOUT", island[0], island[1], island[2], island[3])

    # VSS riser to the top edge, left of the taps
    top_edge = cap_y + caps[0]["l"] + 1.6
    for side in ("top", "bottom"):
        drawing.via2(riser_vss, track_y("VSS", side))
    drawing.box("Metal3", riser_vss - 0.2, track_y("VSS", "bottom") - 0.15, riser_vss + 0.2, top_edge)
    drawing.pin("Metal3", "VSS", riser_vss - 0.2, top_edge - 1.0, riser_vss + 0.2, top_edge)

    layout.write(gds)
    box = top_cell.dbbox()
    print(f"ldo_divider: {len(upper)} + {len(lower)} units and 2 dummies as "
          f"{''.join(roles)}, box {box.width():.1f} x {box.height():.1f} um")


main()
