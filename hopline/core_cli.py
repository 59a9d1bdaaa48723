import argparse
import hashlib
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from hopline import core, corners, sizes as sizes_mod, spice, tuning_map


def main(argv=None):
    ap = argparse.ArgumentParser(prog="hopline core",
                                 description="Runs the core with its buffers at a corner and VCTRL, "
                                             "and prints the figures of the transient.")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--bench", choices=core.BENCHES, default="core_tran")
    ap.add_argument("--vctrl", type=float, required=True, action="append",
                    help="tuning sources' gate voltage in V; repeatable")
    ap.add_argument("--vvar", type=float, help="the varactors' VVAR in V, the map's low end's level by default")
    ap.add_argument("--size", action="append", default=[], help="CELL.DEVICE.KEY=VALUE over the sizes file")
    ap.add_argument("--sizes", default=str(core.SIZES))
    ap.add_argument("--limits", default=str(corners.LIMITS))
    ap.add_argument("--run-dir", default="build/core")
    ap.add_argument("--workers", type=int, default=1)
    ap.add_argument("--fixed-bias", action="store_true",
                    help="the load current of the sizes file's core.bias, not the corner's from the constant-gm map")
    args = ap.parse_args(argv)

    try:
        corner = corners.get(args.corner, args.limits)
        source = Path(args.sizes).as_posix()
        sz = sizes_mod.check(core.override(sizes_mod.load(args.sizes), args.size), source)
        # one folder for each set of overrides, named by a digest so that long sets stay short
        tag = "size_" + hashlib.sha1(" ".join(args.size).encode()).hexdigest()[:8] if args.size else "sizes"
        if args.vvar is not None:
            tag += f"_vvar_{args.vvar:g}"
        if args.fixed_bias:
            tag += "_fixed_bias"
        else:
            if "tuning" not in sz.get("core", {}):
                raise core.CoreError(f"{source}: core.tuning: missing, so there is no map's load current; "
                                     f"give --fixed-bias for the sizes file's own")
            i_load_ma = tuning_map.load_current_ma(corner, sz, source, Path(args.run_dir) / "load" / corner.name / tag)
            sz = tuning_map.with_load(sz, i_load_ma)
        folders = [Path(args.run_dir) / args.bench / corner.name / tag / f"vctrl_{v:g}" for v in args.vctrl]
        results = _run_all(corner, sz, source, args.vctrl, folders, args.workers, args.bench, args.vvar)
    except (corners.CornerError, sizes_mod.SizesError, core.CoreError, spice.SpiceError, tuning_map.TrialError,
            ValueError) as err:
        print(f"hopline core: {err}", file=sys.stderr)
        return 2

    load = "the sizes file's" if args.fixed_bias else "the map's"
    print(f"hopline core: {args.bench} at {corner.name}, {source} {' '.join(args.size)}; load current "
          f"{sz['core']['bias']['i_load_ma']:.4f} mA ({load}); run folders under "
          f"{Path(args.run_dir) / args.bench / corner.name / tag}")
    _, printed, traced = core.BENCHES[args.bench]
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
    return core.run(*job)


def _run_all(corner, sz, source, vctrls, folders, workers, bench, vvar=None):
    jobs = [(corner, sz, source, v, f, bench, vvar) for v, f in zip(vctrls, folders)]
    if workers <= 1 or len(jobs) == 1:
        return [_job(j) for j in jobs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_job, jobs))
