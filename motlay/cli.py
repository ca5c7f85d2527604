import argparse
import sys
from pathlib import Path

from motlay import kit as kits
from motlay.grid import GRID, build_cell


def build(args) -> int:
    from motlay.blocks import BLOCKS

    kit = kits.load(args.kit)
    entries = GRID.get(kit.name, [])
    blocks = BLOCKS.get(kit.name, {})
    if args.cells:
        known = [entry["cell"] for entry in entries] + list(blocks)
        unknown = [cell for cell in args.cells if cell not in known]
        if unknown:
            raise ValueError(
                f"kit {kit.name} has no cell {', '.join(unknown)}; "
                f"the cells are {', '.join(known) or 'none'}")
        entries = [entry for entry in entries if entry["cell"] in args.cells]
        blocks = {name: maker for name, maker in blocks.items() if name in args.cells}
    for entry in entries:
        primitive = build_cell(kit, entry)
        gds, spice = primitive.write(Path(args.out))
        print(f"{primitive.name}: {gds} {spice}")
    for name, maker in blocks.items():
        block = maker(kit)
        gds = block.write(Path(args.out))
        print(f"{name}: {gds}")
        if block.report is not None:
            report = block.report
            print(f"{name}: router {report.nets} nets, {report.vias} vias, "
                  f"{report.wire_length_nm / 1000:.1f} um of wire, {report.ripups} rip-ups, "
                  f"{report.expanded} nodes expanded, {report.seconds:.1f} s")
    return 0


def antenna(args) -> int:
    from concurrent.futures import ThreadPoolExecutor

    from motlay.checks.antenna import AntennaError, check as antenna_check
    from motlay.checks.extract import read_gds

    kit = kits.load(args.kit)
    cells = []
    for path in args.gds:
        layout = read_gds(Path(path))
        tops = [cell.name for cell in layout.top_cells()]
        if args.cell is None and len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells; name one with --cell")
        cells.append((Path(path), args.cell or tops[0]))

    def run(item):
        path, cell = item
        try:
            return antenna_check(kit, path, cell, Path(args.workdir) / cell)
        except AntennaError as error:
            return error

    failed = False
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for (path, cell), result in zip(cells, pool.map(run, cells)):
            if isinstance(result, AntennaError):
                print(f"antenna {cell}: cannot run: {result}")
                failed = True
                continue
            print(f"antenna {cell}: {result.devices} transistors, {result.gate_nets} gate nets, "
                  f"{len(result.violations)} violations")
            for violation in result.violations:
                print(f"antenna {cell}: net {violation.net} on {violation.layer}, ratio {violation.ratio:g} "
                      f"against {violation.limit:g}")
            failed |= bool(result.violations)
    print(f"antenna: {'FAIL' if failed else 'PASS'} on {len(cells)} layouts")
    return 1 if failed else 0


def check(args) -> int:
    from motlay.checks import centroid, rings
    from motlay.checks.extract import read_gds
    from motlay.checks.layout import extract

    if args.check == "antenna":
        return antenna(args)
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


def dummies(args) -> int:
    from motlay.blocks import DUMMIES

    kit = kits.load(args.kit)
    if args.block not in DUMMIES.get(kit.name, {}):
        raise ValueError(f"kit {kit.name} has no block {args.block}")
    print("\n".join(DUMMIES[kit.name][args.block](kit)))
    return 0


def merge(args) -> int:
    from motlay.netlist import merge as merge_netlist

    kit = kits.load(args.kit)
    source = Path(args.netlist)
    if not source.is_file():
        raise ValueError(f"no netlist at {source}")
    merged = merge_netlist(kit, source.read_text())
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(merged.text)
    print(f"{out}: {merged.devices_in} devices in {merged.devices_out} lines, "
          f"{merged.capacitors_in} capacitors in {merged.capacitors_out}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="motlay")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="draw the primitive grid of a kit")
    build_parser.add_argument("--kit", required=True)
    build_parser.add_argument("--out", default="build")
    build_parser.add_argument("cells", nargs="*")
    build_parser.set_defaults(run=build)
    check_parser = commands.add_parser("check", help="run a layout check on GDS files")
    check_parser.add_argument("check", choices=["centroid", "ring", "antenna"])
    check_parser.add_argument("gds", nargs="+")
    check_parser.add_argument("--kit", required=True)
    check_parser.add_argument("--cell", help="the cell to check, when a layout has several top cells")
    check_parser.add_argument("--jobs", type=int, default=1, help="antenna: layouts checked at once")
    check_parser.add_argument("--workdir", default="build/antenna", help="antenna: folder for Magic's files")
    check_parser.set_defaults(run=check)
    dummies_parser = commands.add_parser("dummies", help="print the SPICE of a block's dummy devices")
    dummies_parser.add_argument("block")
    dummies_parser.add_argument("--kit", required=True)
    dummies_parser.set_defaults(run=dummies)
    merge_parser = commands.add_parser(
        "merge", help="write an extracted netlist with its parallel devices and capacitors merged")
    merge_parser.add_argument("netlist")
    merge_parser.add_argument("out")
    merge_parser.add_argument("--kit", required=True)
    merge_parser.set_defaults(run=merge)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (ValueError, OSError) as error:
        print(f"motlay: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
