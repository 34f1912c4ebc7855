import os
import sys

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_core")
variants = {}


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(variants[key].cell_index(), pya.DTrans(pya.DVector(x, y))))
    return variants[key]


def via(x, y, bottom, upper, columns=1, rows=1):
    pcell("via_stack", x, y, b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows, vt1_columns=2, vt1_rows=2)
    if (bottom, upper) == ("Metal1", "Metal3"):
        rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tap(kind, x, y):
    pcell(kind, x, y, w="1u", l="1u")


def pin(layer, name, x1, y1, x2, y2):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


class Mos:
    """A kit transistor; even strips are its source and odd strips its drain."""

    def __init__(self, kind, w, l, ng, x, y):
        cell = pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))

        def boxes(name):
            region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
            return sorted((p.bbox().to_dtype(layout.dbu).moved(x, y) for p in region.each()), key=lambda b: b.left)

        self.strips = boxes("Metal1")
        self.fingers = boxes("GatPoly")
        self.bottom, self.top = y, y + w / ng
        self.right = boxes("Activ")[-1].right

    def strap(self, parity, y1, y2, rows=1):
        chosen = self.strips[parity::2]
        for strip in chosen:
            via(strip.center().x, (y1 + y2) / 2, "Metal1", "Metal2", rows=rows)
        rect("Metal2", chosen[0].left - 0.06, y1, chosen[-1].right + 0.06, y2)

    def gate(self, below=True):
        sign, edge = (-1, self.bottom) if below else (1, self.top)
        first, last = self.fingers[0].center().x, self.fingers[-1].center().x
        rect("GatPoly", min(first - 0.16, self.fingers[0].left), edge + sign * 0.14, max(last + 0.16, self.fingers[-1].right), edge + sign * 0.60)
        for finger in self.fingers:
            middle = finger.center().x
            rect("Cont", middle - 0.08, edge + sign * 0.30, middle + 0.08, edge + sign * 0.46)
        rect("Metal1", first - 0.13, edge + sign * 0.24, last + 0.13, edge + sign * 0.52)
        return edge + sign * 0.38


# floorplan, left to right: supply and gate pins, pass device, vreg decoupling, ring with its band bank,
# so the ring's supply current comes from the pass device through the decoupling plate
DECAP_X, DECAP_PITCH = 40.0, (102.0, 52.0)
PASS_X, PASS_Y, PASS_ROWS = 14.0, 180.0, 4
STAGE_X, STAGE_PITCH = 477.0, 50.0
PMOS_Y, NMOS_Y = 250.0, 238.0
BUS_Y = (247.8, 245.8, 243.8)
BANK_TOP, BANK_GAP = 231.0, 4.0
# name, capacitor width and height, switch width and fingers; the heights grow so the row keeps its pitch
BANK = (("fixed", 15.7, 18.26, 0, 0), ("band0", 12.96, 19.55, 18, 6), ("band1", 18.33, 27.64, 36, 12),
        ("band2", 25.92, 39.09, 72, 24))
VDD_Y = 140.0
TRUNK_VDD, TRUNK_VSS, INVERTER_X, RIGHT = 604.0, 607.0, 613.0, 624.0

# vreg decoupling: 32 units of 100 x 50 um, a 4 x 7 array and four more above and below the ring,
# under one TopMetal1 plate (vreg) and one Metal5 plate (vss)
slots = [(column, row) for column in range(4) for row in range(7)] + [(4, row) for row in (0, 1, 5, 6)]
for column, row in slots:
    pcell("cmim", DECAP_X + column * DECAP_PITCH[0], row * DECAP_PITCH[1], w="100u", l="50u")
