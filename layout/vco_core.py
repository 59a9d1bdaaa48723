import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402

LAYER = common.LAYER
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN = {"Metal1": (8, 2, 25), "Metal2": (10, 2, 25), "Metal3": (30, 2, 25), "Metal4": (50, 2, 25)}
KIT_MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

RULES = common.RULES
CNT_NM = common.CNT_NM
CNT_PITCH_NM = CNT_NM + RULES.nm("Cnt_b1")
VIA_NM = common.V1_NM
PAD_NM = VIA_NM + 2 * common.V1_END_NM
# a square over the minimum area of Metal2 to Metal5
STACK_PAD_NM = 400
TOP_VIA_NM = RULES.nm("TV1_a")
TOP_VIA_PAD_NM = TOP_VIA_NM + 2 * RULES.nm("TV1_c")
TOP_PAD_NM = RULES.nm("TM1_a")
GATE_END_NM = RULES.nm("Gat_c")

UNIT_GAP_NM = 300
DUMMY_GAP_NM = 300
TRACK_NM = 360
TRACK_PITCH_NM = 800
TRACK_CLEAR_NM = 700
GATE_TRACK_NM = 1200
SPINE_NM = 400
RING_NM = 500
RING_GAP_NM = 600
# the isolbox PCell's n-well ring at its default width; the clearance inside it keeps the kit's nmosi rules
ISOLBOX_RING_NM = 1050
ISOLBOX_CLEAR_NM = 700


