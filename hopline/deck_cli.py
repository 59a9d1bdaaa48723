import argparse
import re
import sys
from pathlib import Path

from hopline import corners, op, sizes as sizes_mod, spice

PARAM = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="hopline deck",
                                 description="Runs a gyrator bench at a corner, with the header of hopline model, "
                                             "and prints its figures.")
    ap.add_argument("deck")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--param", action="append", default=[], help="NAME=VALUE, a .param for the deck; repeatable")
    ap.add_argument("--sizes", default="sizes/vco.toml")
    ap.add_argument("--limits", default=str(corners.LIMITS))
    ap.add_argument("--run-dir", default="build/deck")
    args = ap.parse_args(argv)

    params = []
    for text in args.param:
        m = PARAM.match(text)
        if not m:
            print(f"hopline deck: --param {text!r} is not NAME=VALUE", file=sys.stderr)
            return 2
        params.append(f".param {m.group(1)}={m.group(2)}\n")
    deck = Path(args.deck)
    folder = Path(args.run_dir) / deck.stem / args.corner
    try:
        files = op.run_files(args.corner, args.sizes, args.limits)
        files["header.sp"] += "".join(params)
        figures = spice.run(deck.read_text(), folder, (), files)
    except FileNotFoundError:
        print(f"hopline deck: {deck}: no such deck", file=sys.stderr)
        return 2
    except (corners.CornerError, sizes_mod.SizesError, op.OpError, spice.SpiceError) as err:
        print(f"hopline deck: {err}", file=sys.stderr)
        return 2
    print(f"hopline deck: {deck} at {args.corner} {' '.join(args.param)}; run folder {folder}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0