decap_right = DECAP_X + 3 * DECAP_PITCH[0] + 100
for right, bottom, top_edge in ((decap_right, 0, 362), (decap_right + DECAP_PITCH[0], 0, 102), (decap_right + DECAP_PITCH[0], 260, 362)):
    rect("Metal5", DECAP_X - 0.6, bottom - 0.6, right + 0.6, top_edge + 0.6)
    rect("TopMetal1", DECAP_X + 0.23, bottom + 0.43, right - 0.23, top_edge - 0.43)

# pass device: four rows of 30 fingers next to the supply pin, drains straight into the decoupling plate
rect("NWell", PASS_X - 2.6, PASS_Y - 0.9, PASS_X + 21.4, PASS_Y + 9 * (PASS_ROWS - 1) + 5.4)
for row in range(PASS_ROWS):
    y = PASS_Y + 9 * row
    device = Mos("pmos", 150, 0.26, 30, PASS_X, y)
    device.strap(1, y + 0.4, y + 2.0, rows=2)
    device.strap(0, y + 3.0, y + 4.6, rows=2)
    rect("Metal2", 4.0, y + 3.0, PASS_X + 0.5, y + 4.6)
    rect("Metal2", device.right - 2.0, y + 0.4, 37.0, y + 2.0)
    via(5.5, y + 3.8, "Metal2", "Metal3", 2, 2)
    via(36.0, y + 1.2, "Metal2", "Metal3", 2, 2)
    via(36.0, y + 1.2, "Metal3", "TopMetal1", 2, 2)
    tap("ntap1", PASS_X - 2.0, y + 3.3)
    via(PASS_X - 1.5, y + 3.8, "Metal1", "Metal2")
    rect("Metal1", PASS_X - 1.1, y + 3.6, PASS_X + 0.2, y + 4.0)
    tap("ntap1", device.right + 0.6, y + 3.3)
    rect("Metal1", device.strips[-1].left, y + 3.6, device.right + 0.7, y + 4.0)
    line = device.gate()
    rect("Metal1", PASS_X - 3.2, line - 0.14, PASS_X + 0.5, line + 0.14)
    via(PASS_X - 3.0, line, "Metal1", "Metal2")
    rect("Metal2", 0.5, line - 0.1, PASS_X - 2.8, line + 0.1)
    via(1.0, line, "Metal2", "Metal3")
rect("Metal3", 0.0, PASS_Y - 1.0, 2.0, PASS_Y + 9 * PASS_ROWS)
rect("Metal3", 4.0, VDD_Y - 1.0, 7.0, PASS_Y + 9 * PASS_ROWS)
rect("Metal3", 35.0, PASS_Y, 37.0, PASS_Y + 9 * PASS_ROWS - 4.0)
rect("TopMetal1", 33.0, PASS_Y - 2.0, DECAP_X + 1.0, PASS_Y + 9 * PASS_ROWS)
pin("Metal3", "gate", 0.0, 200.0, 2.0, 202.0)
pin("Metal3", "vdd", 4.0, 200.0, 7.0, 202.0)
pin("TopMetal1", "vreg", 34.0, 200.0, 38.0, 204.0)

# vdd to the band bank runs in Metal4 under the decoupling plate
rect("Metal4", 4.0, VDD_Y - 1.0, TRUNK_VDD + 0.75, VDD_Y + 1.0)
via(5.5, VDD_Y, "Metal3", "Metal4", 2, 2)

# ring: three equal stages side by side, each node a full-width Metal4 bus, so every node sees
# the same wire whichever stage drives it
ring_left, ring_right = STAGE_X - 21.3, STAGE_X + 2 * STAGE_PITCH + 21.3
rect("NWell", ring_left, PMOS_Y - 0.7, ring_right, PMOS_Y + 4.6)
rect("Metal3", ring_left, PMOS_Y + 1.2, ring_right, PMOS_Y + 5.0)
rect("TopMetal1", decap_right - 6.0, PMOS_Y + 2.5, ring_right, PMOS_Y + 6.5)
rect("Metal3", ring_left, NMOS_Y - 2.5, ring_right, NMOS_Y + 0.75)
rect("Metal4", decap_right - 5.0, NMOS_Y - 2.5, TRUNK_VSS + 0.75, NMOS_Y - 0.8)
for y in (NMOS_Y - 2.1, NMOS_Y - 1.2):
    via(decap_right - 3.0, y, "Metal4", "Metal5", 2, 1)
