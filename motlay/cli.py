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


def check(args) -> int:
    from motlay.checks import centroid, rings
    from motlay.checks.extract import read_gds
    from motlay.checks.layout import extract

    kit = kits.load(args.kit)
    judge = {"centroid": centroid.check, "ring": rings.check}[args.check]
    failed = False
    for path in args.gds:
        layout = read_gds(Path(path))
        passed, lines = judge(kit, extract(kit, layout, args.cell))
        for line in lines:
            print(f"{args.check} {line}")
        failed |= not passed
    print(f"{args.check}: {'FAIL' if failed else 'PASS'} on {len(args.gds)} layouts")
    return 1 if failed else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="motlay")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="draw the primitive grid of a kit")
    build_parser.add_argument("--kit", required=True)
    build_parser.add_argument("--out", default="build")
    build_parser.add_argument("cells", nargs="*")
    build_parser.set_defaults(run=build)
    check_parser = commands.add_parser("check", help="run a layout check on GDS files")
    check_parser.add_argument("check", choices=["centroid", "ring"])
    check_parser.add_argument("gds", nargs="+")
    check_parser.add_argument("--kit", required=True)
    check_parser.add_argument("--cell", help="the cell to check, when a layout has several top cells")
    check_parser.set_defaults(run=check)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (ValueError, OSError) as error:
        print(f"motlay: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
