import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from motlay import route
from motlay.blocks.access import Escapes, Part
from motlay.checks.layout import net_shapes
from motlay.draw.canvas import Canvas
from motlay.draw.ring import draw_ring
from motlay.kit import Kit
from motlay.primitives import bank, capacitor_array, pair, resistor_array
from motlay.primitives.base import Primitive, mos_row_primitive

NAME = "motlay_opamp"
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias"]
GAP_X = 9000          # between parts of a row, room for the escapes of the part on the right
GAP_Y = 12000         # between rows
MARGIN = 12000        # from the outermost part to the block ring
SUPPLY_WIDTH = 300
TAIL_UNITS = 24       # units of the tail device in the nfet bias bank


@dataclass
class Block:
    name: str
    kit: Kit
    layout: kdb.Layout
    cell: kdb.Cell
    parts: list[Part]
    report: route.Report | None = None
    figures: dict = field(default_factory=dict)

    def write(self, build: Path) -> Path:
        gds = build / self.kit.name / "gds" / f"{self.name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(gds), options)
        return gds


def single(kit: Kit, name: str, kind: str, w: int, l: int, gate: str, drain: str) -> Primitive:
    """One device in its own ring, source on the rail."""
    rail = kit.device(kind)["body"]
    islands = [[("M1", gate, rail, drain, "A", 1)]]
    return mos_row_primitive(kit, name, kind, w, l, 1, islands, 1, bottom=[drain, rail], top=[gate, rail],
                             ports=[drain, gate, rail])


def parts(kit: Kit) -> dict[str, Part]:
    """The op-amp's primitives, each with the op-amp net of every port."""
    made = {}

    def add(primitive, nets, escape=("left", "right", "up", "down")):
        nets = {port: nets.get(port, port) for port in primitive.ports}
        made[primitive.name] = Part(primitive.name, primitive, nets, escape=escape)

    # INPUT PAIR AND SECOND STAGE
    add(pair(kit, "opamp_pair_in", "nfet", "crossquad", w=10000, l=1000, fingers=25, dummies=1),
        {"da": "a", "db": "b", "ga": "inp", "gb": "inn", "s": "tail"})
    add(pair(kit, "opamp_pair_out", "pfet", "abba", w=10000, l=250, fingers=12, dummies=1),
        {"da": "outp", "db": "outn", "ga": "a", "gb": "b", "s": "vdd"})

    # BIAS BANKS
    add(bank(kit, "opamp_bank_nfet_bias", "nfet", 4000, 4000, 1,
             [("MB0", "ibias", "ibias", 4), ("MBP", "ibias", "pb", 2), ("MT", "ibias", "tail", TAIL_UNITS),
              ("MCT", "ibias", "ctail", 8)]), {})
    add(bank(kit, "opamp_bank_pfet_bias", "pfet", 5000, 10000, 1,
             [("MPB", "pb", "pb", 2), ("M3", "pb", "a", 6), ("M4", "pb", "b", 6), ("MP7", "pb", "b7", 8)]), {})
    add(bank(kit, "opamp_bank_pfet_cmfb", "pfet", 2000, 4000, 1,
             [("MCD", "cmc", "cmc", 4), ("MCR", "cmr", "cmr", 4), ("M3C", "cmc", "a", 6), ("M4C", "cmc", "b", 6)]), {})
    add(bank(kit, "opamp_bank_nfet_sink", "nfet", 1000, 1000, 1,
             [("M7P", "g7p", "outp", 16), ("M7N", "g7n", "outn", 16), ("MB7", "b7", "b7", 2)]), {})

    # COMMON-MODE FEEDBACK AND START-UP
    add(pair(kit, "opamp_pair_cm", "nfet", "abba", w=2000, l=1000, fingers=1, dummies=1),
        {"da": "cmc", "db": "cmr", "ga": "cms", "gb": "vcm", "s": "ctail"})
    add(pair(kit, "opamp_pair_kick", "nfet", "abba", w=500, l=500, fingers=1, dummies=1),
        {"da": "a", "db": "b", "ga": "kick", "gb": "kick", "s": "vss"})
    add(single(kit, "opamp_start_up", "pfet", 1000, 4000, "pb", "kick"), {})
    add(single(kit, "opamp_start_down", "nfet", 420, 1000, "cms", "kick"), {})

    # RESISTORS
    add(resistor_array(kit, "opamp_res_bias", w=350, l=50000, segments=8, resistors=2, connection="series"),
        {"ap": "b7", "an": "g7p", "bp": "b7", "bn": "g7n"})
    add(resistor_array(kit, "opamp_res_sense", w=350, l=50000, segments=2, resistors=2, connection="series"),
        {"ap": "outp", "an": "cms", "bp": "outn", "bn": "cms"})
    add(resistor_array(kit, "opamp_res_zero", w=2850, l=36000, segments=2, resistors=2),
        {"ap": "a", "an": "za", "bp": "b", "bn": "zb"})

    # CAPACITORS
    add(capacitor_array(kit, "opamp_cap_miller", unit=20000, rows=2, columns=4),
        {"ta": "za", "ba": "outp", "tb": "zb", "bb": "outn"}, escape=("up", "down"))
    add(capacitor_array(kit, "opamp_cap_couple", unit=4000, rows=2, columns=4),
        {"ta": "a", "ba": "g7p", "tb": "b", "bb": "g7n"}, escape=("up", "down"))
    add(capacitor_array(kit, "opamp_cap_sense", unit=4000, rows=2, columns=4),
        {"ta": "outp", "ba": "cms", "tb": "outn", "bb": "cms"}, escape=("up", "down"))
    return made