pin("Metal4", "vss", TRUNK_VSS - 3.0, NMOS_Y - 2.5, TRUNK_VSS, NMOS_Y - 0.8)
for x in range(int(ring_left) + 2, int(ring_right) - 1, 5):
    tap("ntap1", x, PMOS_Y + 2.9)
    via(x + 0.5, PMOS_Y + 3.4, "Metal1", "Metal3")
    tap("ptap1", x, NMOS_Y - 2.2)
    via(x + 0.5, NMOS_Y - 1.7, "Metal1", "Metal3")
    via(x + 2.5, NMOS_Y - 1.65, "Metal3", "Metal4", 2, 2)
for x in range(int(ring_left) + 4, int(ring_right) - 1, 10):
    via(x, PMOS_Y + 4.3, "Metal3", "TopMetal1", 2, 2)
for node, y in enumerate(BUS_Y):
    rect("Metal4", ring_left, y - 0.5, RIGHT, y + 0.5)
    pin("Metal4", f"ring{node}", RIGHT - 2.0, y - 0.5, RIGHT, y + 0.5)

for stage in range(3):
    middle = STAGE_X + stage * STAGE_PITCH
    pmos = Mos("pmos", 128, 0.26, 64, middle - 20.63, PMOS_Y)
    pmos.strap(1, PMOS_Y + 0.15, PMOS_Y + 0.75)
    pmos.strap(0, PMOS_Y + 1.25, PMOS_Y + 1.85)
    pmos_gate = pmos.gate(below=True)
    nmos = Mos("nmos", 48, 0.26, 24, middle - 7.83, NMOS_Y)
    nmos.strap(1, NMOS_Y + 1.25, NMOS_Y + 1.85)
    nmos.strap(0, NMOS_Y + 0.15, NMOS_Y + 0.75)
    nmos_gate = nmos.gate(below=False)
    for x in range(-20, 21, 4):
        via(middle + x, PMOS_Y + 1.55, "Metal2", "Metal3", 2, 1)
    for x in range(-6, 7, 4):
        via(middle + x + 0.5, NMOS_Y + 0.45, "Metal2", "Metal3", 2, 1)

    # drain and gate risers in Metal3, tied to the stage's output and input buses
    for x in (-2.0, 2.0):
        rect("Metal3", middle + x - 0.4, NMOS_Y + 1.25, middle + x + 0.4, PMOS_Y + 0.75)
        via(middle + x, PMOS_Y + 0.45, "Metal2", "Metal3", 2, 1)
        via(middle + x, NMOS_Y + 1.55, "Metal2", "Metal3", 2, 1)
        via(middle + x, BUS_Y[(stage + 1) % 3], "Metal3", "Metal4", 2, 2)
    for x in (-5.5, 5.5):
        rect("Metal3", middle + x - 0.4, nmos_gate - 0.2, middle + x + 0.4, pmos_gate + 0.2)
        via(middle + x, pmos_gate, "Metal1", "Metal3")
        via(middle + x, nmos_gate, "Metal1", "Metal3")
        via(middle + x, BUS_Y[stage], "Metal3", "Metal4", 2, 2)

    # the node's drop to its bank: the same Metal5 length for every node, then TopMetal1 over the plates
    rect("Metal5", middle - 4.0, BANK_TOP + 1.3, middle - 2.0, BUS_Y[0] + 0.5)
    via(middle - 3.0, BUS_Y[stage], "Metal4", "Metal5", 2, 1)
    via(middle - 3.0, BANK_TOP + 2.0, "Metal5", "TopMetal1", 2, 2)

    # band bank under its stage: each capacitor with its switch and pull-up directly beside it
    cap_right, switch_x = middle + 3.0, middle + 5.8
    y = BANK_TOP
    for name, size, height, width, fingers in BANK:
        y -= height
        pcell("cmim", cap_right - size, y, w=f"{size}u", l=f"{height}u")
        if name == "fixed":
            # bottom plate up to the vss rail
            rect("Metal5", cap_right - size - 0.6, y + height, middle - 6.0, NMOS_Y - 1.0)
            for x in (-11.0, -8.0):
                via(middle + x, NMOS_Y - 1.65, "Metal4", "Metal5", 2, 2)
        else:
            base = y + height / 2 - 1.0
            switch = Mos("nmos", width, 0.13, fingers, switch_x, base)
            switch.strap(0, base + 0.15, base + 0.75)
            switch.strap(1, base + 1.25, base + 1.85)
            line = switch.gate(below=True)
            for finger in switch.fingers[::8]:
                via(finger.center().x, line, "Metal1", "Metal3")
            for strip in switch.strips[::4]:
                via(strip.center().x, base + 0.45, "Metal2", "Metal3")
            tap("ptap1", switch_x - 1.6, base + 0.5)
            rect("Metal1", switch_x - 0.7, base + 0.9, switch_x + 0.2, base + 1.1)
            via(switch_x + 1.0, base + 1.55, "Metal2", "Metal5", 2, 2)
            rect("Metal5", cap_right, base + 1.0, switch_x + 1.35, base + 2.1)

            pull_up = switch.right + 1.5
            pcell("pmos", pull_up, base + 1.4, w="0.15u", l="2u", ng="1")
            rect("Metal2", switch_x + 0.5, base + 1.25, pull_up + 0.3, base + 1.85)
            via(pull_up + 0.15, base + 1.55, "Metal1", "Metal2")
            rect("Metal1", pull_up + 0.01, base + 1.35, pull_up + 0.29, base + 1.75)
            via(pull_up + 2.59, base + 1.55, "Metal1", "Metal2")
            rect("Metal2", pull_up + 2.49, base + 1.45, pull_up + 2.69, base + 3.15)
            via(pull_up + 2.59, base + 3.05, "Metal2", "Metal3")
            rect("GatPoly", pull_up + 1.22, base - 0.62, pull_up + 1.52, base + 1.35)
            rect("Cont", pull_up + 1.29, base - 0.46, pull_up + 1.45, base - 0.30)
            rect("Metal1", pull_up + 1.24, base - 0.58, pull_up + 1.50, base - 0.18)
            via(pull_up + 1.37, base - 0.38, "Metal1", "Metal3")
            tap("ntap1", pull_up + 3.4, base + 1.05)
            rect("Metal1", pull_up + 2.5, base + 1.45, pull_up + 3.5, base + 1.65)
            rect("NWell", pull_up - 0.31, base + 0.75, pull_up + 4.7, base + 2.35)
        y -= BANK_GAP

    # top plates of the node's four capacitors
    rect("TopMetal1", middle - 7.0, y + BANK_GAP + 0.43, middle + 1.0, BANK_TOP + 3.05)

