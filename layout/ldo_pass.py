# Draws ldo_pass from its netlist: run with klayout -zz -r layout/ldo_pass.py -rd netlist=... -rd gds=...
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import fail, new_layout, on_grid, read_netlist, size  # noqa: E402

PORTS = ["VIN", "GATE", "VOUT", "ISNS", "TRIMH_B", "SX"]
ROWS = 5
PITCH = 1.78
ROW_PITCH = 15.0
# local heights in a row. The source band lies over the lower half of the fingers and the well
# tie strip above them, so the gate tracks run between VIN bands and see little of VOUT.
GATE_TRACK = -1.4
LOW_TRACK = -2.0
VIN_BAND = (0.2, 4.7)
VOUT_BAND = (5.3, 9.8)
TIE_BAND = (10.4, 12.1)
TIE = (11.0, 12.0)
# x of each finger's source strip, drain strip and gate contact, from the PCell
SOURCE_X, DRAIN_X = 0.15, 1.03
GATE_TRUNK = (-2.5, -1.7)
VIN_BUS = (-12.0, -4.0)
SHEET_LEFT = -1.5
MIM_MAX_AREA = 5625.0
MIM_GAP = 1.2
TOP_METAL_GAP = 3.0
SPINE = 8.0
CAP_FINGER = 10.0


def devices_by_role(devices, ports):
    """Sorts the devices by their nets: the pass device, its sense copy and the sense cascode, the
    park device, gate dampers (GATE to VIN into an inner net), MOS capacitors on an inner net and Cm."""
    roles = {"damper": [], "moscap": [], "cm": []}
    cascodes = [d for d in devices.values() if d["type"] == "pmos" and d["nets"][:2] == ["ISNS", "SX"]]
    if len(cascodes) != 1:
        fail("expected one sense cascode from ISNS with its gate on SX")
    roles["cascode"] = cascodes[0]
    sense_net = cascodes[0]["nets"][2]
    for device in devices.values():
        if device is roles["cascode"]:
            if device["nets"][3] != "VIN":
                fail(f"{device['name']}: expected its well on VIN")
            continue
        if device["type"] == "cap":
            if device["nets"] != ["SX", "VOUT"]:
                fail(f"{device['name']}: expected a cap_cmim from SX (top plate) to VOUT")
            roles["cm"].append(device)
            continue
        if device["type"] != "pmos":
            fail(f"{device['name']}: no place for a {device['model']} in ldo_pass")
        drain, gate, source, bulk = device["nets"]
        inner = drain not in ports
        if gate == "GATE" and drain == sense_net and source == bulk == "VIN":
            if "sense" in roles:
                fail(f"{device['name']}: a second sense device")
            roles["sense"] = device
            continue
        if gate == "GATE" and inner and drain == source == bulk:
            roles["moscap"].append(device)
            continue
        if source != "VIN" or bulk != "VIN":
            fail(f"{device['name']}: expected its source and well on VIN")
        if gate == "GATE" and inner:
            roles["damper"].append(device)
            continue
        role = {("VOUT", "GATE"): "pass", ("GATE", "TRIMH_B"): "park"}.get((drain, gate))
        if role is None or role in roles:
            fail(f"{device['name']}: drain {drain} and gate {gate} fit no single role")
        roles[role] = device
    for role in ("pass", "sense", "park"):
        if role not in roles:
            fail(f"no {role} device in the netlist")
    if not roles["cm"]:
        fail("no Cm in the netlist")
    inner = {d["nets"][0] for d in roles["damper"] + roles["moscap"]}
    if len(inner) > 1:
        fail(f"more than one damper net: {' '.join(sorted(inner))}")
    return roles


