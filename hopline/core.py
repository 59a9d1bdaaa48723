import argparse
import copy
import hashlib
import re
import sys
from concurrent.futures import ProcessPoolExecutor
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


def main(argv=None):
    ap = argparse.ArgumentParser(prog="hopline core",
                                 description="Runs the core with its buffers at a corner and VCTRL, "
                                             "and prints the figures of the transient.")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--bench", choices=BENCHES, default="core_tran")
    ap.add_argument("--vctrl", type=float, required=True, action="append",
                    help="tuning sources' gate voltage in V; repeatable")
    ap.add_argument("--vvar", type=float, help="the varactors' VVAR in V, the map's low end's level by default")
    ap.add_argument("--size", action="append", default=[], help="CELL.DEVICE.KEY=VALUE over the sizes file")
    ap.add_argument("--sizes", default=str(SIZES))
    ap.add_argument("--limits", default=str(corners.LIMITS))
    ap.add_argument("--run-dir", default="build/core")
    ap.add_argument("--workers", type=int, default=1)
    ap.add_argument("--fixed-bias", action="store_true",
                    help="the load current of the sizes file's core.bias, not the corner's from the constant-gm map")
    args = ap.parse_args(argv)

    # the map's sweeps run the core's decks, so the map is taken here
    from hopline import tuning_map

    try:
        corner = corners.get(args.corner, args.limits)
        source = Path(args.sizes).as_posix()
        sz = sizes_mod.check(override(sizes_mod.load(args.sizes), args.size), source)
        # one folder for each set of overrides, named by a digest so that long sets stay short
        tag = "size_" + hashlib.sha1(" ".join(args.size).encode()).hexdigest()[:8] if args.size else "sizes"
        if args.vvar is not None:
            tag += f"_vvar_{args.vvar:g}"
        if args.fixed_bias:
            tag += "_fixed_bias"
        else:
            if "tuning" not in sz.get("core", {}):
                raise CoreError(f"{source}: core.tuning: missing, so there is no map's load current; "
                                f"give --fixed-bias for the sizes file's own")
            i_load_ma = tuning_map.load_current_ma(corner, sz, source, Path(args.run_dir) / "load" / corner.name / tag)
            sz = tuning_map.with_load(sz, i_load_ma)
        folders = [Path(args.run_dir) / args.bench / corner.name / tag / f"vctrl_{v:g}" for v in args.vctrl]
        results = _run_all(corner, sz, source, args.vctrl, folders, args.workers, args.bench, args.vvar)
    except (corners.CornerError, sizes_mod.SizesError, CoreError, spice.SpiceError, tuning_map.TrialError,
            ValueError) as err:
        print(f"hopline core: {err}", file=sys.stderr)
        return 2

    load = "the sizes file's" if args.fixed_bias else "the map's"
    print(f"hopline core: {args.bench} at {corner.name}, {source} {' '.join(args.size)}; load current "
          f"{sz['core']['bias']['i_load_ma']:.4f} mA ({load}); run folders under "
          f"{Path(args.run_dir) / args.bench / corner.name / tag}")
    _, printed, traced = BENCHES[args.bench]
    names = printed + traced
    print("vctrl_v " + " ".join(names))
    for vctrl, found in zip(args.vctrl, results):
        row = [f"{vctrl:g}"] + [f"{found[n]:.4g}" if n in found else "-" for n in names]
        print(" ".join(row))
    for vctrl, found in zip(args.vctrl, results):
        if len(args.vctrl) == 1:
            for name in names:
                if name in found:
                    print(f"{name} = {found[name]:.6g}")
        if traced and not found["oscillates"]:
            print(f"VCTRL {vctrl:g} V: no differential oscillation")
    return 0


def _job(job):
    return run(*job)


def _run_all(corner, sz, source, vctrls, folders, workers, bench, vvar=None):
    jobs = [(corner, sz, source, v, f, bench, vvar) for v, f in zip(vctrls, folders)]
    if workers <= 1 or len(jobs) == 1:
        return [_job(j) for j in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_job, jobs))
