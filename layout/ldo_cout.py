# Draws ldo_cout from its netlist: run with klayout -zz -r layout/ldo_cout.py -rd netlist=... -rd gds=...
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import fail, new_layout, read_netlist, size  # noqa: E402

MIM_MAX_AREA = 5625.0
# the PCells' Metal5 plates (0.6 um beyond each MIM) abut at this gap
MIM_GAP = 1.2
STRAP = 6.0
TAP_LENGTH = 20.0


def main():
    ports, devices = read_netlist(netlist)
    if ports != ["VOUT", "VSS"]:
        fail(f"ports {ports}, expected VOUT VSS")
    units = list(devices.values())
    for device in units:
        if device["type"] != "cap" or device["nets"] != ["VOUT", "VSS"]:
            fail(f"{device['name']}: expected a cap_cmim from VOUT (top plate) to VSS")
    shapes = {(d["w"], d["l"]) for d in units}
    if len(shapes) != 1:
        fail(f"the units differ: {sorted(shapes)}")
    width, length = shapes.pop()
    if width * length > MIM_MAX_AREA:
        fail(f"a {width} x {length} um unit is over the {MIM_MAX_AREA:g} um2 of MIM.g")

    # the squarest grid that the units fill exactly
    count = len(units)
    rows = next(r for r in range(int(math.sqrt(count)), 0, -1) if count % r == 0)
    columns = count // rows

    layout, top_cell, drawing = new_layout("ldo_cout")
    for i in range(columns):
        for j in range(rows):
            unit = drawing.pcell("cmim", {"w": size(width), "l": size(length)},
                                 i * (width + MIM_GAP), j * (length + MIM_GAP))

    # the sheet keeps the PCell's own TopMetal1 inset, which varies with the size, so no notch is left
    inset = unit.dbbox_per_layer(drawing.index["TopMetal1"]).left
    array_w = columns * width + (columns - 1) * MIM_GAP
    array_h = rows * length + (rows - 1) * MIM_GAP

    # plates strapped as whole sheets: VOUT on TopMetal1 over every gap, VSS on Metal5 below
    drawing.box("TopMetal1", inset, inset, array_w - inset, array_h - inset)
    drawing.box("Metal5", -0.6, -0.6 - STRAP, array_w + 0.6, array_h + 0.6)
    drawing.pin("TopMetal1", "VOUT", inset, array_h - inset - STRAP, array_w - inset,
                array_h - inset)
    drawing.pin("Metal5", "VSS", -0.6, -0.6 - STRAP, array_w + 0.6, -0.6)

    # substrate ties under the VSS strap, one each TAP_LENGTH um
    tap_y = -0.6 - STRAP / 2 - 0.5
    ties = int((array_w + MIM_GAP) / (TAP_LENGTH + 10.0))
    step = array_w / ties
    for k in range(ties):
        x = round((k * step + (step - TAP_LENGTH) / 2) / 0.01) * 0.01
        drawing.pcell("ptap1", {"w": size(TAP_LENGTH), "l": "1u"}, x, tap_y)
        drawing.via_stack("Metal1", "Metal5", x, tap_y, x + TAP_LENGTH, tap_y + 1.0)

    layout.write(gds)
    box = top_cell.dbbox()
    print(f"ldo_cout: {count} units of {width:g} x {length:g} um in {columns} x {rows}, "
          f"{count * width * length:.0f} um2 of MIM, box {box.width():.1f} x {box.height():.1f} um")


main()