class Array:
    """The pass fingers in ROWS rows, the sense finger in the middle of the middle row and the park
    device at the end of the bottom row, all one finger each at the same pitch."""

    def __init__(self, drawing, roles):
        self.drawing = drawing
        passing, sense, park = roles["pass"], roles["sense"], roles["park"]
        finger = passing["w"] / passing["ng"]
        if sense["ng"] != 1 or sense["w"] != finger or sense["l"] != passing["l"]:
            fail(f"the sense copy {sense['w']:g}u/{sense['l']:g}u is not one finger of the pass device")
        if passing["ng"] % ROWS or (passing["ng"] // ROWS) % 2:
            fail(f"{passing['ng']} fingers do not fill {ROWS} rows with the sense finger in the middle")
        if park["ng"] != 1 or park["w"] > finger:
            fail("the park device must be one finger no wider than the pass fingers")
        self.finger, self.length = finger, passing["l"]
        per_row = passing["ng"] // ROWS
        self.rows = []
        for row in range(ROWS):
            slots = ["pass"] * per_row
            if row == ROWS // 2:
                slots.insert(per_row // 2, "sense")
            if row == 0:
                slots.append("park")
            self.rows.append(slots)
        self.dampers = []
        for device in roles["damper"]:
            if device["w"] / device["ng"] != finger or device["l"] != passing["l"]:
                fail(f"{device['name']}: a damper must be fingers of the pass device's geometry")
            self.rows[-1] += ["damper"] * device["ng"]
            self.dampers.append(device)
        self.damper_net = self.dampers[0]["nets"][0] if self.dampers else None
        self.park_w = park["w"]
        self.columns = max(len(slots) for slots in self.rows)
        self.right = (self.columns - 1) * PITCH + self.length + 0.68

    def y0(self, row):
        return row * ROW_PITCH

    def draw(self):
        d = self.drawing
        gate_x = 0.34 + self.length / 2
        self.low_pins = {}
        for row, slots in enumerate(self.rows):
            y0 = self.y0(row)
            for column, role in enumerate(slots):
                x = column * PITCH
                width = self.park_w if role == "park" else self.finger
                d.pcell("pmosHV", {"w": size(width), "l": size(self.length), "ng": "1"}, x, y0)

                # gate down to its track: GATE for pass and sense, TRIMH_B for the park device
                gate_track = LOW_TRACK if role == "park" else GATE_TRACK
                d.box("GatPoly", x + 0.34, y0 - 0.75, x + 0.34 + self.length, y0 - 0.18)
                d.box("Cont", x + gate_x - 0.08, y0 - 0.61, x + gate_x + 0.08, y0 - 0.45)
                d.box("Metal1", x + gate_x - 0.13, y0 - 0.66, x + gate_x + 0.13, y0 - 0.4)
                d.box("Metal1", x + gate_x - 0.08, y0 + gate_track, x + gate_x + 0.08, y0 - 0.5)
                d.via1(x + gate_x, y0 + gate_track)

                # source into the VIN band
                for y in frange(VIN_BAND[0] + 0.4, min(width, VIN_BAND[1]) - 0.3, 1.0):
                    d.via1(x + SOURCE_X, y0 + y)

                # drain into the VOUT band, or past the gate track to its own track below the row
                if role == "damper":
                    self.low_pins.setdefault(self.damper_net, (row, x + DRAIN_X))
                if role == "pass":
                    for y in frange(VOUT_BAND[0] + 0.4, VOUT_BAND[1] - 0.3, 1.0):
                        d.via1(x + DRAIN_X, y0 + y)
                else:
                    track = GATE_TRACK if role == "park" else LOW_TRACK
                    d.box("Metal1", x + DRAIN_X - 0.08, y0 + track, x + DRAIN_X + 0.08, y0)
                    d.via1(x + DRAIN_X, y0 + track)
                if role == "sense":
                    self.low_pins["SD"] = (row, x + DRAIN_X)
                if role == "park":
                    self.low_pins["TRIMH_B"] = (row, x + gate_x)

            # one pSD, one thick-oxide region and one well tie strip along the row
            last = (len(slots) - 1) * PITCH + self.length + 0.68
            d.box("pSD", -0.18, y0 - 0.4, last + 0.18, y0 + self.finger + 0.4)
            d.box("ThickGateOx", -0.62, y0 - 1.0, last + 0.62, y0 + self.finger + 0.62)
            d.pcell("ntap1", {"w": size(round(last, 2)), "l": "1u"}, 0.0, y0 + TIE[0])
            for x in frange(0.5, last - 0.5, 0.8):
                d.via1(x, y0 + (TIE[0] + TIE[1]) / 2)

            # gate track out to the GATE trunk on the left
            d.box("Metal2", GATE_TRUNK[0], y0 + GATE_TRACK - 0.15, last, y0 + GATE_TRACK + 0.15)

            # bands: VIN on Metal2 to Metal4 out to the VIN bus, VOUT on Metal2 to Metal5 up to the stripes
            for low, high in (VIN_BAND, TIE_BAND):
                low, high = y0 + low, y0 + high
                d.via_array("Via2", "Metal2", None, GATE_TRUNK[1] + 0.7, low, self.right + 0.3, high, 0.19, 0.3, 0.1)
                d.via_array("Via3", None, None, GATE_TRUNK[1] + 0.7, low, self.right + 0.3, high, 0.19, 0.3, 0.1)
                for metal in ("Metal3", "Metal4"):
                    d.box(metal, VIN_BUS[0], low, self.right + 0.3, high)
            d.via_stack("Metal2", "Metal5", -0.5, y0 + VOUT_BAND[0], self.right + 0.3, y0 + VOUT_BAND[1])

        # NWell over every row on VIN
        top_row = self.y0(ROWS - 1)
        d.box("NWell", -0.62, -0.62, self.right + 0.62, top_row + TIE[1] + 0.24)
        d.box("Metal2", GATE_TRUNK[0], GATE_TRACK - 0.15, GATE_TRUNK[1], self.top_edge())

    def top_edge(self):
        return self.y0(ROWS - 1) + TIE_BAND[1] + 2.0


class CapRows:
    """MOS capacitors above the array in their own NWell on the damper net: the gate on a track
    below each row, source, drain and well on a band over the fingers and the tie strip."""

    def __init__(self, drawing, devices, y_base, width):
        self.drawing = drawing
        self.fingers = []
        for device in devices:
            # no finger taller than the array's, so every part of it stays within LU.a of its tie
            parts = math.ceil(device["w"] / device["ng"] / CAP_FINGER - 1e-9)
            part = device["w"] / device["ng"] / parts
            if not on_grid(part):
                fail(f"{device['name']}: its fingers cannot be split on the grid")
            self.fingers += [(part, device["l"])] * (device["ng"] * parts)
        self.net = devices[0]["nets"][0] if devices else None
        self.y_base = y_base
        if not self.fingers:
            self.rows, self.top = [], y_base
            return
        pitch = max(l for _, l in self.fingers) + 0.68 + 0.6
        per_row = max(1, int((width + 0.6) / pitch))
        count = math.ceil(len(self.fingers) / per_row)
        per_row = math.ceil(len(self.fingers) / count)
        self.pitch = pitch
        self.rows = [self.fingers[i:i + per_row] for i in range(0, len(self.fingers), per_row)]
        self.height = max(w for w, _ in self.fingers)
        self.row_pitch = self.height + 5.0
        self.top = y_base + len(self.rows) * self.row_pitch

    def draw(self, band_right):
        d = self.drawing
        for index, fingers in enumerate(self.rows):
            y0 = self.y_base + 2.0 + index * self.row_pitch
            for column, (width, length) in enumerate(fingers):
                x = column * self.pitch
                d.pcell("pmosHV", {"w": size(width), "l": size(length), "ng": "1"}, x, y0)
                gate_x = 0.34 + length / 2
                d.box("GatPoly", x + 0.34, y0 - 0.75, x + 0.34 + length, y0 - 0.18)
                d.box("Cont", x + gate_x - 0.08, y0 - 0.61, x + gate_x + 0.08, y0 - 0.45)
                d.box("Metal1", x + gate_x - 0.13, y0 - 0.66, x + gate_x + 0.13, y0 - 0.4)
                d.box("Metal1", x + gate_x - 0.08, y0 + GATE_TRACK, x + gate_x + 0.08, y0 - 0.5)
                d.via1(x + gate_x, y0 + GATE_TRACK)
                for strip in (SOURCE_X, length + 0.53):
                    for y in frange(0.6, width - 0.4, 1.0):
                        d.via1(x + strip, y0 + y)
            last = (len(fingers) - 1) * self.pitch + max(l for _, l in fingers) + 0.68
            tie = self.height + 1.0
            d.box("pSD", -0.18, y0 - 0.4, last + 0.18, y0 + self.height + 0.4)
            d.box("ThickGateOx", -0.62, y0 - 1.0, last + 0.62, y0 + self.height + 0.62)
            d.box("NWell", -0.62, y0 - 0.62, last + 0.62, y0 + tie + 1.24)
            d.pcell("ntap1", {"w": size(round(last, 2)), "l": "1u"}, 0.0, y0 + tie)
            for x in frange(0.5, last - 0.5, 0.8):
                d.via1(x, y0 + tie + 0.5)
            d.box("Metal2", GATE_TRUNK[0], y0 + GATE_TRACK - 0.15, last, y0 + GATE_TRACK + 0.15)
            d.box("Metal2", GATE_TRUNK[1] + 0.7, y0 + 0.2, last + 0.3, y0 + tie + 1.1)
            d.via_array("Via2", None, "Metal3", GATE_TRUNK[1] + 0.7, y0 + 0.2, last + 0.3, y0 + tie + 1.1,
                        0.19, 0.3, 0.1)
            d.box("Metal3", GATE_TRUNK[1] + 0.7, y0 + 0.2, band_right, y0 + tie + 1.1)
        # bottom of the last band, where the riser ends
        return self.y_base + 2.0 + (len(self.rows) - 1) * self.row_pitch + 0.2


def draw_cascode(drawing, device, array, y0):
    """The sense cascode as a row of the array's fingers below it: sources on a band in the VIN
    band's place (the sense drain net), drains on a band in the VOUT band's place (ISNS), gates on
    a track that runs right to SX, and its own well tie on VIN."""
    d = drawing
    if device["w"] / device["ng"] != array.finger or device["l"] != array.length:
        fail(f"{device['name']}: the sense cascode must be fingers of the pass device's geometry")
    gate_x = 0.34 + array.length / 2
    for column in range(device["ng"]):
        x = column * PITCH
        d.pcell("pmosHV", {"w": size(array.finger), "l": size(array.length), "ng": "1"}, x, y0)
        d.box("GatPoly", x + 0.34, y0 - 0.75, x + 0.34 + array.length, y0 - 0.18)
        d.box("Cont", x + gate_x - 0.08, y0 - 0.61, x + gate_x + 0.08, y0 - 0.45)
        d.box("Metal1", x + gate_x - 0.13, y0 - 0.66, x + gate_x + 0.13, y0 - 0.4)
        d.box("Metal1", x + gate_x - 0.08, y0 + GATE_TRACK, x + gate_x + 0.08, y0 - 0.5)
        d.via1(x + gate_x, y0 + GATE_TRACK)
        for y in frange(VIN_BAND[0] + 0.4, VIN_BAND[1] - 0.3, 1.0):
            d.via1(x + SOURCE_X, y0 + y)
        for y in frange(VOUT_BAND[0] + 0.4, VOUT_BAND[1] - 0.3, 1.0):
            d.via1(x + DRAIN_X, y0 + y)
    last = (device["ng"] - 1) * PITCH + array.length + 0.68
    d.box("pSD", -0.18, y0 - 0.4, last + 0.18, y0 + array.finger + 0.4)
    d.box("ThickGateOx", -0.62, y0 - 1.0, last + 0.62, y0 + array.finger + 0.62)
    d.pcell("ntap1", {"w": size(round(last, 2)), "l": "1u"}, 0.0, y0 + TIE[0])
    for x in frange(0.5, last - 0.5, 0.8):
        d.via1(x, y0 + (TIE[0] + TIE[1]) / 2)
    low, high = y0 + TIE_BAND[0], y0 + TIE_BAND[1]
    d.via_array("Via2", "Metal2", None, GATE_TRUNK[1] + 0.7, low, last + 0.3, high, 0.19, 0.3, 0.1)
    d.via_array("Via3", None, None, GATE_TRUNK[1] + 0.7, low, last + 0.3, high, 0.19, 0.3, 0.1)
    for metal in ("Metal3", "Metal4"):
        d.box(metal, VIN_BUS[0], low, last + 0.3, high)
    # one well with the array's above it, both on VIN
    d.box("NWell", -0.62, y0 - 0.62, array.right + 0.62, 0.0)
    return last


def frange(start, stop, step):
    values, value = [], start
    while value <= stop + 1e-9:
        values.append(round(value, 3))
        value += step
    return values


def draw_cm(drawing, caps, x0, y0):
    """Cm as equal cap_cmim units within MIM.g in the squarest grid, the top plates (SX) joined on
    one TopMetal1 sheet and the bottom plates (VOUT) on one Metal5 sheet."""
    units = []
    for device in caps:
        n = math.ceil(math.sqrt(device["w"] * device["l"] / MIM_MAX_AREA))
        while not (on_grid(device["w"] / n) and on_grid(device["l"] / n)):
            n += 1
        units += [(device["w"] / n, device["l"] / n)] * (n * n)
    if len(set(units)) != 1:
        fail(f"the Cm units differ: {sorted(set(units))}")
    width, length = units[0]
    count = len(units)
    rows = next(r for r in range(int(math.sqrt(count)), 0, -1) if count % r == 0)
    columns = count // rows
    for i in range(columns):
        for j in range(rows):
            unit = drawing.pcell("cmim", {"w": size(width), "l": size(length)},
                                 x0 + i * (width + MIM_GAP), y0 + j * (length + MIM_GAP))
    inset = unit.dbbox_per_layer(drawing.index["TopMetal1"]).left
    right = x0 + columns * width + (columns - 1) * MIM_GAP
    top = y0 + rows * length + (rows - 1) * MIM_GAP
    drawing.box("TopMetal1", x0 + inset, y0 + inset, right - inset, top - inset)
    drawing.box("Metal5", x0 - 0.6, y0 - 0.6, right + 0.6, top + 0.6)
    return f"{count} units of {width:g} um in {columns} x {rows}", right, top


def main():
    ports, devices = read_netlist(netlist)
    if ports != PORTS:
        fail(f"ports {ports}, expected {' '.join(PORTS)}")
    roles = devices_by_role(devices, ports)
    layout, top, drawing = new_layout("ldo_pass")

    array = Array(drawing, roles)
    array.draw()
    caps = CapRows(drawing, roles["moscap"], array.top_edge() + 1.0, array.right)
    if bool(roles["moscap"]) != bool(roles["damper"]):
        fail("a gate damper needs both its resistor and its MOS capacitor")
    bottom, top_edge = LOW_TRACK - 1.0, max(array.top_edge(), caps.top)

    # sense cascode in its own row below the array
    cascode_y = bottom - 1.0 - TIE[1] - 0.24
    draw_cascode(drawing, roles["cascode"], array, cascode_y)
    cell_bottom = cascode_y + LOW_TRACK - 1.0

    # VIN bus on the left, Metal3 to TopMetal1
    drawing.via_stack("Metal3", "TopMetal1", VIN_BUS[0], cell_bottom, VIN_BUS[1], top_edge)
    drawing.pin("TopMetal1", "VIN", VIN_BUS[0], cell_bottom, VIN_BUS[1], top_edge)

    # VOUT on Metal5 and TopMetal1: one stripe over each row and a spine at the right edge, since
    # a sheet wider than 30 um would need slits (Slt.c)
    sheet_right = array.right + 12.0
    spine = sheet_right - SPINE
    for row in range(ROWS):
        y0 = array.y0(row)
        drawing.via_stack("Metal5", "TopMetal1", SHEET_LEFT, y0 + VIN_BAND[0], spine, y0 + TIE_BAND[1])
    drawing.via_stack("Metal5", "TopMetal1", spine, bottom, sheet_right, top_edge)
    drawing.pin("TopMetal1", "VOUT", spine, bottom, sheet_right, top_edge)

    # GATE at the top of its trunk
    drawing.box("Metal2", GATE_TRUNK[0], array.top_edge() - 1.0, GATE_TRUNK[1], top_edge)
    drawing.pin("Metal2", "GATE", GATE_TRUNK[0], top_edge - 1.0, GATE_TRUNK[1], top_edge)

    # the damper net from the damper drains up a Metal3 riser to the capacitor bands
    if caps.rows:
        x = array.right + 1.0
        row, start = array.low_pins[array.damper_net]
        y = array.y0(row) + LOW_TRACK
        last_band = caps.draw(x + 0.2)
        drawing.box("Metal2", start - 0.15, y - 0.15, x + 0.3, y + 0.15)
        drawing.via_array("Via2", "Metal2", "Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3, 0.19, 0.3, 0.1)
        drawing.box("Metal3", x - 0.2, y - 0.3, x + 0.2, last_band + 1.0)

    # the sense drain down a Metal3 riser to the cascode's source band
    x = array.right + 1.0
    row, start = array.low_pins["SD"]
    y = array.y0(row) + LOW_TRACK
    drawing.box("Metal2", start - 0.15, y - 0.15, x + 0.3, y + 0.15)
    drawing.via_array("Via2", "Metal2", "Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3, 0.19, 0.3, 0.1)
    band = (cascode_y + VIN_BAND[0], cascode_y + VIN_BAND[1])
    drawing.box("Metal2", -0.5, band[0], x + 0.3, band[1])
    drawing.via_array("Via2", None, "Metal3", x - 0.3, band[0], x + 0.3, band[1], 0.19, 0.3, 0.1)
    drawing.box("Metal3", x - 0.2, band[0], x + 0.2, y + 0.3)

    # ISNS from the cascode's drain band, TRIMH_B from its track, both to the bottom edge on Metal3
    x = array.right + 4.0
    band = (cascode_y + VOUT_BAND[0], cascode_y + VOUT_BAND[1])
    drawing.box("Metal2", -0.5, band[0], x + 0.3, band[1])
    drawing.via_array("Via2", None, "Metal3", x - 0.3, band[0], x + 0.3, band[1], 0.19, 0.3, 0.1)
    drawing.box("Metal3", x - 0.2, cell_bottom, x + 0.2, band[1])
    drawing.pin("Metal3", "ISNS", x - 0.2, cell_bottom, x + 0.2, cell_bottom + 1.0)
    x = array.right + 2.5
    row, start = array.low_pins["TRIMH_B"]
    y = array.y0(row) + LOW_TRACK
    drawing.box("Metal2", start - 0.15, y - 0.15, x + 0.3, y + 0.15)
    drawing.via_array("Via2", "Metal2", "Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3, 0.19, 0.3, 0.1)
    drawing.box("Metal3", x - 0.2, cell_bottom, x + 0.2, y + 0.3)
    drawing.pin("Metal3", "TRIMH_B", x - 0.2, cell_bottom, x + 0.2, cell_bottom + 1.0)

    # Cm right of the spine, its bottom plates joined to the spine on Metal5
    cm_left = sheet_right + TOP_METAL_GAP
    units, cm_right, cm_top = draw_cm(drawing, roles["cm"], cm_left, bottom + 0.6)
    drawing.box("Metal5", sheet_right - 1.0, bottom, cm_left, min(top_edge, cm_top))
    # SX: a TopMetal1 tab from the top plates past the bottom plates' sheet, down a stack to Metal2,
    # and along to the cascode's gate track
    tab_left = cm_left + 6.0
    drop = (cascode_y + GATE_TRACK - 3.0, cascode_y + GATE_TRACK + 3.0)
    drawing.box("TopMetal1", tab_left, drop[0], tab_left + 6.0, bottom + 3.0)
    drawing.via_stack("Metal2", "TopMetal1", tab_left, drop[0], tab_left + 6.0, drop[1])
    drawing.box("Metal2", 0.0, cascode_y + GATE_TRACK - 0.15, tab_left + 1.0, cascode_y + GATE_TRACK + 0.15)
    drawing.pin("TopMetal1", "SX", tab_left, drop[0], tab_left + 6.0, drop[0] + 3.0)

    layout.write(gds)
    box = top.dbbox()
    damper = f"{len(caps.fingers)} MOS capacitor fingers in {len(caps.rows)} rows, " if caps.rows else ""
    print(f"ldo_pass: {roles['pass']['ng']} pass fingers in {ROWS} rows with the sense finger, "
          f"{roles['cascode']['ng']} sense cascode fingers, park device, "
          f"{damper}Cm as {units}, box {box.width():.1f} x {box.height():.1f} um")


main()
