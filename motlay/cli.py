import argparse
import sys
from pathlib import Path

from motlay import kit as kits
from motlay.grid import GRID, build_cell


def build(args) -> int:
    kit = kits.load(args.kit)
    entries = GRID.get(kit.name, [])
    if args.cells:
        known = [entry["cell"] for entry in entries]
        unknown = [cell for cell in args.cells if cell not in known]
        if unknown:
            raise ValueError(
                f"kit {kit.name} has no cell {', '.join(unknown)}; "
                f"the cells are {', '.join(known) or 'none'}")
        entries = [entry for entry in entries if entry["cell"] in args.cells]
    for entry in entries:
        primitive = build_cell(kit, entry)
        gds, spice = primitive.write(Path(args.out))
        print(f"{primitive.name}: {gds} {spice}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="motlay")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="draw the primitive grid of a kit")
    build_parser.add_argument("--kit", required=True)
    build_parser.add_argument("--out", default="build")
    build_parser.add_argument("cells", nargs="*")
    build_parser.set_defaults(run=build)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except ValueError as error:
        print(f"motlay: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
