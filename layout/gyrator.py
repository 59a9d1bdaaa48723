import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402

WIRE_NM = 300
GAP_NM = 1000
RING_GAP_NM = 600


def gyrator(layout, sizes):
    """M2 is mirrored, so that M1's gate bar and M2's source bar meet at the top as X."""
    top = layout.create_cell("gyrator")
    g = sizes["gyrator"]
    for name in ("m1", "m2", "rf"):
        if g[name]["model"] not in common.PCELL:
            raise RuntimeError(f"gyrator.{name}: no PCell for the model {g[name]['model']}")

    m1 = common.nmos(top, g["m1"], 0)
    m2 = common.nmos(top, g["m2"], m1["activ"].right + GAP_NM, mirrored=True)

    # guard ring round both
    reach = m1["gate_bar"].top - m1["activ"].top + 400
    inner = pya.Box(m1["activ"].left - RING_GAP_NM, min(m1["activ"].bottom, m2["activ"].bottom) - reach,
                    m2["activ"].right + RING_GAP_NM, max(m1["activ"].top, m2["activ"].top) + reach)
    outer, frame = common.ptap_ring(top, inner)
    ring_y = (outer.bottom + inner.bottom) // 2
    for strip in m1["sources"]:
        common.draw(top, "Metal1", pya.Box(strip.left, ring_y, strip.right, strip.bottom))

    # X, up across the ring
    gate, source = m1["gate_bar"], m2["source_bar"]
    gap_x = (m1["activ"].right + m2["activ"].left) // 2
    half_bar = gate.height() // 2
    common.draw(top, "Metal1", pya.Box(gate.right, gate.bottom, gap_x + half_bar, gate.top))
    common.draw(top, "Metal1", pya.Box(gap_x - half_bar, min(gate.bottom, source.bottom),
                                       gap_x + half_bar, max(gate.top, source.top)))
    common.draw(top, "Metal1", pya.Box(gap_x - half_bar, source.bottom, source.left, source.top))
    common.via1(top, gap_x, gate.center().y)
    x_pin_y = outer.top + GAP_NM
    common.wire(top, "Metal2", gap_x, gate.center().y, gap_x, x_pin_y, WIRE_NM)

    # Rf below the ring, Y at its left end
    rf = g["rf"]
    resistor = common.pcell(layout, common.PCELL[rf["model"]],
                            {"w": common.um_text(rf["w_um"]), "l": common.um_text(rf["l_um"]), "b": str(rf["b"])})
    turn = pya.Trans(3, False, 0, 0)
    extent = resistor.bbox().transformed(turn)
    place = pya.Trans(3, False, outer.left - extent.left, outer.bottom - GAP_NM - extent.top)
    top.insert(pya.CellInstArray(resistor.cell_index(), place))
    ends = sorted((box.transformed(place) for box in common.boxes(resistor, "Metal1")), key=lambda box: box.left)
    if len(ends) != 2:
        raise RuntimeError(f"rppd {rf}: expected two Metal1 ends, found {len(ends)}")
    rf_y, rf_z = ends[0].center(), ends[-1].center()
    common.via1(top, rf_y.x, rf_y.y)
    common.via1(top, rf_z.x, rf_z.y)

    # Y, round the left of the ring
    y_x = outer.left - GAP_NM
    y_bus = m1["drain_bus"]
    common.draw(top, "Metal2", pya.Box(y_x - WIRE_NM // 2, y_bus.bottom, y_bus.left, y_bus.top))
    common.wire(top, "Metal2", y_x, y_bus.center().y, y_x, rf_y.y, WIRE_NM)
    common.wire(top, "Metal2", y_x, rf_y.y, rf_y.x, rf_y.y, WIRE_NM)

    # Z, down across the ring
    bar = m2["gate_bar"]
    margin = common.V1_NM + common.V1_END_NM
    z_x = min(max(rf_z.x, bar.left + margin), bar.right - margin)
    common.via1(top, z_x, bar.center().y)
    common.wire(top, "Metal2", z_x, bar.center().y, z_x, rf_z.y, WIRE_NM)
    common.wire(top, "Metal2", z_x, rf_z.y, rf_z.x, rf_z.y, WIRE_NM)

    # VDDC
    vddc_bus = m2["drain_bus"]
    vddc_x = outer.right + GAP_NM
    common.draw(top, "Metal2", pya.Box(vddc_bus.right, vddc_bus.bottom, vddc_x + WIRE_NM // 2, vddc_bus.top))

    # ports
    half = WIRE_NM // 2
    common.label(top, "Metal2", "X", pya.Box(gap_x - half, x_pin_y - half, gap_x + half, x_pin_y + half))
    y_mid = y_bus.center().y
    common.label(top, "Metal2", "Y", pya.Box(y_x - half, y_mid - half, y_x + half, y_mid + half))
    v_mid = vddc_bus.center().y
    common.label(top, "Metal2", "VDDC", pya.Box(vddc_x - half, v_mid - half, vddc_x + half, v_mid + half))
    common.label(top, "Metal1", "VSS", pya.Box(frame.left, frame.bottom, inner.left - 100, inner.bottom - 100))
    return top


# sizes and out come from KLayout's -rd
layout = common.new_layout()
cell = gyrator(layout, common.read_sizes(sizes))
print(f"gyrator: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
