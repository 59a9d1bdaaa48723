import copy
import re
from pathlib import Path

from hopline import corners, netlist, sizes as sizes_mod, spice, trace

SIZES = Path("sizes/vco.toml")
TRACE = "core_tran.dat"
OP_FIGURES = ("load_margin_v", "tune_margin_v", "m1_margin_v", "m2_margin_v", "tail_margin_v",
              "vx_op_v", "vy_op_v", "vout_op_v")
TRACE_FIGURES = ("f0_ghz", "swing_core_mvpp", "swing_out_mvpp", "swing_mvpp", "buffer_gain", "cm_ratio",
                 "cm_peak_ghz", "swing_cm_mvpp", "i_core_ma", "settle_pct")

# each bench: its deck, the figures it must print, and whether it leaves a trace
BENCHES = {
    "core_tran": (Path("benches/core_tran.sp"), OP_FIGURES, TRACE_FIGURES),
    "buffer_ac": (Path("benches/buffer_ac.sp"), ("gain_1g5", "gain_1g9", "cin_1g9_ff", "gin_1g9_us"), ()),
    "core_cmkick": (Path("benches/core_cmkick.sp"), ("cm_early_mv", "cm_late_mv", "dm_late_mv", "cm_sigma_per_ns"),
                    ()),
    "core_dmkick": (Path("benches/core_dmkick.sp"), ("dm_early_mv", "dm_late_mv", "dm_sigma_per_ns", "f_small_ghz"),
                    ()),
    "core_dmkick_small": (Path("benches/core_dmkick_small.sp"),
                          ("dm_early_mv", "dm_late_mv", "dm_sigma_per_ns", "f_small_ghz", "y_over_x", "out_over_x"),
                          ()),
    "core_cmtied": (Path("benches/core_cmtied.sp"), ("vx_op_v", "t_decay_ns"), ()),
}

# the .ic: X's common level and the differential offset
VX_IC_V = 0.5
IC_MV = 40

# The kit's isolbox model has a false operating point far off (V(X) -0.43 V at ss_hot), so every deck that
# holds it starts X here.
ISOLBOX_NODESET_V = 0.4

SIZE = re.compile(r"^(\w+)\.(\w+)\.(\w+)=(\S+)$")


class CoreError(ValueError):
    pass


def bias(sz, source):
    """Bench figures from the sizes: the reference currents of the two mirrors and the followers' gate bias."""
    core, buffer = sz.get("core", {}), sz.get("buffer", {})
    for cell, keys in (("core", ("i_load_ma",)), ("buffer", ("i_tail_ma", "vbb_v"))):
        table = sz.get(cell, {}).get("bias", {})
        for key in keys:
            if key not in table:
                raise sizes_mod.SizesError(f"{source}: {cell}.bias.{key}: missing")
    # the ratio is by width, so it holds only between devices of one length
    for cell, table in (("core", core), ("buffer", buffer)):
        load = "load" if cell == "core" else "tail"
        if table["mirror"]["l_um"] != table[load]["l_um"]:
            raise sizes_mod.SizesError(f"{source}: {cell}.mirror.l_um: {table['mirror']['l_um']} um is not the "
                                       f"{load}'s {table[load]['l_um']} um, so the width ratio is no mirror ratio")
    i_load_ref = core["bias"]["i_load_ma"] * core["mirror"]["w_um"] / core["load"]["w_um"]
    i_tail_ref = buffer["bias"]["i_tail_ma"] * buffer["mirror"]["w_um"] / buffer["tail"]["w_um"]
    if buffer["follower"]["model"] == netlist.PMOS:
        i_tail_ref = -i_tail_ref
    return {"i_load_ref": i_load_ref, "i_tail_ref": i_tail_ref, "vbb": buffer["bias"]["vbb_v"],
            "follower_pmos": int(buffer["follower"]["model"] == netlist.PMOS)}


def deck(corner, sz, source, vctrl, bench_text, vvar=None):
    """The bench with the corner, its figures and the cells put in after its title line.

    VVAR is the map's level at its low end unless given.
    """
    netlists = "".join(make(sz, source) for make in netlist.CELLS.values())
    b = bias(sz, source)
    if vvar is None:
        vvar = sz["core"].get("tuning", {}).get("vvar_map_low_v", 0.0)
    head = (corners.header(corner)
            + f".param vctrl={vctrl:g} vvar={vvar:g} vbb={b['vbb']:g} follower_pmos={b['follower_pmos']}\n"
            + f".param i_load_ref={b['i_load_ref']:g}m i_tail_ref={b['i_tail_ref']:g}m\n"
            + f".param vx_ic={VX_IC_V:g} ic_mv={IC_MV:g}\n"
            + (f".nodeset v(xp)={ISOLBOX_NODESET_V:g} v(xn)={ISOLBOX_NODESET_V:g}\n"
               if "isolbox" in sz.get("gyrator", {}) else "")
            + netlists)
    title, _, body = bench_text.partition("\n")
    return f"{title}\n{head}{body}"


def override(sz, settings):
    """A copy of the sizes with CELL.DEVICE.KEY=VALUE settings put in."""
    sz = copy.deepcopy(sz)
    for text in settings:
        m = SIZE.match(text)
        if not m:
            raise CoreError(f"--size {text!r} is not CELL.DEVICE.KEY=VALUE")
        cell, dev, key, value = m.groups()
        if cell not in sz or dev not in sz[cell] or key not in sz[cell][dev]:
            raise CoreError(f"--size {text!r}: the sizes file has no {cell}.{dev}.{key}")
        old = sz[cell][dev][key]
        if isinstance(old, str):
            sz[cell][dev][key] = value
            continue
        try:
            number = float(value)
        except ValueError:
            raise CoreError(f"--size {text!r}: {value!r} is not a number") from None
        if isinstance(old, int) and not number.is_integer():
            raise CoreError(f"--size {text!r}: {key} is a whole number")
        sz[cell][dev][key] = int(number) if isinstance(old, int) else number
    return sz


def run(corner, sz, source, vctrl, folder, bench="core_tran", vvar=None):
    deck_path, printed, traced = BENCHES[bench]
    text = deck(corner, sz, source, vctrl, deck_path.read_text(), vvar)
    found = spice.run(text, folder, printed)
    if traced:
        try:
            found.update(trace.figures(trace.read(Path(folder) / TRACE)))
        except trace.TraceError as err:
            raise CoreError(f"{corner.name}, VCTRL {vctrl:g} V: {err}") from None
    return found
