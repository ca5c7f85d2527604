import math
from dataclasses import dataclass, field
from itertools import combinations

import klayout.db as kdb

from motlay.checks.layout import Extraction, Found
from motlay.kit import Kit


@dataclass
class Group:
    kind: str
    nets: frozenset[str]
    area_nm2: int
    centroid: tuple[float, float]
    sizes: tuple = ()                       # sides of each device shape, shorter first
    box: kdb.Box = field(default_factory=kdb.Box)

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
    return device.kind in kit.mos_kinds() and device.terminals.get("G") == kit.device(device.kind)["body"]


def inner_nets(chain: list[Found], devices: list[Found]) -> frozenset[str]:
    """Unlabelled nets that join exactly two resistor ends and nothing else."""
    touches: dict[str, list[str]] = {}
    for device in devices:
        for net in device.terminals.values():
            touches.setdefault(net, []).append(device.kind)
    nets = frozenset().union(*(device.nets for device in chain))
    return frozenset(net for net in nets if net.startswith("$") and touches[net] == ["res_high_po"] * 2)


def chains(devices: list[Found]) -> list[list[Found]]:
    """Resistor segments in series through inner nets as one device each; every other device alone."""
    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    joins: dict[str, list[int]] = {}
    for index, device in enumerate(devices):
        if device.kind == "res_high_po":
            for net in inner_nets([device], devices):
                joins.setdefault(net, []).append(index)
    for ends in joins.values():
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])
    found: dict[int, list[Found]] = {}
    for index, device in enumerate(devices):
        found.setdefault(root(index), []).append(device)
    return list(found.values())


def groups(kit: Kit, extraction: Extraction) -> list[Group]:
    """Non-dummy devices gathered by kind and the set of nets on their terminals (a series chain by its ends)."""
    devices = [device for device in extraction.devices if not is_dummy(kit, device)]
    members: dict[tuple[str, frozenset[str]], list[Found]] = {}
    for chain in chains(devices):
        nets = frozenset().union(*(device.nets for device in chain)) - inner_nets(chain, devices)
        members.setdefault((chain[0].kind, nets), []).extend(chain)
    found = []
    for (kind, nets), devices in sorted(members.items(), key=lambda item: (item[0][0], sorted(item[0][1]))):
        area = sum(device.area_nm2 for device in devices)
        x = sum(device.area_nm2 * device.centroid[0] for device in devices) / area
        y = sum(device.area_nm2 * device.centroid[1] for device in devices) / area
        box = kdb.Box()
        for device in devices:
            box += device.box
        sizes = tuple(sorted({tuple(sorted((device.box.width(), device.box.height()))) for device in devices}))
        found.append(Group(kind, nets, area, (x, y), sizes, box))
    return found


def matched(first: Group, second: Group) -> bool:
    """Groups of one kind and unit size whose devices are drawn among each other."""
    return first.kind == second.kind and first.sizes == second.sizes and first.box.overlaps(second.box)


def offsets(found: list[Group]) -> list[Offset]:
    """Centroid distance of every two matched groups, largest first."""
    result = []
    for first, second in combinations(found, 2):
        if not matched(first, second):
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
            return False, [f"{name}: no two matched groups (one kind and unit size, drawn among each other) "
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
