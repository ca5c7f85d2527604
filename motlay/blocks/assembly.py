import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from motlay import route
from motlay.blocks.access import Escapes, Part, Stub
from motlay.checks.layout import net_shapes
from motlay.draw.canvas import Canvas
from motlay.draw.ring import draw_ring
from motlay.kit import Kit
from motlay.primitives.base import Primitive, mos_row_primitive

LABEL_LAYERS = ("met1_label", "met2_label", "met3_label", "met1_pin", "met2_pin", "met3_pin")


@dataclass
class Block:
    name: str
    kit: Kit
    layout: kdb.Layout
    cell: kdb.Cell
    parts: list[Part]
    report: route.Report | None = None
    figures: dict = field(default_factory=dict)
    ports: list[str] = field(default_factory=list)
    stubs: list[Stub] = field(default_factory=list)     # every grid node that a net reaches, block frame
    origin: tuple[int, int] = (0, 0)                     # of the routing grid

    def write(self, build: Path) -> Path:
        gds = build / self.kit.name / "gds" / f"{self.name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(gds), options)
        return gds


@dataclass
class Plan:
    """How a block is put together from its parts."""
    name: str
    ports: list[str]
    floorplan: list[list[str]]                # rows of part names from the bottom up
    gap_x: int                                # between parts of a row
    gap_y: int                                # between rows
    margin: int                               # from the outermost part to the block ring
    widths: dict[str, int] = field(default_factory=dict)
    pairs: list[tuple[str, str]] = field(default_factory=list)   # nets routed as mirror images about x = 0
    mirrored: list[tuple[tuple[str, str], tuple[str, str]]] = field(default_factory=list)  # (part, port) twins
    keepouts: list[str] = field(default_factory=list)            # parts whose resistor bodies no wire crosses
    port_pairs: list[tuple[str, str]] = field(default_factory=list)  # ports brought to mirrored nodes at the top
    label_all: bool = True                    # label inner nets too, not only the ports
    max_ripups: int = 40


# PARTS

def single(kit: Kit, name: str, kind: str, w: int, l: int, gate: str, drain: str) -> Primitive:
    """One device in its own ring, source on the rail."""
    rail = kit.device(kind)["body"]
    islands = [[("M1", gate, rail, drain, "A", 1)]]
    return mos_row_primitive(kit, name, kind, w, l, 1, islands, 1, bottom=[drain, rail], top=[gate, rail],
                             ports=[drain, gate, rail])


