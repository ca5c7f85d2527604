from dataclasses import dataclass

from motlay.draw.canvas import Canvas, cut_positions
from motlay.draw.mos import Row, strip_width


@dataclass
class Bus:
    net: str
    side: str
    y0: int
    y1: int
    x0: int
    x1: int

    @property
    def centre(self) -> int:
        return (self.y0 + self.y1) // 2


BUS_WIDTH = 320
WIDE_BUS = 640
BUS_GAP = 200


def via_column(canvas: Canvas, x: int, y0: int, y1: int):
    """As many vias as fit between y0 and y1 with the metal end enclosure, centred on x."""
    kit = canvas.kit
    size = kit.rule("via1.size")
    enclosure = max(kit.rule("met1.via1_enclosure_end"), kit.rule("met2.via1_enclosure_end"))
    for y in cut_positions(y0 + enclosure, y1 - enclosure, size, kit.rule("via1.space"), kit.grid):
        canvas.box("via1", x - size // 2, y, x + size // 2, y + size)


def place_buses(canvas: Canvas, row: Row, bottom: list[str], top: list[str],
                widths: dict[str, int] | None = None) -> dict[tuple[str, str], Bus]:
    """Horizontal met2 buses below the row for source and drain nets and above it for gate nets.

    widths gives a wider bus to nets that carry the row's current, so that their
    voltage drop stays small against the devices' own.
    """
    kit = canvas.kit
    widths = widths or {}
    buses = {}
    y = row.bottom - BUS_GAP
    for net in bottom:
        width = widths.get(net, BUS_WIDTH)
        buses[("bottom", net)] = Bus(net, "bottom", y - width, y, row.x0, row.x1)
        y -= width + BUS_GAP
    y = row.top + BUS_GAP
    for net in top:
        width = widths.get(net, BUS_WIDTH)
        buses[("top", net)] = Bus(net, "top", y, y + width, row.x0, row.x1)
        y += width + BUS_GAP

    for region in row.regions:
        bus = buses.get(("bottom", region.net))
        if bus is None:
            raise ValueError(f"no bus below the row for net {region.net}")
        x0, x1 = region.strip
        canvas.box("met1", x0, bus.y0, x1, region.top)
        via_column(canvas, (x0 + x1) // 2, bus.y0, bus.y1)
        bus.x0, bus.x1 = min(bus.x0, x0 - 100), max(bus.x1, x1 + 100)
    for strap in row.straps:
        bus = buses.get(("top", strap.net))
        if bus is None:
            raise ValueError(f"no bus above the row for net {strap.net}")
        x0, x1 = strap.stub
        canvas.box("met1", x0, strap.top - 100, x1, bus.y1)
        via_column(canvas, (x0 + x1) // 2, bus.y0, bus.y1)
        bus.x0, bus.x1 = min(bus.x0, x0 - 100), max(bus.x1, x1 + 100)
    assert strip_width(kit) <= BUS_WIDTH
    return buses


def draw_buses(canvas: Canvas, buses: dict[tuple[str, str], Bus]):
    for bus in buses.values():
        canvas.box("met2", bus.x0, bus.y0, bus.x1, bus.y1)
