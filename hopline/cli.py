import sys

from hopline import bench, compare, core_cli, deck_cli, model_cli, modes, negative, netlist, size, vco_map

COMMANDS = {"netlist": netlist.main, "model": model_cli.main, "deck": deck_cli.main, "compare": compare.main,
            "core": core_cli.main, "modes": modes.main, "size": size.main, "map": vco_map.main,
            "bench": bench.main, "negative": negative.main}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print("usage: hopline {" + ",".join(COMMANDS) + "} [options]", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
