# SG13G2 layers, sizes, netlist reading and PCell placement shared by the layout scripts
import re
import sys

import pya

GRID = 0.005
RESISTORS = ("rppd", "rsil", "rhigh")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0), "ThickGateOx": (44, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut above each metal: side, space, enclosure by both metals
CUTS = {
    "Metal1": ("Via1", 0.19, 0.3, 0.1),
    "Metal2": ("Via2", 0.19, 0.3, 0.1),
    "Metal3": ("Via3", 0.19, 0.3, 0.1),
    "Metal4": ("Via4", 0.19, 0.3, 0.1),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.5),
}

for number, metal in ((8, "Metal1"), (10, "Metal2"), (50, "Metal4"), (67, "Metal5"), (126, "TopMetal1")):
    LAYERS[f"{metal}.pin"] = (number, 2)
    LAYERS[f"{metal}.text"] = (number, 25)


def fail(message):
    print(f"layout: {message}", file=sys.stderr)
    sys.exit(1)


def microns(value):
    match = re.fullmatch(r"([0-9.eE+-]+)([munp]?)", value)
    if not match:
        fail(f"cannot read size {value}")
    scale = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}[match.group(2)]
    return float(match.group(1)) * scale


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def size(value):
    if not on_grid(value):
        fail(f"{value} um is off the {GRID * 1000:g} nm grid")
    return f"{round(value, 3):g}u"


# the fewest equal parts, at least `least`, whose size stays on the grid
def split(value, least):
    for count in range(max(1, least), 64 * max(1, least)):
        if on_grid(value / count):
            return count
    fail(f"{value} um cannot be split on the grid")


# netlist
def read_netlist(path):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    text = re.sub(r"\n\+", " ", text)
    ports, devices = None, {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line[0] in "*.":
            if line.lower().startswith(".subckt"):
                ports = line.split()[2:]
            continue
        words = line.split()
        params = dict(w.split("=", 1) for w in words if "=" in w)
        fields = [w for w in words if "=" not in w]
        name, model = fields[0], fields[-1]
        if name[0].upper() != "X":
            fail(f"{name} is not a kit device")
        nets = fields[1:-1]
        device = {"name": name[1:], "model": model, "nets": nets, "params": params}
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            device["type"] = model[-4:]
            device["w"] = microns(params["w"])
            device["l"] = microns(params["l"])
            device["ng"] = int(params.get("ng", "1"))
        elif model in RESISTORS:
            if params.get("b", "0") != "0":
                fail(f"{name}: draw {model} without bends")
            device["type"] = "res"
            device["w"] = microns(params["w"])
            device["l"] = microns(params["l"])
        elif model == "cap_cmim":
            device["type"] = "cap"
            device["w"] = microns(params["w"])
            device["l"] = microns(params["l"])
        else:
            fail(f"{name}: model {model} has no drawing")
        if int(params.get("m", "1")) != 1:
            fail(f"{name}: m must be 1")
        devices[device["name"]] = device
    if ports is None:
        fail(f"{path} has no .subckt line")
    return ports, devices


# geometry
class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.library_cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, name, x, y):
        self.top.shapes(self.index[layer]).insert(pya.DText(name, pya.DTrans(x, y)))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.library_cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail(f"PCell {name} {params} could not be made")
            self.library_cells[key] = cell
        cell = self.library_cells[key]
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def via_array(self, cut, lower, upper, x1, y1, x2, y2, side, space, enclose):
        pitch = side + space
        columns = max(1, int((x2 - x1 - 2 * enclose + space) / pitch))
        rows = max(1, int((y2 - y1 - 2 * enclose + space) / pitch))
        x0 = (x1 + x2 - columns * pitch + space) / 2
        y0 = (y1 + y2 - rows * pitch + space) / 2
        for i in range(columns):
            for j in range(rows):
                self.box(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + side, y0 + j * pitch + side)
        for layer in (lower, upper):
            if layer:
                self.box(layer, x1, y1, x2, y2)

    # every cut from metal `lower` up to metal `upper` over one rectangle, with each metal on it
    def via_stack(self, lower, upper, x1, y1, x2, y2):
        first, last = METALS.index(lower), METALS.index(upper)
        for metal in METALS[first:last]:
            cut, side, space, enclose = CUTS[metal]
            self.via_array(cut, metal, None, x1, y1, x2, y2, side, space, enclose)
        self.box(upper, x1, y1, x2, y2)

    def pin(self, metal, net, x1, y1, x2, y2):
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        self.text(f"{metal}.pin", net, (x1 + x2) / 2, (y1 + y2) / 2)
        self.text(f"{metal}.text", net, (x1 + x2) / 2, (y1 + y2) / 2)

    # one HV finger with its gate brought down to a contact 0.53 um below the channel
    def hv_finger(self, kind, width, length, x, y):
        self.pcell(kind + "HV", {"w": size(width), "l": size(length), "ng": "1"}, x, y)
        gate_x = x + 0.34 + length / 2
        self.box("GatPoly", x + 0.34, y - 0.75, x + 0.34 + length, y - 0.18)
        self.box("Cont", gate_x - 0.08, y - 0.61, gate_x + 0.08, y - 0.45)

    def via1(self, x, y):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def via2(self, x, y):
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via3(self, x, y):
        self.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("Metal4", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def new_layout(name):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    return layout, top, Drawing(layout, top)