def place(made: dict[str, Part], plan: Plan, pitch: int):
    """Rows from the bottom up, each centred on x = 0. A block placed as a part keeps its routing
    grid on the grid of the block above it."""
    y = 0
    for row in plan.floorplan:
        boxes = [made[name].primitive.cell.bbox().transformed(kdb.Trans.M90 if made[name].mirror else kdb.Trans())
                 for name in row]
        width = sum(box.width() for box in boxes) + plan.gap_x * (len(row) - 1)
        x = -(width // 2) // 5 * 5
        height = max(box.height() for box in boxes)
        for name, box in zip(row, boxes):
            part = made[name]
            dx, dy = x - box.left, y - box.bottom
            if isinstance(part.primitive, Block):
                origin = part.primitive.origin
                dx = round((dx + origin[0]) / pitch) * pitch - origin[0]
                dy = round((dy + origin[1]) / pitch) * pitch - origin[1]
            part.trans = kdb.Trans(dx, dy) * (kdb.Trans.M90 if part.mirror else kdb.Trans())
            x += box.width() + plan.gap_x
        y += height + plan.gap_y


# ASSEMBLY

def assemble(kit: Kit, made: dict[str, Part], plan: Plan) -> Block:
    start = time.perf_counter()
    pitch = kit.router["pitch"]
    place(made, plan, pitch)

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(plan.name)
    canvas = Canvas(kit, layout, top)

    # PARTS
    for part in made.values():
        child = layout.create_cell(part.name)
        child.copy_tree(part.primitive.cell)
        top.insert(kdb.CellInstArray(child.cell_index(), part.trans))
    top.flatten(True)
    for name in LABEL_LAYERS:
        if name in kit.layers:
            top.shapes(canvas.index(name)).clear()

    # BLOCK RING
    content = top.bbox()
    inner = content.enlarged(plan.margin, plan.margin)
    inner = kdb.Box(inner.left // pitch * pitch, inner.bottom // pitch * pitch,
                    -(-inner.right // pitch) * pitch, -(-inner.top // pitch) * pitch)
    outer = draw_ring(canvas, "substrate", inner)
    area = kdb.Box(outer.left // pitch * pitch - pitch, outer.bottom // pitch * pitch - pitch,
                   -(-outer.right // pitch) * pitch + pitch, -(-outer.top // pitch) * pitch + pitch)
    escapes = Escapes(canvas, pitch, (area.left, area.bottom))

    # METAL OF EVERY PART NET
    shapes = {}
    for part in made.values():
        found = net_shapes(kit, part.primitive.layout, part.primitive.name)
        for net, layers in found.items():
            block_net = part.nets.get(net, f"{part.name}:{net}")
            for layer, region in layers.items():
                if layer in escapes.metal and not region.is_empty():
                    escapes.add_metal(layer, block_net, region.transformed(part.trans))
        shapes[part.name] = {net: {layer: region.transformed(part.trans) for layer, region in layers.items()}
                             for net, layers in found.items()}
        capm = kdb.Region(part.primitive.cell.begin_shapes_rec(part.primitive.layout.layer(*kit.layer("capm"))))
        escapes.capm += capm.transformed(part.trans)
    ring_met1 = kdb.Region(top.begin_shapes_rec(canvas.index("met1"))) - kdb.Region(content)
    escapes.add_metal("met1", "vss", ring_met1)

    # ESCAPES
    # A block placed as a part already reaches the grid, at one stub for each of its ports.
    macro_pins, legs = [], []
    twins = {one: other for first, second in plan.mirrored for one, other in ((first, second), (second, first))}
    done = set()
    for part in made.values():
        if isinstance(part.primitive, Block):
            found, joined = macro_stubs(part, plan.pairs)
            macro_pins += found
            legs += joined
            continue
        for port in part.primitive.ports:
            if (part.name, port) in done:
                continue
            twin = twins.get((part.name, port))
            if twin is None:
                escapes.bring_out(part, port, shapes[part.name][port])
            else:
                escapes.bring_out_mirrored((part, port), (made[twin[0]], twin[1]), shapes[part.name][port],
                                           shapes[twin[0]][twin[1]])
                done.add(twin)
    ring_stub(escapes, inner, outer)

    # MIRRORED PORTS
    # A block that goes into another one whole brings each such pair of ports to two nodes,
    # mirror images about x = 0 on the top row inside its ring, where the block above can
    # route them as a pair.
    for first, second in plan.port_pairs:
        escapes.port_nodes(first, second, inner.top - pitch)

    # KEEP-OUTS
    keepouts = kdb.Region()
    for name in plan.keepouts:
        part = made[name]
        body = kdb.Region(part.primitive.cell.begin_shapes_rec(part.primitive.layout.layer(*kit.layer("polyres"))))
        keepouts += body.transformed(part.trans)

    # ROUTING
    # Paired nets are routed first without their pins on a placed block, whose ports are
    # not mirror images, and then each such pin is joined to the nearest node of its net.
    pins = [route.Pin(stub.net, "met3", stub.x, stub.y) for stub in escapes.stubs]
    paired = {net for pair in plan.pairs for net in pair}
    pins += macro_pins
    counts = {}
    for pin in pins:
        counts[pin.net] = counts.get(pin.net, 0) + 1
    routed = [pin for pin in pins if counts[pin.net] > 1]
    widths = {net: width for net, width in plan.widths.items() if counts.get(net, 0) > 1}
    pairs = [pair for pair in plan.pairs if all(counts.get(net, 0) > 1 for net in pair)]
    report = route.route(canvas, area, routed, widths=widths, pairs=pairs, axis=0 if pairs else None,
                         max_ripups=plan.max_ripups, keepouts=keepouts)
    paired_paths = {net: list(report.paths[net]) for net in paired if net in report.paths}
    for leg in legs:
        own = [pin for pin in pins if pin.net == leg.net]
        if not own:
            pins.append(leg)
            continue
        near = min(own, key=lambda pin: abs(pin.x - leg.x) + abs(pin.y - leg.y))
        extra = route.route(canvas, area, [leg, near], widths={leg.net: plan.widths[leg.net]}
                            if leg.net in plan.widths else None, max_ripups=0, keepouts=keepouts)
        report = merged(report, extra)
        pins.append(leg)

    fill_notches(canvas, ("met2", "met3", "met4"))

    # LABELS
    # Every net of the schematic is labelled, not only the ports, because the benches probe
    # and nodeset inner nets and a layout fault keeps only the names that the top cell labels.
    stubs = escapes.stubs + [Stub(pin.net, pin.x, pin.y) for pin in macro_pins + legs]
    for port in plan.ports:
        if not any(stub.net == port for stub in stubs):
            raise ValueError(f"port {port} reaches no part of {plan.name}")
    half = kit.rule("met3.width") // 2
    labelled = set()
    for stub in stubs:
        if stub.net in labelled or ":" in stub.net or (not plan.label_all and stub.net not in plan.ports):
            continue
        labelled.add(stub.net)
        box = kdb.Box(stub.x - half, stub.y - half, stub.x + half, stub.y + half)
        canvas.label("met3", stub.net, stub.x, stub.y, box if stub.net in plan.ports else None)

    block = Block(plan.name, kit, layout, top, list(made.values()), report, ports=list(plan.ports),
                  stubs=stubs, origin=(area.left, area.bottom))
    block.figures = {"parts": len(made), "pins": len(pins), "seconds": time.perf_counter() - start,
                     "width_um": top.bbox().width() / 1000, "height_um": top.bbox().height() / 1000,
                     "widths": widths, "paired_paths": paired_paths,
                     "legs": {leg.net: [(leg.x, leg.y)] for leg in legs}}
    return block


def fill_notches(canvas: Canvas, layers: tuple[str, ...], rounds: int = 10):
    """Fills every notch narrower than the layer's spacing with the box of its two edges.

    A via pad that stands a little past a wire of its own net leaves such a notch, which the
    spacing rule counts as a space. Any other net's metal in that gap would break the rule
    against both sides already, so the fill touches no other net. A fill can leave a smaller
    notch against the next shape of the net, so the fill repeats until none is left."""
    for name in layers:
        index = canvas.index(name)
        for _ in range(rounds):
            notches = kdb.Region(canvas.cell.shapes(index)).notch_check(canvas.kit.rule(f"{name}.space"))
            if notches.is_empty():
                break
            grid = canvas.kit.grid
            for pair in notches.each():
                box = pair.bbox()
                canvas.cell.shapes(index).insert(kdb.Box(box.left // grid * grid, box.bottom // grid * grid,
                                                         -(-box.right // grid) * grid, -(-box.top // grid) * grid))
        else:
            raise ValueError(f"{name} keeps notches after {rounds} rounds of filling")


def macro_stubs(part: Part, pairs: list[tuple[str, str]]) -> tuple[list[route.Pin], list[route.Pin]]:
    """One grid node for each port of a placed block, and which of them are legs.

    A paired net takes two of the block's nodes that are mirror images about x = 0 where
    the block has such nodes, and the routing treats them as every other pin of the pair.
    Else its node is the one nearest the block's top edge, joined to its net as a leg.
    """
    block = part.primitive
    box = part.box
    nodes = {}
    for port in block.ports:
        own = [part.trans * kdb.Point(stub.x, stub.y) for stub in block.stubs if stub.net == port]
        if not own:
            raise ValueError(f"port {port} of {part.name} reaches no grid node")
        if not all(box.contains(point) for point in own):
            raise ValueError(f"port {port} of {part.name} lies outside the part")
        nodes[part.nets.get(port, port)] = own
    pins, legs, chosen = [], [], {}
    for first, second in pairs:
        if first not in nodes or second not in nodes:
            continue
        images = {(point.x, point.y) for point in nodes[second]}
        twins = [point for point in nodes[first] if (-point.x, point.y) in images]
        if twins:
            point = max(twins, key=lambda point: point.y)
            chosen[first], chosen[second] = point, kdb.Point(-point.x, point.y)
    for net, own in nodes.items():
        point = chosen.get(net) or max(own, key=lambda point: (point.y, -abs(point.x)))
        pin = route.Pin(net, "met3", point.x, point.y)
        paired = any(net in pair for pair in pairs)
        (legs if paired and net not in chosen else pins).append(pin)
    return pins, legs


def merged(first: route.Report, second: route.Report) -> route.Report:
    paths = dict(first.paths)
    for net, more in second.paths.items():
        paths[net] = paths.get(net, []) + more
    return route.Report(nets=first.nets, vias=first.vias + second.vias,
                        wire_length_nm=first.wire_length_nm + second.wire_length_nm,
                        ripups=first.ripups + second.ripups, expanded=first.expanded + second.expanded,
                        seconds=first.seconds + second.seconds, paths=paths)


def ring_stub(escapes: Escapes, inner: kdb.Box, outer: kdb.Box):
    """The block ring's tie to vss, a via stack on the middle of its bottom side."""
    y = (outer.bottom + inner.bottom) // 2 // 5 * 5
    for k in range(40):
        x = escapes.snap(inner.center().x + (k // 2 + 1) * escapes.pitch * (1 if k % 2 else -1), 0)
        run = kdb.Box(x - 140, y - 140, x + 140, y + 140)
        if escapes.try_place("vss", run, x, y, via1=kdb.Point(x, y)):
            return
    raise ValueError("the block ring has no free place for its vss stub")
