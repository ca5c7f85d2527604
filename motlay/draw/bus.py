from dataclasses import dataclass

from motlay.draw.canvas import Canvas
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


BUS_WIDTH = 300
BUS_GAP = 200


def via(canvas: Canvas, x: int, y: int):
    half = canvas.kit.rule("via1.size") // 2
    canvas.box("via1", x - half, y - half, x + half, y + half)


def place_buses(canvas: Canvas, row: Row, bottom: list[str], top: list[str]) -> dict[tuple[str, str], Bus]:
    """Horizontal met2 buses below the row for source and drain nets and above it for gate nets."""
    kit = canvas.kit
    buses = {}
    y = row.bottom - BUS_GAP
    for net in bottom:
        buses[("bottom", net)] = Bus(net, "bottom", y - BUS_WIDTH, y, row.x0, row.x1)
        y -= BUS_WIDTH + BUS_GAP
    y = row.top + BUS_GAP
    for net in top:
        buses[("top", net)] = Bus(net, "top", y, y + BUS_WIDTH, row.x0, row.x1)
        y += BUS_WIDTH + BUS_GAP

    end = kit.rule("met1.via1_enclosure_end") + kit.rule("via1.size") // 2
    for region in row.regions:
        bus = buses.get(("bottom", region.net))
        if bus is None:
            raise ValueError(f"no bus below the row for net {region.net}")
        x0, x1 = region.strip
        canvas.box("met1", x0, bus.centre - end, x1, region.top)
        via(canvas, (x0 + x1) // 2, bus.centre)
        bus.x0, bus.x1 = min(bus.x0, x0 - 100), max(bus.x1, x1 + 100)
    for strap in row.straps:
        bus = buses.get(("top", strap.net))
        if bus is None:
            raise ValueError(f"no bus above the row for net {strap.net}")
        x0, x1 = strap.stub
        canvas.box("met1", x0, strap.top - 100, x1, bus.centre + end)
        via(canvas, (x0 + x1) // 2, bus.centre)
        bus.x0, bus.x1 = min(bus.x0, x0 - 100), max(bus.x1, x1 + 100)
    assert strip_width(kit) <= BUS_WIDTH
    return buses


def draw_buses(canvas: Canvas, buses: dict[tuple[str, str], Bus]):
    for bus in buses.values():
        canvas.box("met2", bus.x0, bus.y0, bus.x1, bus.y1)