# band rows: select, vss and vdd lines in Metal3 under the plates, to the trunks and the select inverters
y = BANK_TOP
lowest = VDD_Y
for name, size, height, width, fingers in BANK:
    y -= height
    if name != "fixed":
        base = y + height / 2 - 1.0
        lowest = min(lowest, base + 2.0)
        bit = name[-1]
        rect("Metal3", STAGE_X - 24.0, base - 0.58, INVERTER_X + 4.81, base - 0.18)
        rect("Metal3", STAGE_X - 24.0, base + 0.15, INVERTER_X + 0.3, base + 0.75)
        rect("Metal3", STAGE_X - 24.0, base + 2.8, INVERTER_X + 4.3, base + 3.3)
        via(TRUNK_VDD, base + 3.05, "Metal3", "Metal4", 2, 1)
        via(TRUNK_VSS, base + 0.45, "Metal3", "Metal4", 2, 2)

        # select inverter, its output driving the bit's three switches and pull-ups
        nmos = Mos("nmos", 1, 0.13, 1, INVERTER_X, base)
        tap("ptap1", INVERTER_X - 1.6, base)
        rect("Metal1", INVERTER_X - 0.7, base + 0.4, INVERTER_X + 0.2, base + 0.6)
        via(INVERTER_X + 0.15, base + 0.45, "Metal1", "Metal3")
        rect("Metal1", INVERTER_X + 0.58, base - 0.58, INVERTER_X + 0.74, base + 0.5)
        via(INVERTER_X + 0.66, base - 0.38, "Metal1", "Metal3")
        rect("GatPoly", INVERTER_X + 0.25, base + 1.1, INVERTER_X + 0.56, base + 1.65)
        rect("Cont", INVERTER_X + 0.325, base + 1.34, INVERTER_X + 0.485, base + 1.50)
        rect("Metal1", INVERTER_X + 0.275, base + 1.22, INVERTER_X + 0.535, base + 1.62)
        via(INVERTER_X + 0.405, base + 1.42, "Metal1", "Metal2")

        pmos_x = INVERTER_X + 4.0
        Mos("pmos", 2, 0.13, 1, pmos_x, base + 0.3)
        tap("ntap1", pmos_x - 1.6, base + 0.8)
        rect("Metal1", pmos_x - 0.7, base + 1.2, pmos_x + 0.2, base + 1.4)
        rect("Metal1", pmos_x + 0.07, base + 2.3, pmos_x + 0.23, base + 3.2)
        via(pmos_x + 0.15, base + 3.05, "Metal1", "Metal3")
        rect("Metal1", pmos_x + 0.58, base - 0.58, pmos_x + 0.74, base + 0.5)
        via(pmos_x + 0.66, base - 0.38, "Metal1", "Metal3")
        rect("GatPoly", pmos_x - 0.25, base - 0.32, pmos_x + 0.47, base + 0.12)
        rect("Cont", pmos_x - 0.1, base - 0.2, pmos_x + 0.06, base - 0.04)
        rect("Metal1", pmos_x - 0.15, base - 0.32, pmos_x + 0.11, base + 0.08)
        via(pmos_x - 0.02, base - 0.12, "Metal1", "Metal2")
        rect("NWell", pmos_x - 1.9, base - 0.1, pmos_x + 1.2, base + 2.7)

        rect("Metal2", INVERTER_X + 0.26, base + 1.32, INVERTER_X + 1.7, base + 1.52)
        rect("Metal2", INVERTER_X + 1.5, base - 0.22, INVERTER_X + 1.7, base + 1.52)
        rect("Metal2", INVERTER_X + 1.5, base - 0.22, pmos_x + 0.12, base - 0.02)
        via(INVERTER_X + 1.6, base + 1.55, "Metal2", "Metal3")
        rect("Metal3", INVERTER_X + 1.3, base + 1.3, RIGHT, base + 1.8)
        pin("Metal3", f"band{bit}", RIGHT - 2.0, base + 1.3, RIGHT, base + 1.8)
    y -= BANK_GAP
rect("Metal4", TRUNK_VDD - 0.75, min(VDD_Y, lowest) - 1.0, TRUNK_VDD + 0.75, BANK_TOP - 15.0)
rect("Metal4", TRUNK_VSS - 0.75, y + BANK_GAP, TRUNK_VSS + 0.75, NMOS_Y - 0.8)

# the path comes as the first argument, or as -rd output=PATH under klayout -zz -r
output = globals().get("output") or (sys.argv[1] if len(sys.argv) > 1 and sys.argv[1].endswith(".gds") else "build/gds/vco_core.gds")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
