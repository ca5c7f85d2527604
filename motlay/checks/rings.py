import klayout.db as kdb

from motlay.checks.layout import Extraction
from motlay.kit import Kit


def ring_kind(kit: Kit, kind: str) -> str:
    return "nwell" if kit.device(kind).get("well") else "substrate"


def supply(kit: Kit, kind: str) -> str:
    return kit.device(kind)["body"]


def check(kit: Kit, extraction: Extraction) -> tuple[bool, list[str]]:
    name = extraction.cell
    lines, passed = [], True
    supplies = {"substrate": "vss", "nwell": "vdd"}
    for kind in ("nfet", "pfet"):
        supplies[ring_kind(kit, kind)] = supply(kit, kind)

    if not extraction.rings:
        passed = False
        lines.append(f"{name}: MISS, no closed tap ring")
    for ring in extraction.rings:
        if ring.net != supplies[ring.kind]:
            passed = False
            lines.append(f"{name}: MISS, a closed {ring.kind} ring is on net {ring.net}, "
                         f"not {supplies[ring.kind]}")

    for device in extraction.devices:
        wanted = ring_kind(kit, device.kind)
        net = supply(kit, device.kind)
        shape = kdb.Region(device.box)
        inside = [ring for ring in extraction.rings
                  if ring.kind == wanted and ring.net == net and (shape - ring.holes).is_empty()]
        if not inside:
            passed = False
            x, y = device.box.center().x / 1000, device.box.center().y / 1000
            lines.append(f"{name}: MISS, {device.kind} at ({x:g}, {y:g}) um is not inside "
                         f"a closed {wanted} ring on {net}")
    if passed:
        lines.append(f"{name}: {len(extraction.devices)} devices inside closed rings on their supply, "
                     f"{len(extraction.rings)} rings ok")
    return passed, lines
