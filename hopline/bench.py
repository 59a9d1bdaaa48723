import argparse
import contextlib
import importlib
import io
import sys
from pathlib import Path

from hopline import corners, netlist, sizes as sizes_mod, spice
from hopline.deck_cli import PARAM

# each sign-off bench of the block, its post-script's module and the module's options
POSTS = {"tuning": ("hopline.tuning_bench", []), "cmkick": ("hopline.cmkick_bench", []),
         "cmtied": ("hopline.cmkick_bench", ["--trace", "cmtied.dat"]), "bias_pin": (None, []),
         "bias_pin_vco": ("hopline.pin_bench", [])}


class BenchError(RuntimeError):
    pass


def deck(corner, sz, source, bench_text, params):
    """The bench with the corner, its parameters and every cell after its title line, as sign-off sets it."""
    cells = netlist.cells_of(sz)
    if "vco" not in cells:
        raise BenchError(f"{source}: the sizes have no bias or tune_amp tables, so there is no top cell")
    head = (corners.header(corner) + "".join(f".param {name}={value}\n" for name, value in params)
            + "".join(make(sz, source) for make in cells.values()))
    title, _, body = bench_text.partition("\n")
    return f"{title}\n{head}{body}"


def run(name, corner, sz, source, folder, params=()):
    """The figures that the bench and its post-script print, as sign-off would read them."""
    path = Path("benches") / f"{name}.sp"
    if name not in POSTS or not path.exists():
        raise BenchError(f"no bench {name!r} of the block (known: {', '.join(POSTS)})")
    folder = Path(folder)
    figures = spice.run(deck(corner, sz, source, path.read_text(), params), folder)
    module, options = POSTS[name]
    if module is None:
        return figures
    # the post-script reads the log under sign-off's name
    (folder / "run.log").write_text((folder / "deck.log").read_text(errors="replace"))
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = importlib.import_module(module).main([str(folder)] + options)
    if code != 0:
        raise BenchError(f"{module}: {err.getvalue().strip() or f'exit {code}'}")
    figures.update(spice.figures(out.getvalue()))
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(prog="hopline bench",
                                 description="Runs one of the block's sign-off benches and its post-script at a "
                                             "corner, outside sign-off, and prints the figures.")
    ap.add_argument("bench", help=", ".join(POSTS))
    ap.add_argument("--corner", required=True)
    ap.add_argument("--param", action="append", default=[], help="NAME=VALUE, a .param for the deck; repeatable")
    ap.add_argument("--sizes", default="sizes/vco.toml")
    ap.add_argument("--limits", default=str(corners.LIMITS))
    ap.add_argument("--run-dir", default="build/bench")
    args = ap.parse_args(argv)
    params = []
    for text in args.param:
        m = PARAM.match(text)
        if not m:
            print(f"hopline bench: --param {text!r} is not NAME=VALUE", file=sys.stderr)
            return 2
        params.append(m.groups())
    folder = Path(args.run_dir) / args.bench / "_".join([args.corner] + [f"{n}_{v}" for n, v in params])
    try:
        sz = sizes_mod.load(args.sizes)
        corner = corners.get(args.corner, args.limits)
        figures = run(args.bench, corner, sz, args.sizes, folder, params)
    except (BenchError, corners.CornerError, sizes_mod.SizesError, spice.SpiceError) as err:
        print(f"hopline bench: {err}", file=sys.stderr)
        return 2
    print(f"hopline bench: {args.bench} at {args.corner} {' '.join(args.param)}; run folder {folder}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
