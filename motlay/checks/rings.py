import klayout.db as kdb

from motlay.checks.layout import Extraction, Found, Tap, hull
from motlay.kit import Kit


def ring_kind(kit: Kit, kind: str) -> str:
    return "nwell" if kit.device(kind).get("well") else "substrate"


def supply(kit: Kit, kind: str) -> str:
    return kit.device(kind)["body"]


def um(box: kdb.Box) -> str:
    return f"({box.left / 1000:g}, {box.bottom / 1000:g}; {box.right / 1000:g}, {box.top / 1000:g}) um"


def pockets(tap: Tap) -> list[kdb.Region]:
    """The parts of the tap's bounding box that the tap wraps on three sides.

    Such a part of the box, outside the tap, reaches the box edge on one side only, as the
    inside of a ring does through its gap. A straight strip leaves nothing, and an L or T
    shape leaves corners that reach two sides, so tap strips and well ties are not pockets.
    """
    box = tap.shape.bbox()
    edges = [kdb.Region(kdb.Box(box.left, box.bottom, box.left + 1, box.top)),
             kdb.Region(kdb.Box(box.right - 1, box.bottom, box.right, box.top)),
             kdb.Region(kdb.Box(box.left, box.bottom, box.right, box.bottom + 1)),
             kdb.Region(kdb.Box(box.left, box.top - 1, box.right, box.top))]
    found = []
    for polygon in (kdb.Region(box) - hull(tap.shape)).merged().each():
        part = kdb.Region(polygon)
        if sum(not (part & edge).is_empty() for edge in edges) <= 1:
            found.append(part)
    return found


def wrapped(tap: Tap, devices: list[Found]) -> list[Found]:
    found = pockets(tap)
    return [device for device in devices
            if any(not kdb.Region(device.box).overlapping(pocket).is_empty() for pocket in found)]


def encloses(ring: Tap, extraction: Extraction) -> bool:
    """Every device and every other piece of tap lies in the ring's hole."""
    shapes = [kdb.Region(device.box) for device in extraction.devices]
    shapes += [kdb.Region(tap.shape) for tap in extraction.taps if tap is not ring]
    return all((shape - ring.holes).is_empty() for shape in shapes)


def check(kit: Kit, extraction: Extraction) -> tuple[bool, list[str]]:
    name = extraction.cell
    lines, passed = [], True
    supplies = {"substrate": "vss", "nwell": "vdd"}
    for kind in kit.mos_kinds():
        supplies[ring_kind(kit, kind)] = supply(kit, kind)
    rings = extraction.rings

    # CLOSED RINGS ON THEIR SUPPLY
    if not rings:
        passed = False
        lines.append(f"{name}: MISS, no closed tap ring")
    for ring in rings:
        if ring.net != supplies[ring.kind]:
            passed = False
            lines.append(f"{name}: MISS, a closed {ring.kind} ring is on net {ring.net}, "
                         f"not {supplies[ring.kind]}")

    # OPEN RINGS
    for tap in extraction.taps:
        devices = wrapped(tap, extraction.devices)
        if devices:
            passed = False
            lines.append(f"{name}: MISS, open {tap.kind} ring on {tap.net} at {um(tap.shape.bbox())}: "
                         f"its tap wraps {len(devices)} devices on three sides and does not close")

    # BLOCK RING
    block = next((ring for ring in rings if encloses(ring, extraction)), None)
    if rings and block is None:
        passed = False
        lines.append(f"{name}: MISS, no closed ring encloses the whole block "
                     f"({len(extraction.devices)} devices, {len(extraction.taps)} pieces of tap)")

    # EVERY DEVICE IN A RING OF ITS KIND
    for device in extraction.devices:
        wanted = ring_kind(kit, device.kind)
        net = supply(kit, device.kind)
        shape = kdb.Region(device.box)
        inside = [ring for ring in rings
                  if ring.kind == wanted and ring.net == net and (shape - ring.holes).is_empty()]
        if not inside:
            passed = False
            x, y = device.box.center().x / 1000, device.box.center().y / 1000
            lines.append(f"{name}: MISS, {device.kind} at ({x:g}, {y:g}) um is not inside "
                         f"a closed {wanted} ring on {net}")
    if passed:
        lines.append(f"{name}: {len(extraction.devices)} devices inside closed rings on their supply, "
                     f"{len(rings)} rings ok, block ring {block.kind} on {block.net}")
    return passed, lines
