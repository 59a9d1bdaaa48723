from pathlib import Path

from hopline import corners, netlist, sizes as sizes_mod, spice
from hopline.model import GyratorParams

DECK = Path("benches/gyrator_op.sp")
SIZES = Path("sizes/vco.toml")
DEVICES = ("xm1", "xm2")
DEVICE_FIGURES = ("ids_a", "vgs_v", "vds_v", "vth_v", "vdss_v", "gm_s", "gds_s", "gmb_s",
                  "cgs_f", "cgd_f", "cgb_f", "cgsol_f", "cgdol_f", "cdb_f", "csb_f", "cjd_f", "cjs_f")
NODE_FIGURES = ("vx_v", "vy_v", "vz_v", "headroom_v", "rf_ohm")
NAMES = NODE_FIGURES + tuple(f"{d}.{q}" for d in DEVICES for q in DEVICE_FIGURES)
# the rest of PSP's intrinsic charge matrix, for a nodal solve beside the model
CHARGE_FIGURES = ("cdd_f", "cdg_f", "cds_f", "cgg_f", "csd_f", "csg_f", "css_f", "cbd_f", "cbg_f", "cbs_f", "cbb_f")
CHARGE_NAMES = tuple(f"{d}.{q}" for d in DEVICES for q in CHARGE_FIGURES)
ISOLBOX_DIODES = netlist.isolbox_diodes("xdut.xiso")


class OpError(ValueError):
    pass


def header(corner, sz):
    g = sz["gyrator"]
    bias, rf = g.get("bias"), g.get("rf")
    if not bias or "i_m1_ma" not in bias or "i_m2_ma" not in bias:
        raise OpError("sizes: gyrator.bias: needs i_m1_ma and i_m2_ma")
    return (corners.header(corner)
            + f".param i_m1={bias['i_m1_ma']}m i_m2={bias['i_m2_ma']}m\n"
            + f".param rf_w={rf['w_um']}u rf_l={rf['l_um']}u rf_b={rf['b']}\n"
            + ".include gyrator.spice\n")


def names(sz):
    return NAMES + CHARGE_NAMES + (("isolbox_f",) if "isolbox" in sz["gyrator"] else ())


def deck_text(sz, text):
    """The bench with the isolbox's figures where the sizes hold one."""
    if text.count("* isolbox figures") != 1:
        raise OpError("gyrator_op: needs one '* isolbox figures' line")
    lines = ""
    if "isolbox" in sz["gyrator"]:
        lines = f"let isolbox_f = {' + '.join(ISOLBOX_DIODES)}\necho \"isolbox_f = $&isolbox_f\""
    return text.replace("* isolbox figures", lines)


def files(corner, sz, source):
    return {"header.sp": header(corner, sz), "gyrator.spice": netlist.gyrator(sz, source)}


def run_files(corner_name, sizes_path=SIZES, limits_path=corners.LIMITS):
    corner = corners.get(corner_name, limits_path)
    return files(corner, sizes_mod.load(sizes_path), Path(sizes_path).as_posix())


def run(corner_name, folder, sizes_path=SIZES, limits_path=corners.LIMITS, deck=DECK):
    sz = sizes_mod.load(sizes_path)
    return spice.run(deck_text(sz, Path(deck).read_text()), folder, names(sz),
                     run_files(corner_name, sizes_path, limits_path))


def parse(text):
    try:
        return spice.figures(text, NAMES)
    except spice.SpiceError as err:
        raise OpError(f"operating point: {err}") from None


def device_terms(op):
    """Each device's terms, placed where Fig. 2 puts its terminals."""
    m1 = {k: op[f"xm1.{k}"] for k in DEVICE_FIGURES}
    m2 = {k: op[f"xm2.{k}"] for k in DEVICE_FIGURES}
    terms = {"m1": {"gm": m1["gm_s"], "gout": m1["gds_s"],
                    "cin": m1["cgs_f"] + m1["cgsol_f"] + m1["cgb_f"],
                    "cgd": m1["cgd_f"] + m1["cgdol_f"],
                    "cout": m1["cdb_f"] + m1["cjd_f"]}}
    if "isolbox_f" in op:
        # M2's bulk is its source X: gmb carries no current, the gate-bulk charge joins Cin, and the drain
        # junction and the isolbox's junction hang on X
        terms["m2"] = {"gm": m2["gm_s"], "gout": m2["gds_s"],
                       "cin": m2["cgs_f"] + m2["cgsol_f"] + m2["cgb_f"],
                       "cgd": m2["cgd_f"] + m2["cgdol_f"],
                       "cout": m2["cdb_f"] + m2["cjd_f"] + op["isolbox_f"]}
    else:
        # M2's bulk is at VSS, not at its source, so its body transconductance loads X like gds
        terms["m2"] = {"gm": m2["gm_s"], "gout": m2["gds_s"] + m2["gmb_s"],
                       "cin": m2["cgs_f"] + m2["cgsol_f"],
                       "cgd": m2["cgd_f"] + m2["cgdol_f"] + m2["cgb_f"],
                       "cout": m2["csb_f"] + m2["cjs_f"]}
    return terms


def to_params(op):
    """Fig. 2's parameters, each device with its own capacitances."""
    t = device_terms(op)
    for dev, terms in t.items():
        for key, value in terms.items():
            if not value > 0:
                raise OpError(f"operating point: {dev} {key} = {value:g} is not above zero")
    if not op["rf_ohm"] > 0:
        raise OpError(f"operating point: rf_ohm = {op['rf_ohm']:g} is not above zero")
    m1, m2 = t["m1"], t["m2"]
    return GyratorParams(gm1=m1["gm"], gm2=m2["gm"], gout1=m1["gout"], gout2=m2["gout"], cin1=m1["cin"],
                         cin2=m2["cin"], cout1=m1["cout"], cout2=m2["cout"], cgd1=m1["cgd"], cgd2=m2["cgd"],
                         rf=op["rf_ohm"])
