from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from motlay.draw.bus import BUS_GAP, BUS_WIDTH, draw_buses, place_buses, via_column
from motlay.draw.canvas import Canvas, cut_positions
from motlay.draw.mos import arrange, check_size, draw_row
from motlay.draw.ring import draw_ring, ring_width
from motlay.kit import Kit

RING_MARGIN = 500


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: int
    l: int
    group: str

    def spice(self) -> str:
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={self.w / 1000:g} l={self.l / 1000:g}")


@dataclass
class Resistor:
    name: str
    model: str
    plus: str
    minus: str
    body: str
    w: int
    l: int
    group: str

    def spice(self) -> str:
        return (f"X{self.name} {self.plus} {self.minus} {self.body} {self.model} "
                f"w={self.w / 1000:g} l={self.l / 1000:g}")


@dataclass
class Capacitor:
    name: str
    model: str
    top: str
    bottom: str
    w: int
    l: int
    group: str

    def spice(self) -> str:
        return f"X{self.name} {self.top} {self.bottom} {self.model} w={self.w / 1000:g} l={self.l / 1000:g}"


@dataclass
class Primitive:
    name: str
    kit: Kit
    layout: kdb.Layout
    cell: kdb.Cell
    ports: list[str]
    devices: list[Device | Resistor | Capacitor] = field(default_factory=list)
    pins: dict[str, list[kdb.Box]] = field(default_factory=dict)

    def spice(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.spice() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write(self, build: Path) -> tuple[Path, Path]:
        gds = build / self.kit.name / "gds" / f"{self.name}.gds"
        spice = build / self.kit.name / "spice" / f"{self.name}.spice"
        gds.parent.mkdir(parents=True, exist_ok=True)
        spice.parent.mkdir(parents=True, exist_ok=True)
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(gds), options)
        spice.write_text(self.spice())
        return gds, spice


def new_canvas(kit: Kit, name: str) -> Canvas:
    layout = kdb.Layout()
    layout.dbu = 0.001
    return Canvas(kit, layout, layout.create_cell(name))


def ring_around(canvas: Canvas, kind: str, margin: int = RING_MARGIN) -> tuple[kdb.Box, kdb.Box]:
    """A ring of the given kind around everything drawn so far; returns its inner and outer boxes."""
    content = canvas.bbox()
    inner = kdb.Box(content.left - margin, content.bottom - margin, content.right + margin, content.top + margin)
    return inner, draw_ring(canvas, kind, inner)


def tie_rail_buses(canvas: Canvas, buses: list, inner: kdb.Box, outer: kdb.Box):
    """Runs each rail bus out to both sides of the ring and drops it onto the ring's met1."""
    kit = canvas.kit
    width = ring_width(canvas)
    enclosure = kit.rule("met1.via1_enclosure_end")
    size = kit.rule("via1.size")
    for bus in buses:
        canvas.box("met2", outer.left, bus.y0, bus.x0, bus.y1)
        canvas.box("met2", bus.x1, bus.y0, outer.right, bus.y1)
        for x0 in (outer.left, inner.right):
            for x in cut_positions(x0 + enclosure, x0 + width - enclosure, size, kit.rule("via1.space"), kit.grid):
                via_column(canvas, x + size // 2, bus.y0, bus.y1)


def mos_row_primitive(kit: Kit, name: str, kind: str, w: int, l: int, fingers: int,
                      islands: list[list[tuple]], dummies: int, bottom: list[str], top: list[str],
                      ports: list[str], joined: tuple[str, ...] = (),
                      widths: dict[str, int] | None = None) -> Primitive:
    """One MOS row with its buses, inside the ring that suits the device kind."""
    check_size(kit, kind, w, l, fingers)
    if not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies = {dummies!r} must be a count")
    device = kit.device(kind)
    rail = device["body"]

    canvas = new_canvas(kit, name)
    row = draw_row(canvas, kind, w, l, arrange(islands, rail, dummies))
    buses = place_buses(canvas, row, bottom, top, widths)

    # TOP AND BOTTOM HALVES OF ONE NET
    left = min(bus.x0 for bus in buses.values())
    for net in joined:
        upper, lower = buses[("top", net)], buses[("bottom", net)]
        x1 = left - BUS_GAP
        x0 = x1 - BUS_WIDTH
        canvas.box("met2", x0, lower.y0, x1, upper.y1)
        upper.x0 = lower.x0 = x0
    draw_buses(canvas, buses)

    # RING AND RAIL TIES
    inner, outer = ring_around(canvas, "nwell" if device["well"] else "substrate")
    tie_rail_buses(canvas, [bus for bus in buses.values() if bus.net == rail], inner, outer)

    # PORT LABELS
    primitive = Primitive(name, kit, canvas.layout, canvas.cell, ports)
    for port in ports:
        if port == rail:
            pin = kdb.Box(outer.left, inner.bottom, inner.left, inner.top)
            canvas.label("met1", port, pin.center().x, pin.center().y, pin)
        else:
            bus = buses.get(("bottom", port)) or buses.get(("top", port))
            if bus is None:
                raise ValueError(f"port {port} has no bus")
            pin = kdb.Box(bus.x0, bus.y0, bus.x0 + BUS_WIDTH, bus.y1)
            canvas.label("met2", port, pin.center().x, pin.center().y, pin)
        primitive.pins[port] = [pin]

    for finger in row.fingers:
        primitive.devices.append(Device(finger.name, device["model"], finger.left, finger.gate,
                                        finger.right, rail, w, l, finger.group))
    return primitive
