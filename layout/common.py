import os
import sys
import tomllib

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from hopline import kit  # noqa: E402

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "pSD": (14, 0), "NWell": (31, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
}

PCELL = {"sg13_lv_nmos": "nmos", "rppd": "rppd"}

# design rules from the kit's technology file, in nm
RULES = kit.rules()
CNT_NM = RULES.nm("Cnt_a")
CNT_IN_POLY_NM = RULES.nm("Cnt_d")
V1_NM = RULES.nm("V1_a")
V1_ARRAY_SPACE_NM = RULES.nm("V1_b1")
V1_IN_M1_NM = RULES.nm("V1_c")
V1_END_NM = RULES.nm("V1_c1")
M1_WIDE_SPACE_NM = RULES.nm("M1_e")

RING_NM = 500


def read_sizes(path):
    with open(path, "rb") as file:
        return tomllib.load(file)


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def um_text(value_um):
    return f"{value_um:g}u"


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}; run KLayout with KLAYOUT_PATH at the kit's klayout folder")
    return cell


def layer(layout, name):
    return layout.layer(*LAYER[name])


def boxes(cell, name):
    """Boxes of a layer in cell and below, in cell's coordinates, sorted by x then y."""
    index = layer(cell.layout(), name)
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if not shapes.shape().is_text():
            found.append(shapes.shape().bbox().transformed(shapes.trans()))
        shapes.next()
    return sorted(found, key=lambda box: (box.left, box.bottom))


def draw(cell, name, box, trans=pya.Trans()):
    """Draws box, given in the frame of trans, and returns it in cell's coordinates."""
    placed = box.transformed(trans)
    cell.shapes(layer(cell.layout(), name)).insert(placed)
    return placed


def via1(cell, x, y):
    half = V1_NM // 2
    draw(cell, "Via1", pya.Box(x - half, y - half, x + half, y + half))
    pad = half + V1_END_NM
    draw(cell, "Metal1", pya.Box(x - pad, y - pad, x + pad, y + pad))
    draw(cell, "Metal2", pya.Box(x - pad, y - pad, x + pad, y + pad))


def wire(cell, name, x1, y1, x2, y2, width):
    """A straight wire, each end grown by half its width."""
    half = width // 2
    return draw(cell, name, pya.Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))


def label(cell, metal, text, pin):
    draw(cell, f"{metal}.pin", pin)
    cell.shapes(layer(cell.layout(), f"{metal}.text")).insert(pya.Text(text, pin.center().x, pin.center().y))


