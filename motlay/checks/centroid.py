import math
from dataclasses import dataclass
from itertools import combinations

from motlay.checks.layout import Extraction, Found
from motlay.kit import Kit

MOS = ("nfet", "pfet")


@dataclass
class Group:
    kind: str
    nets: frozenset[str]
    area_nm2: int
    centroid: tuple[float, float]

    @property
    def label(self) -> str:
        return f"{self.kind} {{{', '.join(sorted(self.nets))}}}"


@dataclass
class Offset:
    first: Group
    second: Group
    distance_nm: float


def is_dummy(kit: Kit, device: Found) -> bool:
    if len(device.nets) == 1:
        return True
    return device.kind in MOS and device.terminals.get("G") == kit.device(device.kind)["body"]


def groups(kit: Kit, extraction: Extraction) -> list[Group]:
    """Non-dummy devices gathered by kind and the set of nets on their terminals."""
    members: dict[tuple[str, frozenset[str]], list[Found]] = {}
    for device in extraction.devices:
        if not is_dummy(kit, device):
            members.setdefault((device.kind, device.nets), []).append(device)
    found = []
    for (kind, nets), devices in sorted(members.items(), key=lambda item: (item[0][0], sorted(item[0][1]))):
        area = sum(device.area_nm2 for device in devices)
        x = sum(device.area_nm2 * device.centroid[0] for device in devices) / area
        y = sum(device.area_nm2 * device.centroid[1] for device in devices) / area
        found.append(Group(kind, nets, area, (x, y)))
    return found


def offsets(found: list[Group]) -> list[Offset]:
    """Centroid distance of every two groups of one device kind, largest first."""
    result = []
    for first, second in combinations(found, 2):
        if first.kind != second.kind:
            continue
        distance = math.dist(first.centroid, second.centroid)
        result.append(Offset(first, second, distance))
    return sorted(result, key=lambda offset: -offset.distance_nm)


def check(kit: Kit, extraction: Extraction) -> tuple[bool, list[str]]:
    found = groups(kit, extraction)
    pairs = offsets(found)
    name = extraction.cell
    if not pairs:
        if any(not is_dummy(kit, device) for device in extraction.devices):
            return False, [f"{name}: no two matched groups of one device kind "
                           f"({', '.join(group.label for group in found)})"]
        return True, [f"{name}: N/A, the cell holds no device to match"]
    tolerance = kit.grid
    lines, passed = [], True
    for offset in pairs:
        verdict = "ok" if offset.distance_nm <= tolerance + 1e-6 else "MISS"
        passed &= verdict == "ok"
        lines.append(f"{name}: {offset.first.label} and {offset.second.label} centroids "
                     f"{offset.distance_nm:.2f} nm apart (tolerance {tolerance} nm) {verdict}")
    return passed, lines
