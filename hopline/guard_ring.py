import argparse
import sys

import klayout.db as db

from hopline import gds

# GDS layer and datatype, from the kit's sg13g2.lyp
LAYER = {
    "Activ": (1, 0), "Activ.filler": (1, 22), "GatPoly": (5, 0), "GatPoly.filler": (5, 22), "Cont": (6, 0),
    "nSD.block": (7, 21), "Metal1": (8, 0), "Metal1.filler": (8, 22), "Metal1.slit": (8, 24), "pSD": (14, 0),
    "RES": (24, 0), "NWell": (31, 0), "nBuLay": (32, 0), "EdgeSeal": (39, 0), "PWell.block": (46, 21),
    "DigiSub": (60, 0), "Recog.diode": (99, 31), "PolyRes": (128, 0),
}

TAP = {"NMOS": "ptap", "PMOS": "ntap"}


class LayoutError(Exception):
    pass


class Device:
    """The gates on one piece of n-type or p-type Activ, reported together."""

    def __init__(self, kind, gates, well):
        self.kind = kind
        self.gates = gates
        self.well = well

    def centre_um(self, dbu):
        centre = self.gates.bbox().center()
        return centre.x * dbu, centre.y * dbu


class Ring:
    def __init__(self, tap, polygon, well, tied):
        self.tap = tap
        self.hole = db.Region()
        for index in range(polygon.holes()):
            self.hole.insert(db.Polygon(list(polygon.each_point_hole(index))))
        self.well = well
        self.tied = tied

    def encloses(self, device):
        return device.gates.not_inside(self.hole).is_empty()


def layers(layout, cell):
    found = {}
    for name, (number, datatype) in LAYER.items():
        index = layout.find_layer(number, datatype)
        found[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return found


def derive(layer, cell):
    """Transistors and tap rings after the kit's LVS derivations in general_derivations.lvs."""
    activ = layer["Activ"] + layer["Activ.filler"]
    gatpoly = layer["GatPoly"] + layer["GatPoly.filler"]
    metal1 = (layer["Metal1"] + layer["Metal1.filler"]) - layer["Metal1.slit"]
    nactiv = activ - (layer["pSD"] + layer["nSD.block"])
    pactiv = activ & layer["pSD"]
    gates = (gatpoly & activ) - (layer["PolyRes"] + layer["RES"])

    # wells
    nwell = layer["NWell"].merged()
    chip = db.Region(cell.bbox().enlarged(1, 1))
    digisub_gap = layer["DigiSub"] - layer["DigiSub"].sized(-1)
    pwell = chip - layer["PWell.block"] - nwell - digisub_gap
    isolated = (layer["nBuLay"] & (nwell.holes() - nwell)).merged()

    # Every p-type region outside an isolbox joins the substrate below, so that all of them are one well.
    def p_well_of(region):
        for index, polygon in enumerate(isolated.each()):
            if not region.inside(db.Region(polygon)).is_empty():
                return ("isolbox", index)
        return ("substrate",)

    def n_well_of(region):
        for index, polygon in enumerate(nwell.each()):
            if not region.inside(db.Region(polygon)).is_empty():
                return ("nwell", index)
        return None

    # transistors, one a piece of diffusion
    # An n-type gate in NWell over nBuLay is the kit's varicap, which needs no ring.
    devices, strays = [], []
    for kind, diffusion in (("NMOS", nactiv), ("PMOS", pactiv)):
        own = gates & diffusion
        for piece in diffusion.merged().each():
            on = own.inside(db.Region(piece))
            if on.is_empty():
                continue
            if kind == "NMOS" and on.not_outside(nwell).is_empty():
                devices.append(Device(kind, on, p_well_of(on)))
            elif kind == "PMOS" and on.not_inside(nwell).is_empty():
                devices.append(Device(kind, on, n_well_of(on)))
            elif kind == "NMOS" and on.not_inside(nwell & layer["nBuLay"]).is_empty():
                continue
            else:
                strays.append(Device(kind, on, None))

    # tap rings, as the kit's ptap_holes and ntap_holes
    cont = layer["Cont"].inside(metal1)
    ptap = (pactiv & pwell) - layer["Recog.diode"] - gatpoly - layer["EdgeSeal"]
    ntap = (nactiv & nwell) - layer["Recog.diode"] - gatpoly
    rings = []
    for tap, region, well_of in (("ptap", ptap, p_well_of), ("ntap", ntap, n_well_of)):
        for polygon in region.merged().each():
            if polygon.holes() == 0:
                continue
            piece = db.Region(polygon)
            tied = not cont.inside(piece).is_empty()
            rings.append(Ring(tap, polygon, well_of(piece), tied))
    return devices, strays, rings


def finding(device, rings):
    """What device lacks, or None when a closed and tied ring of its tap in its own well encloses it."""
    tap = TAP[device.kind]
    round_it = [ring for ring in rings if ring.encloses(device)]
    own = [ring for ring in round_it if ring.tap == tap and ring.well == device.well]
    if any(ring.tied for ring in own):
        return None
    if own:
        return f"its {tap} ring has no contact under Metal1"
    if any(ring.tap == tap for ring in round_it):
        if device.well[0] == "isolbox":
            return f"no closed {tap} ring inside its isolbox, only one outside it"
        return f"no closed {tap} ring in its own well, only one in another"
    other = {ring.tap for ring in round_it} - {tap}
    if other:
        return f"no closed {tap} ring, only {other.pop()}"
    return f"no closed {tap} ring"


def check(path, cell_name=None):
    """Findings, one line a device, and the cell's name and number of devices."""
    layout, cell = gds.read_top(path, cell_name)
    devices, strays, rings = derive(layers(layout, cell), cell)
    if not devices and not strays:
        raise LayoutError(f"{path}: cell {cell.name} has no transistor")
    lines = []
    for device in strays:
        x_um, y_um = device.centre_um(layout.dbu)
        implant, well = ("p-type", "outside NWell") if device.kind == "PMOS" else ("n-type", "inside NWell")
        lines.append(f"{implant} gate at ({x_um:.3f}, {y_um:.3f}) um: {well} or across its edge, "
                     "no transistor of the kit")
    for device in devices:
        missing = finding(device, rings)
        if missing:
            x_um, y_um = device.centre_um(layout.dbu)
            lines.append(f"{device.kind} at ({x_um:.3f}, {y_um:.3f}) um: {missing}")
    return cell.name, len(devices) + len(strays), lines


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m hopline.guard_ring",
                                 description="Checks that a closed, tied tap ring encloses every transistor: "
                                             "ptap round NMOS, ntap round PMOS.")
    ap.add_argument("gds")
    ap.add_argument("--cell", help="the top cell; by default the layout's only one")
    args = ap.parse_args(argv)

    try:
        name, count, lines = check(args.gds, args.cell)
    except (LayoutError, gds.GdsError) as err:
        print(f"guard_ring: {err}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    if lines:
        print(f"guard_ring: {name}: {len(lines)} of {count} transistors not enclosed")
        return 1
    print(f"guard_ring: {name}: each of {count} transistors inside its closed tap ring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