FLOORPLAN = [
    ["opamp_cap_miller"],
    ["opamp_res_zero", "opamp_cap_couple", "opamp_cap_sense", "opamp_res_sense", "opamp_res_bias"],
    ["opamp_bank_nfet_sink", "opamp_pair_out", "opamp_bank_pfet_cmfb", "opamp_start_up"],
    ["opamp_pair_in"],
    ["opamp_bank_nfet_bias", "opamp_pair_cm", "opamp_pair_kick", "opamp_start_down"],
    ["opamp_bank_pfet_bias"],
]


def place(made: dict[str, Part]):
    """Rows from the bottom up, each centred on x = 0."""
    y = 0
    for row in FLOORPLAN:
        boxes = [made[name].primitive.cell.bbox() for name in row]
        width = sum(box.width() for box in boxes) + GAP_X * (len(row) - 1)
        x = -(width // 2) // 5 * 5
        height = max(box.height() for box in boxes)
        for name, box in zip(row, boxes):
            made[name].trans = kdb.Trans(x - box.left, y - box.bottom)
            x += box.width() + GAP_X
        y += height + GAP_Y


def opamp(kit: Kit) -> Block:
    start = time.perf_counter()
    made = parts(kit)
    place(made)

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)
    canvas = Canvas(kit, layout, top)
    pitch = kit.router["pitch"]

    # PARTS
    for part in made.values():
        child = layout.create_cell(part.name)
        child.copy_tree(part.primitive.cell)
        top.insert(kdb.CellInstArray(child.cell_index(), part.trans))
    top.flatten(True)
    for name in ("met1_label", "met2_label", "met1_pin", "met2_pin"):
        top.shapes(canvas.index(name)).clear()

    # BLOCK RING
    content = top.bbox()
    inner = content.enlarged(MARGIN, MARGIN)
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
    for part in made.values():
        for port in part.primitive.ports:
            escapes.bring_out(part, port, shapes[part.name][port])
    ring_stub(escapes, inner, outer)

    # ROUTING
    pins = [route.Pin(stub.net, "met3", stub.x, stub.y) for stub in escapes.stubs]
    counts = {}
    for pin in pins:
        counts[pin.net] = counts.get(pin.net, 0) + 1
    routed = [pin for pin in pins if counts[pin.net] > 1]
    widths = {net: SUPPLY_WIDTH for net in ("vdd", "vss") if counts.get(net, 0) > 1}
    report = route.route(canvas, area, routed, widths=widths, max_ripups=40)

    # LABELS
    # Every net of the schematic is labelled, not only the ports, because the loop bench probes
    # and nodesets inner nets and a layout fault keeps only the names that the top cell labels.
    for port in PORTS:
        if not any(stub.net == port for stub in escapes.stubs):
            raise ValueError(f"port {port} reaches no part of the op-amp")
    half = kit.rule("met3.width") // 2
    labelled = set()
    for stub in escapes.stubs:
        if stub.net in labelled or ":" in stub.net:
            continue
        labelled.add(stub.net)
        box = kdb.Box(stub.x - half, stub.y - half, stub.x + half, stub.y + half)
        canvas.label("met3", stub.net, stub.x, stub.y, box if stub.net in PORTS else None)

    block = Block(NAME, kit, layout, top, list(made.values()), report)
    block.figures = {"parts": len(made), "pins": len(pins), "seconds": time.perf_counter() - start,
                     "width_um": top.bbox().width() / 1000, "height_um": top.bbox().height() / 1000}
    return block


def ring_stub(escapes: Escapes, inner: kdb.Box, outer: kdb.Box):
    """The block ring's tie to vss, a via stack on the middle of its bottom side."""
    kit = escapes.kit
    y = (outer.bottom + inner.bottom) // 2 // 5 * 5
    for k in range(40):
        x = escapes.snap(inner.center().x + (k // 2 + 1) * escapes.pitch * (1 if k % 2 else -1), 0)
        run = kdb.Box(x - 140, y - 140, x + 140, y + 140)
        if escapes.try_place("vss", run, x, y, via1=kdb.Point(x, y)):
            return
    raise ValueError("the block ring has no free place for its vss stub")


def dummy_lines(kit: Kit) -> list[str]:
    """The SPICE of every MOS dummy of the parts that is not shorted, on the op-amp's nets."""
    lines = []
    for part in parts(kit).values():
        dummies = [device for device in part.primitive.devices
                   if device.group == "dummy" and hasattr(device, "gate")]
        for index, device in enumerate(dummies, 1):
            nets = [part.nets.get(net, net) for net in (device.drain, device.gate, device.source, device.body)]
            if len(set(nets[:3])) == 1:
                continue
            short = part.name.removeprefix("opamp_")
            lines.append(f"XD{index}_{short} {' '.join(nets)} {device.model} "
                         f"w={device.w / 1000:g} l={device.l / 1000:g}")
    return lines

