from dataclasses import dataclass, field

import klayout.db as kdb

from motlay.draw.canvas import Canvas
from motlay.kit import Kit

REACH = 1000          # how far a met2 escape runs past the part before its first stub place
TRIES = 12            # stub places tried along one escape, one routing pitch apart


@dataclass
class Part:
    """A primitive placed in a block, with the block net of each of its ports."""
    name: str
    primitive: object
    nets: dict[str, str]                       # port to block net
    trans: kdb.Trans = field(default_factory=kdb.Trans)
    escape: tuple[str, ...] = ("left", "right", "up", "down")
    mirror: bool = False                       # drawn mirrored about its own vertical axis

    @property
    def box(self) -> kdb.Box:
        return self.primitive.cell.bbox().transformed(self.trans)


@dataclass
class Stub:
    net: str
    x: int             # the routing grid node that the stub reaches, on met3
    y: int


class Escapes:
    """Brings part ports up to met3 grid nodes: a met2 run out of the part, via2 and a short met3 stub.

    Every new shape keeps its layer's spacing from the metal of the other nets drawn so far,
    which the caller passes in as regions by net.
    """

    def __init__(self, canvas: Canvas, pitch: int, origin: tuple[int, int]):
        self.canvas = canvas
        self.kit: Kit = canvas.kit
        self.pitch = pitch
        self.origin = origin
        self.metal: dict[str, dict[str, kdb.Region]] = {"met1": {}, "met2": {}, "met3": {}}
        self.capm = kdb.Region()
        self.stubs: list[Stub] = []

    # BOOKKEEPING

    def add_metal(self, layer: str, net: str, region: kdb.Region):
        store = self.metal[layer]
        store[net] = (store.get(net, kdb.Region()) + region).merged()

    def clear(self, layer: str, net: str, shape: kdb.Region, space: int, extra: kdb.Region | None = None) -> bool:
        """True when shape keeps its spacing from every other net, and from the pieces of its
        own net that it does not join."""
        grown = shape.sized(space)
        if extra is not None and not (extra & grown).is_empty():
            return False
        for other, region in self.metal[layer].items():
            if other == net:
                region = region - region.interacting(shape)
            if not (region & grown).is_empty():
                return False
        return True

    def snap(self, value: int, axis: int) -> int:
        offset = self.origin[axis]
        return offset + round((value - offset) / self.pitch) * self.pitch

    # SHAPES

    def via2_at(self, x: int, y: int) -> dict[str, kdb.Box]:
        kit = self.kit
        half = kit.rule("via2.size") // 2
        side, end = kit.rule("met2.via2_enclosure"), kit.rule("met2.via2_enclosure_end")
        pad = half + kit.rule("met3.via2_enclosure")
        return {"via2": kdb.Box(x - half, y - half, x + half, y + half),
                "met2": kdb.Box(x - half - end, y - half - side, x + half + end, y + half + side),
                "met3": kdb.Box(x - pad, y - pad, x + pad, y + pad)}

    def via1_at(self, x: int, y: int) -> dict[str, kdb.Box]:
        kit = self.kit
        half = kit.rule("via1.size") // 2
        end = max(kit.rule("met1.via1_enclosure_end"), kit.rule("met2.via1_enclosure_end"))
        return {"via1": kdb.Box(x - half, y - half, x + half, y + half),
                "met1": kdb.Box(x - half - end, y - half - end, x + half + end, y + half + end),
                "met2": kdb.Box(x - half - end, y - half - end, x + half + end, y + half + end)}

    def stub_box(self, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        # As wide as the router's via pad, so that no ledge of a pad faces another across the stub.
        half = self.kit.router["via_pad"] // 2
        return kdb.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    # SEARCH

    def candidates(self, box: kdb.Box, direction: str, limit: kdb.Box):
        """Via2 places along a met2 run leaving box in direction past limit, nearest first."""
        band = self.kit.rule("via2.size") + 2 * self.kit.rule("met2.via2_enclosure")
        if direction in ("left", "right"):
            if box.height() < band:
                return
            y = box.center().y // 5 * 5
            for k in range(TRIES):
                if direction == "left":
                    x = self.snap(limit.left - REACH - k * self.pitch, 0)
                    run = kdb.Box(x - band // 2, y - band // 2, box.left + band // 2, y + band // 2)
                else:
                    x = self.snap(limit.right + REACH + k * self.pitch, 0)
                    run = kdb.Box(box.right - band // 2, y - band // 2, x + band // 2, y + band // 2)
                yield run, x, y
        else:
            if box.width() < band:
                return
            x = box.center().x // 5 * 5
            for k in range(TRIES):
                if direction == "down":
                    y = self.snap(limit.bottom - REACH - k * self.pitch, 1)
                    run = kdb.Box(x - band // 2, y - band // 2, x + band // 2, box.bottom + band // 2)
                else:
                    y = self.snap(limit.top + REACH + k * self.pitch, 1)
                    run = kdb.Box(x - band // 2, box.top - band // 2, x + band // 2, y + band // 2)
                yield run, x, y

    def prepare(self, net: str, run: kdb.Box, x: int, y: int, via1: kdb.Point | None = None,
                extra: dict[str, kdb.Region] | None = None) -> dict | None:
        """The shapes of one escape if they keep their spacing, else None. extra holds metal of
        another net that is not drawn yet."""
        kit = self.kit
        via = self.via2_at(x, y)
        node = (self.snap(x, 0), self.snap(y, 1))
        # The run through the node reaches over the pads of both neighbouring nodes, so a via
        # that the router puts there sits flush in it, and a stub is above the met3 minimum
        # area on its own.
        stub_boxes = [self.stub_box(x, y, *node), via["met3"],
                      self.stub_box(node[0], node[1] - self.pitch, node[0], node[1] + self.pitch)]
        stub = kdb.Region()
        for box in stub_boxes:
            stub.insert(box)
        met2 = kdb.Region(run) + kdb.Region(via["met2"])
        lower = self.via1_at(via1.x, via1.y) if via1 is not None else None
        if lower is not None:
            met2 += kdb.Region(lower["met2"])
        extra = extra or {}
        if not self.clear("met2", net, met2, kit.rule("met2.space"), extra.get("met2")):
            return None
        if lower is not None and not self.clear("met1", net, kdb.Region(lower["met1"]), kit.rule("met1.space"),
                                                extra.get("met1")):
            return None
        if not self.clear("met3", net, stub, kit.rule("met3.space"), extra.get("met3")):
            return None
        if not (self.capm & stub.sized(kit.rule("capm.met3_space_magic"))).is_empty():
            return None
        return {"net": net, "via": via, "run": run, "stub_boxes": stub_boxes, "stub": stub, "met2": met2,
                "lower": lower, "node": node}

    def commit(self, shapes: dict):
        net, lower = shapes["net"], shapes["lower"]
        for name, box in shapes["via"].items():
            self.canvas.box(name, box.left, box.bottom, box.right, box.top)
        run = shapes["run"]
        self.canvas.box("met2", run.left, run.bottom, run.right, run.top)
        for box in shapes["stub_boxes"]:
            self.canvas.box("met3", box.left, box.bottom, box.right, box.top)
        if lower is not None:
            for name, box in lower.items():
                self.canvas.box(name, box.left, box.bottom, box.right, box.top)
            self.add_metal("met1", net, kdb.Region(lower["met1"]))
        self.add_metal("met2", net, shapes["met2"])
        self.add_metal("met3", net, shapes["stub"])
        self.stubs.append(Stub(net, *shapes["node"]))

    def port_nodes(self, first: str, second: str, y: int) -> tuple[Stub, Stub]:
        """Two met3 grid nodes on row y for two nets, first at -x and second at x, nearest x = 0."""
        kit = self.kit
        for k in range(1, 4 * TRIES):
            x = self.snap(k * self.pitch, 0)
            pads = {}
            for net, node in ((first, -x), (second, x)):
                pad = kdb.Region(self.stub_box(node, y - self.pitch, node, y + self.pitch))
                other = pads.get(first)
                if not self.clear("met3", net, pad, kit.rule("met3.space"), other):
                    break
                if not (self.capm & pad.sized(kit.rule("capm.met3_space_magic"))).is_empty():
                    break
                pads[net] = pad
            else:
                for net, node in ((first, -x), (second, x)):
                    box = pads[net].bbox()
                    self.canvas.box("met3", box.left, box.bottom, box.right, box.top)
                    self.add_metal("met3", net, pads[net])
                    self.stubs.append(Stub(net, node, y))
                return self.stubs[-2], self.stubs[-1]
        raise ValueError(f"ports {first} and {second} have no mirrored pair of free grid nodes on y = {y}")

    def try_place(self, net: str, run: kdb.Box, x: int, y: int, via1: kdb.Point | None = None) -> bool:
        shapes = self.prepare(net, run, x, y, via1)
        if shapes is None:
            return False
        self.commit(shapes)
        return True

    def bring_out(self, part: Part, port: str, shapes: dict[str, kdb.Region]) -> Stub:
        """One stub for a port, from its met2 if it has any, else from its met1 through via1."""
        net = part.nets[port]
        limit = part.box
        met2 = sorted((polygon.bbox() for polygon in shapes.get("met2", kdb.Region()).each()),
                      key=lambda box: (box.left, box.bottom))
        for direction in part.escape:
            for box in met2:
                for run, x, y in self.candidates(box, direction, limit):
                    if self.try_place(net, run, x, y):
                        return self.stubs[-1]
        met1 = sorted((polygon.bbox() for polygon in shapes.get("met1", kdb.Region()).each()),
                      key=lambda box: -box.area())
        for direction in part.escape:
            for box in met1:
                for point in self.landings(box, shapes["met1"]):
                    landing = kdb.Box(point.x - 140, point.y - 140, point.x + 140, point.y + 140)
                    for run, x, y in self.candidates(landing, direction, limit):
                        if self.try_place(net, run, x, y, via1=point):
                            return self.stubs[-1]
        raise ValueError(f"port {port} of {part.name} (net {net}) has no way out to the routing grid")

    def bring_out_mirrored(self, first: tuple[Part, str], second: tuple[Part, str],
                           shapes: dict[str, kdb.Region], twin_shapes: dict[str, kdb.Region]) -> tuple[Stub, Stub]:
        """Stubs for two ports drawn as mirror images about x = 0, as mirror images of each other."""
        (part, port), (twin_part, twin) = first, second
        net, twin_net = part.nets[port], twin_part.nets[twin]
        limit = part.box
        met2 = sorted((polygon.bbox() for polygon in shapes.get("met2", kdb.Region()).each()),
                      key=lambda box: (box.left, box.bottom))
        twin_met2 = twin_shapes.get("met2", kdb.Region())
        for direction in part.escape:
            for box in met2:
                for run, x, y in self.candidates(box, direction, limit):
                    one = self.prepare(net, run, x, y)
                    if one is None:
                        continue
                    image = kdb.Box(-run.right, run.bottom, -run.left, run.top)
                    if (kdb.Region(image) & twin_met2).is_empty():
                        continue
                    other = self.prepare(twin_net, image, -x, y, extra={"met2": one["met2"], "met3": one["stub"]})
                    if other is None:
                        continue
                    self.commit(one)
                    self.commit(other)
                    return self.stubs[-2], self.stubs[-1]
        raise ValueError(f"port {port} of {part.name} and port {twin} of {twin_part.name} have no mirrored "
                         f"way out to the routing grid")

    def landings(self, box: kdb.Box, met1: kdb.Region):
        """Via1 places well inside a met1 shape, from its middle outwards."""
        kit = self.kit
        size = kit.rule("via1.size")
        end = max(kit.rule("met1.via1_enclosure_end"), kit.rule("met2.via1_enclosure_end"))
        if min(box.width(), box.height()) < size + 2 * end:
            return
        centre = box.center()
        vertical = box.height() >= box.width()
        span = box.height() if vertical else box.width()
        steps = sorted(range(-span // 2 + size + end, span // 2 - size - end, self.pitch), key=abs)
        for step in steps:
            point = kdb.Point(centre.x, centre.y + step) if vertical else kdb.Point(centre.x + step, centre.y)
            point = kdb.Point(point.x // 5 * 5, point.y // 5 * 5)
            pad = kdb.Region(kdb.Box(point.x - size // 2 - end, point.y - size // 2 - end,
                                     point.x + size // 2 + end, point.y + size // 2 + end))
            if (pad - met1).is_empty():
                yield point