def nmos(top, sizes, x, mirrored=False):
    """The kit's nmos with its Activ's lower left corner at (x, 0), wired: a Metal1 gate bar above the channel,
    a Metal1 source bar below it and a Metal2 drain bus across it. Mirrored turns it upside down."""
    layout = top.layout()
    device = pcell(layout, PCELL[sizes["model"]],
                   {"w": um_text(sizes["w_um"]), "l": um_text(sizes["l_um"]), "ng": str(sizes["ng"])})
    activ = pya.Box()
    for box in boxes(device, "Activ"):
        activ += box
    if mirrored:
        trans = pya.Trans(0, True, x - activ.left, activ.top + activ.bottom)
    else:
        trans = pya.Trans(x - activ.left, -activ.bottom)
    top.insert(pya.CellInstArray(device.cell_index(), trans))
    fingers = boxes(device, "GatPoly")
    strips = [box for box in boxes(device, "Metal1") if box.height() >= activ.height()]
    if len(strips) != sizes["ng"] + 1 or len(fingers) != sizes["ng"]:
        raise RuntimeError(f"nmos {sizes}: the PCell drew {len(strips)} strips for {len(fingers)} fingers")
    contacts = pya.Region(device.begin_shapes_rec(layer(layout, "Cont")))
    if any((contacts & pya.Region(strip)).is_empty() for strip in strips):
        raise RuntimeError(f"nmos {sizes}: no contacts: a finger under 0.3 um must be a multiple of 10 nm")
    sources, drains = strips[0::2], strips[1::2]
    height = activ.height()

    # gate bar, more than M1.e above the strips
    bar_bottom = activ.top + M1_WIDE_SPACE_NM + 30
    bar_top = bar_bottom + CNT_NM + 2 * V1_END_NM
    cont_bottom = bar_bottom + V1_END_NM
    for finger in fingers:
        x = finger.center().x
        draw(top, "Cont", pya.Box(x - CNT_NM // 2, cont_bottom, x + CNT_NM // 2, cont_bottom + CNT_NM), trans)
    reach = CNT_NM // 2 + CNT_IN_POLY_NM
    poly_left, poly_right = fingers[0].center().x - reach, fingers[-1].center().x + reach
    draw(top, "GatPoly", pya.Box(poly_left, fingers[0].top, poly_right, cont_bottom + CNT_NM + CNT_IN_POLY_NM), trans)
    gate_bar = draw(top, "Metal1", pya.Box(fingers[0].center().x - CNT_NM // 2 - V1_END_NM, bar_bottom,
                                           fingers[-1].center().x + CNT_NM // 2 + V1_END_NM, bar_top), trans)

    # source bar, as far below as the gate bar is above
    source_top = activ.bottom - (bar_bottom - activ.top)
    source_bottom = source_top - (bar_top - bar_bottom)
    for strip in sources:
        draw(top, "Metal1", pya.Box(strip.left, source_bottom, strip.right, strip.bottom), trans)
    source_bar = draw(top, "Metal1", pya.Box(sources[0].left, source_bottom, sources[-1].right, source_top), trans)

    # drain bus, up to three rows of Via1 a strip
    pitch = V1_NM + V1_ARRAY_SPACE_NM
    rows = max(1, min(3, (height - 2 * V1_END_NM - V1_NM) // pitch + 1))
    span = V1_NM + (rows - 1) * pitch
    first = activ.center().y - span // 2
    for strip in drains:
        x = strip.center().x
        for row in range(rows):
            y = first + row * pitch
            draw(top, "Via1", pya.Box(x - V1_NM // 2, y, x + V1_NM // 2, y + V1_NM), trans)
        pad = V1_NM // 2 + V1_IN_M1_NM
        draw(top, "Metal1", pya.Box(x - pad, first - V1_END_NM, x + pad, first + span + V1_END_NM), trans)
    bus_reach = V1_NM // 2 + V1_END_NM
    drain_bus = draw(top, "Metal2", pya.Box(drains[0].center().x - bus_reach, first - V1_END_NM,
                                            drains[-1].center().x + bus_reach, first + span + V1_END_NM), trans)
    return {"gate_bar": gate_bar, "source_bar": source_bar, "drain_bus": drain_bus,
            "activ": activ.transformed(trans), "sources": [strip.transformed(trans) for strip in sources]}


def ptap_ring(top, inner, width=RING_NM):
    """A closed ptap1 ring round inner, four strips abutting at the corners under one Metal1 frame.
    Returns the ring's outer box and the frame's."""
    layout = top.layout()
    outer = inner.enlarged(width, width)
    side = outer.height() - 2 * width
    strips = [
        (outer.width(), width, outer.left, outer.bottom),
        (outer.width(), width, outer.left, outer.top - width),
        (width, side, outer.left, outer.bottom + width),
        (width, side, outer.right - width, outer.bottom + width),
    ]
    for w, l, x, y in strips:
        tap = pcell(layout, "ptap1", {"w": um_text(w / 1000), "l": um_text(l / 1000)})
        top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(x, y)))
    inset = 100
    frame_outer = outer.enlarged(-inset, -inset)
    frame_inner = inner.enlarged(inset, inset)
    top.shapes(layer(layout, "Metal1")).insert(pya.Region(frame_outer) - pya.Region(frame_inner))
    return outer, frame_outer