def grid(value, step=10):
    return int(-(-value // step) * step)


def draw(cell, name, box):
    cell.shapes(cell.layout().layer(*LAYER[name])).insert(box)
    return box


def rect(cell, name, x1, y1, x2, y2):
    return draw(cell, name, pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    half = size // 2
    return draw(cell, name, pya.Box(x - half, y - half, x + half, y + half))


def wire(cell, name, x1, y1, x2, y2, width):
    """A straight wire, each end grown by half its width."""
    half = width // 2
    return rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def pin(cell, metal, text, box):
    layer, purpose, text_purpose = PIN[metal]
    cell.shapes(cell.layout().layer(layer, purpose)).insert(box)
    cell.shapes(cell.layout().layer(layer, text_purpose)).insert(pya.Text(text, box.center().x, box.center().y))


def stack(cell, x, y, bottom, top):
    """Vias from metal bottom up to metal top at (x, y). Pads between the two ends are grown to the metals'
    minimum area, since nothing else widens them."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        name = METALS[level]
        size = PAD_NM if level in (low, high) else STACK_PAD_NM
        if name == "TopMetal1":
            size = TOP_PAD_NM
        elif name == "Metal5" and high > level:
            size = TOP_VIA_PAD_NM
        square(cell, name, x, y, size)
    for level in range(low, high):
        size = TOP_VIA_NM if VIAS[level] == "TopVia1" else VIA_NM
        square(cell, VIAS[level], x, y, size)


def unique_boxes(cell, name):
    """Boxes of a layer without repeats, which the kit's pmos PCell draws."""
    return sorted({(b.left, b.bottom, b.right, b.top) for b in common.boxes(cell, name)})


def unit(layout, spec, count):
    """The kit's PCell for count fingers of the device spec, and its Activ's extent."""
    finger_um = spec["w_um"] / spec["ng"]
    cell = common.pcell(layout, KIT_MOS[spec["model"]], {"w": common.um_text(round(finger_um * count, 4)),
                                                         "l": common.um_text(spec["l_um"]), "ng": str(count)})
    activ = pya.Box()
    for box in common.boxes(cell, "Activ"):
        activ += box
    return cell, activ


def runs(labels):
    grouped = []
    for label in labels:
        if grouped and grouped[-1][0] == label:
            grouped[-1][1] += 1
        else:
            grouped.append([label, 1])
    return grouped


def abba(count, first="a", second="b"):
    """ABBA order of count fingers. For a multiple of four it is mirror-symmetric and each device is centred;
    for two more it is antisymmetric and the two centroids meet in the middle."""
    return [(first, second, second, first)[i % 4] for i in range(count)]


def finger_row(top, labels, devices, y, above, below, span=None):
    """One row of the kit's MOS PCells, a unit for each run of equal labels, centred on x = 0 with its Activ
    from y up. devices maps a label to its sizes and its gate, drain and source nets. Gates are strapped
    above into the M2 tracks of the nets in above, sources and drains below into those in below, each track
    across the row unless span gives its x extent."""
    layout = top.layout()
    span = span or {}
    units = []
    for label, count in runs(labels):
        units.append((label, count, *unit(layout, devices[label]["sizes"], count)))
    width = sum(unit[3].width() for unit in units) + UNIT_GAP_NM * (len(units) - 1)
    x = -(width // 2)
    x -= x % 5
    height = max(unit[3].height() for unit in units)
    gate_y = {net: y + height + GATE_TRACK_NM + i * TRACK_PITCH_NM for i, net in enumerate(above)}
    sd_y = {net: y - TRACK_CLEAR_NM - i * TRACK_PITCH_NM for i, net in enumerate(below)}
    # Every stub and strip runs to the farthest track, whichever it lands on, so that the two devices of a
    # row carry the same Metal1 and cross each other's tracks alike.
    top_track, bottom_track = max(gate_y.values()), min(sd_y.values())
    left = x
    for label, count, cell, activ in units:
        trans = pya.Trans(x - activ.left, y - activ.bottom)
        top.insert(pya.CellInstArray(cell.cell_index(), trans))
        nets = devices[label]
        strips = [pya.Box(*b).transformed(trans) for b in unique_boxes(cell, "Metal1")
                  if b[3] - b[1] >= activ.height()]
        fingers = [pya.Box(*b).transformed(trans) for b in unique_boxes(cell, "GatPoly")]
        if len(strips) != count + 1 or len(fingers) != count:
            raise RuntimeError(f"{nets['sizes']}: the PCell drew {len(strips)} strips for {len(fingers)} fingers")

        # gate strap
        bar_bottom = y + activ.height() + common.M1_WIDE_SPACE_NM + 30
        cont_bottom = bar_bottom + common.V1_END_NM
        for finger in fingers:
            square(top, "Cont", finger.center().x, cont_bottom + CNT_NM // 2, CNT_NM)
        reach = CNT_NM // 2 + common.CNT_IN_POLY_NM
        rect(top, "GatPoly", fingers[0].center().x - reach, fingers[0].top,
             fingers[-1].center().x + reach, cont_bottom + CNT_NM + common.CNT_IN_POLY_NM)
        bar_half = CNT_NM // 2 + common.V1_END_NM
        bar = rect(top, "Metal1", fingers[0].center().x - bar_half, bar_bottom,
                   fingers[-1].center().x + bar_half, cont_bottom + CNT_NM + common.V1_END_NM)
        stub_x = (bar.left + bar.right) // 2
        stub_x -= stub_x % 5
        wire(top, "Metal1", stub_x, bar.center().y, stub_x, top_track, PAD_NM)
        stack(top, stub_x, gate_y[nets["gate"]], "Metal1", "Metal2")

        # sources and drains, counted from the outer end of the unit, so that the halves mirror
        right_half = 2 * x + activ.width() > 0
        for i, strip in enumerate(strips):
            rect(top, "Metal1", strip.left, strip.bottom, strip.right, bottom_track)
            outer_index = len(strips) - 1 - i if right_half else i
            net = nets["source"] if outer_index % 2 == 0 else nets["drain"]
            stack(top, strip.center().x, sd_y[net], "Metal1", "Metal2")
        x += activ.width() + UNIT_GAP_NM
    right = x - UNIT_GAP_NM

    # Dummies are gate poly over field, not tied-off transistors: they keep the end fingers' poly
    # surroundings like the inner ones', and LVS sees no device that it would have to merge or drop.
    l_nm = round(devices[labels[0]]["sizes"]["l_um"] * 1000)
    rect(top, "GatPoly", left - DUMMY_GAP_NM - l_nm, y - GATE_END_NM, left - DUMMY_GAP_NM, y + height + GATE_END_NM)
    l_nm = round(devices[labels[-1]]["sizes"]["l_um"] * 1000)
    rect(top, "GatPoly", right + DUMMY_GAP_NM, y - GATE_END_NM, right + DUMMY_GAP_NM + l_nm,
         y + height + GATE_END_NM)

    def tracks(levels):
        drawn = {}
        for net, ty in levels.items():
            x1, x2 = span.get(net, (left - 500, right + 500))
            drawn[net] = wire(top, "Metal2", x1, ty, x2, ty, TRACK_NM)
        return drawn

    return {"left": left, "right": right, "bottom": min(sd_y.values()) - TRACK_NM // 2,
            "top": max(gate_y.values()) + TRACK_NM // 2, "above": tracks(gate_y), "below": tracks(sd_y)}


def row_reach(devices, labels, above, below):
    """The extent of a finger_row below its Activ and above its Activ's top, for stacking rows."""
    height = max(round(devices[label]["sizes"]["w_um"] / devices[label]["sizes"]["ng"] * 1000) for label in labels)
    return TRACK_CLEAR_NM + (len(below) - 1) * TRACK_PITCH_NM + TRACK_NM // 2, \
        height + GATE_TRACK_NM + (len(above) - 1) * TRACK_PITCH_NM + TRACK_NM // 2


def tap_ring(top, inner, kind, width=RING_NM):
    """A closed tap ring of plain layers round inner, ptap or ntap, contacted all round under a Metal1 frame.
    The kit's ptap1 and ntap1 PCells carry labels that its LVS extracts as tap devices, which no schematic
    holds, so the ring is drawn from layers."""
    outer = inner.enlarged(width, width)
    ring = pya.Region(outer) - pya.Region(inner)
    top.shapes(top.layout().layer(*LAYER["Activ"])).insert(ring)
    if kind == "ptap":
        top.shapes(top.layout().layer(*LAYER["pSD"])).insert(
            pya.Region(outer.enlarged(30, 30)) - pya.Region(inner.enlarged(-30, -30)))
    else:
        top.shapes(top.layout().layer(*LAYER["NWell"])).insert(outer.enlarged(240, 240))
    inset = (width - CNT_NM) // 2 - 50
    frame = pya.Region(outer.enlarged(-inset, -inset)) - pya.Region(inner.enlarged(inset, inset))
    top.shapes(top.layout().layer(*LAYER["Metal1"])).insert(frame)
    half = width // 2
    for y in (outer.bottom + half, outer.top - half):
        xs = outer.left + half
        while xs <= outer.right - half:
            square(top, "Cont", xs, y, CNT_NM)
            xs += CNT_PITCH_NM
    for x in (outer.left + half, outer.right - half):
        ys = outer.bottom + half + CNT_PITCH_NM
        while ys <= outer.top - half - CNT_PITCH_NM:
            square(top, "Cont", x, ys, CNT_NM)
            ys += CNT_PITCH_NM
    return outer


def m2_box(layout, sizes):
    """M2 of one gyrator, drawn for the left side: the drain bus leaves to the left (VDDC) and Z leaves upward
    from the right end of the gate bar. In an isolbox the ptap ring round M2 is its bulk X, with the source
    bar tied to it; without one the ring is VSS and X is the source bar alone."""
    cell = layout.create_cell("m2_box")
    g = sizes["gyrator"]
    m2 = common.nmos(cell, g["m2"], 0)
    activ = m2["activ"]
    l_nm = round(g["m2"]["l_um"] * 1000)

    # dummy poly
    for x1 in (activ.left - DUMMY_GAP_NM - l_nm, activ.right + DUMMY_GAP_NM):
        rect(cell, "GatPoly", x1, activ.bottom - GATE_END_NM, x1 + l_nm, activ.top + GATE_END_NM)

    # ptap ring
    source = m2["source_bar"]
    inner = pya.Box(activ.left - RING_GAP_NM - l_nm - DUMMY_GAP_NM, source.bottom - 400,
                    activ.right + RING_GAP_NM + l_nm + DUMMY_GAP_NM, m2["gate_bar"].top + 400)
    ring = tap_ring(cell, inner, "ptap")
    box = g.get("isolbox")
    outer = ring
    drawn = None
    if box:
        rect(cell, "Metal1", source.left, ring.bottom + 100, source.right, source.top)

        # isolbox, grown where the sizes file's box cannot hold M2 and its ring
        clear = ISOLBOX_CLEAR_NM + ISOLBOX_RING_NM
        l_box = grid(max(round(box["l_um"] * 1000), ring.width() + 2 * clear))
        w_box = grid(max(round(box["w_um"] * 1000), ring.height() + 2 * clear))
        drawn = (l_box / 1000, w_box / 1000)
        iso = common.pcell(layout, "isolbox", {"l": common.um_text(drawn[0]), "w": common.um_text(drawn[1]),
                                               "cont_ring": "O"})
        # the PCell's inner p-well runs from (0, 0) to (l - 2 ring, w - 2 ring)
        inner_w, inner_h = l_box - 2 * ISOLBOX_RING_NM, w_box - 2 * ISOLBOX_RING_NM
        dx = ring.center().x - inner_w // 2
        dy = ring.center().y - inner_h // 2
        dx -= dx % 5
        dy -= dy % 5
        cell.insert(pya.CellInstArray(iso.cell_index(), pya.Trans(dx, dy)))
        outer = pya.Box(dx - ISOLBOX_RING_NM, dy - ISOLBOX_RING_NM, dx + inner_w + ISOLBOX_RING_NM,
                        dy + inner_h + ISOLBOX_RING_NM)

    # VDDC, the drain bus out to the left across the rings
    bus = m2["drain_bus"]
    rect(cell, "Metal2", outer.left - 600, bus.bottom, bus.left, bus.top)
    if box:
        # The n-well ring goes to VDDC through the PCell's own contacts. The kit's LVS cannot see this: it
        # connects the isolbox's nBuLay to nothing but the device and takes no tap under Recog.diode.
        nwell_ring_x = outer.left + ISOLBOX_RING_NM // 2 + 15
        for yv in range(bus.bottom + PAD_NM // 2, bus.top - PAD_NM // 2 + 1, 500):
            stack(cell, nwell_ring_x, yv, "Metal1", "Metal2")

    # Z, up from the gate bar's right end
    bar = m2["gate_bar"]
    z_x = bar.right - PAD_NM // 2
    z_x -= z_x % 5
    stack(cell, z_x, bar.center().y, "Metal1", "Metal2")
    z_top = outer.top + 400
    wire(cell, "Metal2", z_x, bar.center().y, z_x, z_top, SPINE_NM)
    return cell, {"outer": outer, "ring": ring, "source": source, "vddc_y": bus.center().y, "z": (z_x, z_top),
                  "drawn_um": drawn}


def row_width(layout, labels, devices):
    units = [unit(layout, devices[label]["sizes"], count)[1] for label, count in runs(labels)]
    return sum(activ.width() for activ in units) + UNIT_GAP_NM * (len(units) - 1)


def resistor(layout, spec):
    cell = common.pcell(layout, "rppd", {"w": common.um_text(spec["w_um"]), "l": common.um_text(spec["l_um"]),
                                         "b": str(spec["b"])})
    ends = sorted(common.boxes(cell, "Metal1"), key=lambda box: box.bottom)
    if len(ends) != 2:
        raise RuntimeError(f"rppd {spec}: expected two Metal1 ends, found {len(ends)}")
    return cell, ends


def capacitor(layout, spec):
    cell = common.pcell(layout, "cmim", {"w": common.um_text(spec["w_um"]), "l": common.um_text(spec["l_um"])})
    return cell, common.boxes(cell, "Metal5")[0], common.boxes(cell, "TopMetal1")[0]


def vco_core(layout, sizes):
    top = layout.create_cell("vco_core")
    g, c = sizes["gyrator"], sizes["core"]
    for name, models in (("m1", KIT_MOS), ("m2", KIT_MOS), ("rf", ("rppd",))):
        if g[name]["model"] not in models:
            raise RuntimeError(f"gyrator.{name}: no PCell for the model {g[name]['model']}")
    if "varactor" in c:
        raise RuntimeError("core.varactor: the varactor pair is not drawn yet")
    for name, spec in (("gyrator.m1", g["m1"]), ("gyrator.m2", g["m2"]), ("core.load", c["load"]),
                       ("core.mirror", c["mirror"]), ("core.tune", c["tune"]), ("core.pair", c.get("pair"))):
        finger_nm = spec and spec["w_um"] / spec["ng"] * 1000
        if spec and abs(finger_nm / 5 - round(finger_nm / 5)) > 1e-6:
            print(f"warning: {name}: the finger width {finger_nm / 1000:.4f} um is off the 5 nm grid; "
                  f"the PCell rounds it, and LVS sees another W")

    # NMOS rows, bottom up
    rows = []
    if "pair" in c:
        rows.append(("pair", abba(2 * c["pair"]["ng"]),
                     {"a": {"sizes": c["pair"], "gate": "XN", "drain": "XP", "source": "VSS"},
                      "b": {"sizes": c["pair"], "gate": "XP", "drain": "XN", "source": "VSS"}},
                     ["XP", "XN"], ["VSS", "XP", "XN"]))
    rows.append(("tune", abba(2 * c["tune"]["ng"]),
                 {"a": {"sizes": c["tune"], "gate": "VCTRL", "drain": "XP", "source": "VSS"},
                  "b": {"sizes": c["tune"], "gate": "VCTRL", "drain": "XN", "source": "VSS"}},
                 ["VCTRL"], ["VSS", "XP", "XN"]))
    rows.append(("m1", abba(2 * g["m1"]["ng"]),
                 {"a": {"sizes": g["m1"], "gate": "XP", "drain": "YP", "source": "VSS"},
                  "b": {"sizes": g["m1"], "gate": "XN", "drain": "YN", "source": "VSS"}},
                 ["XP", "XN"], ["VSS", "YP", "YN"]))
    half = max(row_width(layout, labels, devices) for _, labels, devices, _, _ in rows) // 2
    x_spine = grid(half + 1500)
    ring_inner_x = x_spine + 800
    ring_mid_x = ring_inner_x + RING_NM // 2
    span = {"XP": (-x_spine - 200, x_spine + 200), "XN": (-x_spine - 200, x_spine + 200),
            "VSS": (-ring_mid_x, ring_mid_x)}
    placed = {}
    cursor = 0
    for name, labels, devices, above, below in rows:
        low, high = row_reach(devices, labels, above, below)
        y = grid(cursor + low)
        placed[name] = finger_row(top, labels, devices, y, above, below, span)
        cursor = placed[name]["top"] + TRACK_PITCH_NM
    first = placed[rows[0][0]]
    nmos_inner = pya.Box(-ring_inner_x, first["bottom"] - 600, ring_inner_x, cursor - TRACK_PITCH_NM + 600)
    nmos_ring = tap_ring(top, nmos_inner, "ptap")
    for name in placed:
        vss = placed[name]["below"]["VSS"].center().y
        for side in (-1, 1):
            stack(top, side * ring_mid_x, vss, "Metal1", "Metal2")

    # PMOS rows, ABBA over BAAB
    load, mirror = c["load"], c["mirror"]
    devices = {"a": {"sizes": load, "gate": "IBP", "drain": "YP", "source": "VDDC"},
               "b": {"sizes": load, "gate": "IBP", "drain": "YN", "source": "VDDC"},
               "r": {"sizes": mirror, "gate": "IBP", "drain": "IBP", "source": "VDDC"}}
    order = abba(load["ng"])
    swapped = ["b" if label == "a" else "a" for label in order]
    middle = len(order) // 2
    upper_ref = (mirror["ng"] + 1) // 2
    pmos_labels = [order[:middle] + ["r"] * upper_ref + order[middle:],
                   swapped[:middle] + ["r"] * (mirror["ng"] - upper_ref) + swapped[middle:]]
    pmos_labels = [labels for labels in pmos_labels if labels]
    pmos_half = max(row_width(layout, labels, devices) for labels in pmos_labels) // 2
    above, below = ["IBP"], ["VDDC", "YP", "YN", "IBP"]
    pmos_ring_x = grid(pmos_half + 1200)

    # M2 boxes
    box_cell, box = m2_box(layout, sizes)
    ring, outer = box["ring"], box["outer"]
    if box["drawn_um"]:
        print(f"isolbox drawn {box['drawn_um'][0]:g} x {box['drawn_um'][1]:g} um (l x w), "
              f"sizes file {g['isolbox']['l_um']:g} x {g['isolbox']['w_um']:g} um")
    gap = max(4000, 2 * (x_spine + 500 - (outer.right - ring.left)))
    gap = grid(gap)
    vddc_x = grid(gap // 2 + outer.width() + 1000)
    span_vddc = {"VDDC": (-vddc_x - 200, vddc_x + 200)}

    pmos = []
    cursor = nmos_ring.top + 2500
    for labels in reversed(pmos_labels):
        low, high = row_reach(devices, labels, above, below)
        y = grid(cursor + low)
        pmos.append(finger_row(top, labels, devices, y, above, below, span_vddc))
        cursor = pmos[-1]["top"] + TRACK_PITCH_NM
    pmos_inner = pya.Box(-pmos_ring_x, pmos[0]["bottom"] - 600, pmos_ring_x, cursor - TRACK_PITCH_NM + 600)
    pmos_ring = tap_ring(top, pmos_inner, "ntap")
    ntap_mid_x = pmos_ring_x + RING_NM // 2
    for row in pmos:
        vy = row["below"]["VDDC"].center().y
        for side in (-1, 1):
            stack(top, side * ntap_mid_x, vy, "Metal1", "Metal2")
            stack(top, side * vddc_x, vy, "Metal2", "Metal3")

    # IBP and its decoupling cap
    ibp_low = pmos[0]["below"]["IBP"].center().y
    ibp_high = pmos[-1]["above"]["IBP"].center().y
    wire(top, "Metal3", 0, ibp_low, 0, ibp_high, SPINE_NM)
    for row in pmos:
        stack(top, 0, row["below"]["IBP"].center().y, "Metal2", "Metal3")
        stack(top, 0, row["above"]["IBP"].center().y, "Metal2", "Metal3")
    stack(top, 0, ibp_high, "Metal3", "TopMetal1")
    decoupling, plate, top_plate = capacitor(layout, c["decoupling"])
    cap_y = pmos_ring.top + 2000 - plate.bottom
    cap_x = -(plate.left + plate.right) // 2
    cap_x -= cap_x % 5
    top.insert(pya.CellInstArray(decoupling.cell_index(), pya.Trans(cap_x, cap_y)))
    rect(top, "TopMetal1", -TOP_PAD_NM // 2, ibp_high - TOP_PAD_NM // 2, TOP_PAD_NM // 2,
         top_plate.bottom + cap_y + 500)
    ntap_top_y = pmos_ring.top - RING_NM // 2
    for side in (-1, 1):
        tab_x = side * (plate.width() // 4)
        tab_x -= tab_x % 5
        stack(top, tab_x, ntap_top_y, "Metal1", "Metal5")
        rect(top, "Metal5", tab_x - 500, ntap_top_y, tab_x + 500, plate.bottom + cap_y + 500)

    # one side, drawn on the left and mirrored
    y_spine = 1200
    rf_cell, rf_ends = resistor(layout, g["rf"])
    turn = pya.Trans(1, False, 0, 0)
    y_end = rf_ends[0].transformed(turn).center()
    z_end = rf_ends[-1].transformed(turn).center()
    rf_y = grid(nmos_ring.bottom - 2500)
    rf_place = pya.Trans(1, False, -y_spine - y_end.x, rf_y - y_end.y)
    z_x_rf = z_end.x - y_end.x - y_spine

    iso_top = rf_y - 2500
    box_place = pya.Trans(-gap // 2 - outer.right, iso_top - outer.top)
    placed_outer = outer.transformed(box_place)
    placed_ring = ring.transformed(box_place)
    z_x, z_y = box_place.disp.x + box["z"][0], box_place.disp.y + box["z"][1]
    vddc_y = box_place.disp.y + box["vddc_y"]
    if max(z_x, z_x_rf) > -y_spine - 1000:
        raise RuntimeError("Z would run into Y beside the axis")

    rmid_cell, rmid_ends = resistor(layout, c["damping"])
    tank_cell, tank_plate, tank_top = capacitor(layout, c["tank"])
    rmid_half = round(c["damping"]["w_um"] * 1000) // 2 + 200
    tank_center_y = placed_outer.bottom - 3000 - tank_plate.height() // 2
    tank_x = -(rmid_half + 1000) - tank_plate.right
    tank_y = tank_center_y - tank_plate.center().y
    tank_x -= tank_x % 5
    tank_y -= tank_y % 5

    side = layout.create_cell("vco_core_side")
    side.insert(pya.CellInstArray(rf_cell.cell_index(), rf_place))
    side.insert(pya.CellInstArray(box_cell.cell_index(), box_place))
    side.insert(pya.CellInstArray(tank_cell.cell_index(), pya.Trans(tank_x, tank_y)))
    x_top = max(placed["m1"]["above"][net].center().y for net in ("XP", "XN")) + 200
    y_top = max(row["below"][net].center().y for row in pmos for net in ("YP", "YN")) + 200

    # Y
    wire(side, "Metal3", -y_spine, y_top, -y_spine, rf_y, SPINE_NM)
    stack(side, -y_spine, rf_y, "Metal1", "Metal3")

    # Z
    stack(side, z_x_rf, rf_y, "Metal1", "Metal2")
    wire(side, "Metal2", z_x, z_y, z_x, rf_y, SPINE_NM)
    wire(side, "Metal2", min(z_x, z_x_rf), rf_y, max(z_x, z_x_rf), rf_y, SPINE_NM)

    # X
    tank_top_box = tank_top.transformed(pya.Trans(tank_x, tank_y))
    wire(side, "Metal3", -x_spine, x_top, -x_spine, tank_top_box.center().y, SPINE_NM)
    if not placed_ring.left + 400 <= -x_spine <= placed_ring.right - 400:
        raise RuntimeError("the X spine misses M2's ring")
    if box["drawn_um"]:
        stack(side, -x_spine, placed_ring.top - RING_NM // 2, "Metal1", "Metal3")
    else:
        source = box["source"].transformed(box_place)
        tap_x = max(-x_spine, source.left + PAD_NM // 2)
        stack(side, tap_x, source.center().y, "Metal1", "Metal2")
        wire(side, "Metal2", -x_spine, source.center().y, tap_x, source.center().y, SPINE_NM)
        stack(side, -x_spine, source.center().y, "Metal2", "Metal3")

        # plain ring on VSS
        ring_y = (placed_ring.top + placed_ring.bottom) // 2
        ring_x = placed_ring.right - RING_NM // 2
        stack(side, ring_x, ring_y, "Metal1", "Metal4")
        wire(side, "Metal4", ring_x, ring_y, 0, ring_y, 600)
    stack(side, -x_spine, tank_top_box.center().y, "Metal3", "TopMetal1")
    rect(side, "TopMetal1", -x_spine - TOP_PAD_NM // 2, tank_top_box.center().y - TOP_PAD_NM // 2,
         tank_top_box.left + 500, tank_top_box.center().y + TOP_PAD_NM // 2)

    # VDDC
    vddc_top = max(row["below"]["VDDC"].center().y for row in pmos)
    stack(side, -vddc_x, vddc_y, "Metal2", "Metal3")
    rect(side, "Metal2", -vddc_x - SPINE_NM // 2, vddc_y - SPINE_NM // 2, placed_outer.left, vddc_y + SPINE_NM // 2)
    wire(side, "Metal3", -vddc_x, vddc_y, -vddc_x, vddc_top, SPINE_NM)

    top.insert(pya.CellInstArray(side.cell_index(), pya.Trans()))
    top.insert(pya.CellInstArray(side.cell_index(), pya.Trans(2, True, 0, 0)))

    # row tracks onto the spines
    for name, row in placed.items():
        for level in ("above", "below"):
            for net, track in row[level].items():
                if net in ("XP", "XN"):
                    stack(top, -x_spine if net == "XP" else x_spine, track.center().y, "Metal2", "Metal3")
    for row in pmos + [placed["m1"]]:
        stack(top, -y_spine, row["below"]["YP"].center().y, "Metal2", "Metal3")
        stack(top, y_spine, row["below"]["YN"].center().y, "Metal2", "Metal3")

    # tank midpoint
    rmid_place = pya.Trans(-round(c["damping"]["w_um"] * 1000) // 2, 0)
    rmid_center = (rmid_ends[0].top + rmid_ends[1].bottom) // 2
    rmid_place = pya.Trans(rmid_place.disp.x - rmid_place.disp.x % 5, tank_center_y - rmid_center)
    top.insert(pya.CellInstArray(rmid_cell.cell_index(), rmid_place))
    mid_end = rmid_ends[0].transformed(rmid_place).center()
    vss_end = rmid_ends[1].transformed(rmid_place).center()
    stack(top, 0, mid_end.y, "Metal1", "Metal5")
    plate_edge = tank_x + tank_plate.right
    rect(top, "Metal5", plate_edge - 200, mid_end.y - 310, -plate_edge + 200, mid_end.y + 310)
    vss_ring_y = nmos_ring.bottom + RING_NM // 2
    stack(top, 0, vss_ring_y, "Metal1", "Metal4")
    wire(top, "Metal4", 0, vss_ring_y, 0, vss_end.y, 600)
    stack(top, 0, vss_end.y, "Metal1", "Metal4")

    # ports
    def mark(metal, text, x, y):
        pin(top, metal, text, pya.Box(x - 100, y - 100, x + 100, y + 100))

    mid_y = (nmos_ring.top + nmos_ring.bottom) // 2
    mark("Metal3", "XP", -x_spine, mid_y)
    mark("Metal3", "XN", x_spine, mid_y)
    vctrl = placed["tune"]["above"]["VCTRL"]
    mark("Metal2", "VCTRL", vctrl.left + 300, vctrl.center().y)
    ibp = pmos[-1]["above"]["IBP"]
    mark("Metal2", "IBP", ibp.left + 300, ibp.center().y)
    mark("Metal2", "VDDC", -vddc_x, vddc_top)
    mark("Metal1", "VSS", nmos_ring.left + RING_NM // 2, mid_y)
    stub_x, stub_y = -vddc_x - 2000, pmos_ring.top
    rect(top, "Metal2", stub_x - 1000, stub_y - 200, stub_x + 1000, stub_y + 200)
    mark("Metal2", "VVAR", stub_x, stub_y)
    return top


# sizes and out come from KLayout's -rd
layout = common.new_layout()
cell = vco_core(layout, common.read_sizes(sizes))
print(f"vco_core: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um, {cell.dbbox().area():.0f} um2")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
