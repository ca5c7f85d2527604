import heapq
import time
from dataclasses import dataclass, field

import klayout.db as kdb

from motlay.draw.canvas import Canvas, cut_positions

WRONG_WAY_PITCHES = 3
VIA_PITCHES = 4
PROBE_PENALTY_PITCHES = 8   # per node of a routed net crossed while looking for nets to rip up
HUGE_METAL = 3000           # m3.3d and m4.5ab, metal wider than this keeps the wide spacing

FREE, ROUTED, BLOCKED = 0, 1, 2


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    x: int
    y: int


@dataclass
class Report:
    nets: int
    vias: int
    wire_length_nm: int
    ripups: int
    expanded: int
    seconds: float
    paths: dict[str, list[tuple[str, int, int, int, int]]]


@dataclass
class _Unit:
    net: str
    mirror: str | None
    width: int
    pins: list[tuple[int, int, int]]     # (i, j, layer index), first pin starts the tree
    side: int = 0                        # sign of x - axis for the pins of a pair

    @property
    def title(self) -> str:
        if self.mirror is None:
            return f"net {self.net}"
        return f"net {self.net} (pair {self.net}/{self.mirror})"


@dataclass
class _Wiring:
    steps: set = field(default_factory=set)      # (layer, i0, j0, i1, j1) with (i0, j0) < (i1, j1)
    vias: set = field(default_factory=set)       # (i, j)
    states: set = field(default_factory=set)


# OBSTACLE INDEX

class _Index:
    def __init__(self, origin: tuple[int, int], pitch: int, size: tuple[int, int], reach: int):
        self.origin = origin
        self.pitch = pitch
        self.size = size
        self.reach = reach
        self.buckets: dict[tuple[int, int, int], list] = {}
        self.placed: dict[str, list] = {}

    def _span(self, low: int, high: int, origin: int, count: int) -> range:
        first = max(0, (low - origin) // self.pitch)
        last = min(count - 1, (high - origin) // self.pitch + 1)
        return range(first, last + 1)

    def add(self, layer: int, box: tuple[int, int, int, int], space: int, owners: frozenset, tag=None):
        left, bottom, right, top = box
        reach = self.reach + space
        entry = (left, bottom, right, top, space, owners)
        keys = []
        for i in self._span(left - reach, right + reach, self.origin[0], self.size[0]):
            for j in self._span(bottom - reach, top + reach, self.origin[1], self.size[1]):
                key = (layer, i, j)
                self.buckets.setdefault(key, []).append(entry)
                keys.append(key)
        if tag is not None:
            self.placed.setdefault(tag, []).append((keys, entry))

    def remove(self, tag: str):
        for keys, entry in self.placed.pop(tag, []):
            for key in keys:
                self.buckets[key].remove(entry)

    def owners(self, layer: int, i: int, j: int, half: int, wide: int, own: str):
        x = self.origin[0] + i * self.pitch
        y = self.origin[1] + j * self.pitch
        for left, bottom, right, top, space, owners in self.buckets.get((layer, i, j), ()):
            if own in owners:
                continue
            clearance = half + (max(space, wide) if 2 * half > HUGE_METAL else space)
            if x - clearance < right and x + clearance > left and y - clearance < top and y + clearance > bottom:
                yield owners


# ROUTER

class _Router:
    def __init__(self, canvas: Canvas, area: kdb.Box, pins: list[Pin], widths: dict, pairs, axis,
                 keepouts: kdb.Region | None = None):
        kit = canvas.kit
        self.canvas = canvas
        self.kit = kit
        settings = kit.router
        self.layers = list(settings["layers"])
        self.directions = list(settings["directions"])
        self.via_layer = settings["via"]
        self.pitch = settings["pitch"]
        self.default_width = settings["width"]
        self.via_pad = settings["via_pad"]
        self.space = [kit.rule(f"{layer}.space") for layer in self.layers]
        self.min_width = [kit.rule(f"{layer}.width") for layer in self.layers]
        self.min_area = [kit.rule(f"{layer}.area") for layer in self.layers]
        # Only met3 carries the wide spacing in the table. m4.5ab asks the same 400 nm.
        self.wide = [kit.rules.get(f"{layer}.wide_space", kit.rule("met3.wide_space")) for layer in self.layers]
        self.cut = kit.rule(f"{self.via_layer}.size")
        self.cut_space = kit.rule(f"{self.via_layer}.space")
        self.cut_enclosure = max(kit.rule(f"{self.layers[0]}.{self.via_layer}_enclosure"),
                                 kit.rule(f"{self.layers[0]}.{self.via_layer}_enclosure_end"),
                                 kit.rule(f"{self.layers[1]}.{self.via_layer}_enclosure"))
        self.capm_space = kit.rule("capm.met3_space_magic")
        self.wrong_cost = WRONG_WAY_PITCHES * self.pitch
        self.via_cost = VIA_PITCHES * self.pitch
        self.probe_penalty = PROBE_PENALTY_PITCHES * self.pitch

        # Kit values
        grid = kit.grid
        assert self.pitch % grid == 0 and self.default_width % (2 * grid) == 0 and self.via_pad % (2 * grid) == 0
        assert self.via_pad >= self.cut + 2 * self.cut_enclosure
        for index in range(2):
            # Node squares of neighbouring nodes overlap, so two free neighbours also
            # clear the wire between them.
            assert self.min_width[index] + 2 * self.space[index] >= self.pitch
            assert self.default_width >= self.min_width[index]
            assert self.via_pad + self.space[index] <= self.pitch
            assert self.default_width * (self.pitch + self.default_width) >= self.min_area[index]

        for value in (area.left, area.bottom, area.right, area.top):
            kit.on_grid(value, "routing area edge")
        self.area = area
        self.origin = (area.left, area.bottom)
        self.size = (area.width() // self.pitch + 1, area.height() // self.pitch + 1)

        self.axis = axis
        self.units = self._units(pins, widths or {}, pairs, axis)
        self.unit_of = {}
        for unit in self.units:
            self.unit_of[unit.net] = unit
            if unit.mirror is not None:
                self.unit_of[unit.mirror] = unit

        reach = max(max(self.via_pad, unit.width) // 2 for unit in self.units)
        self.fixed = _Index(self.origin, self.pitch, self.size, reach)
        self.routed = _Index(self.origin, self.pitch, self.size, reach)
        self.fixed_cache: dict = {}
        self._read_obstacles(pins)
        self._read_keepouts(keepouts)
        self.expanded = 0

    # INPUT CHECKS

    def node(self, pin: Pin) -> tuple[int, int, int]:
        if pin.layer not in self.layers:
            raise RouteError(f"net {pin.net} has a pin at ({pin.x}, {pin.y}) on {pin.layer}, "
                             f"which is not a router layer ({', '.join(self.layers)})")
        if not self.area.contains(kdb.Point(pin.x, pin.y)):
            raise RouteError(f"net {pin.net} has a pin at ({pin.x}, {pin.y}) outside the routing area {self.area}")
        dx, dy = pin.x - self.origin[0], pin.y - self.origin[1]
        if dx % self.pitch or dy % self.pitch:
            raise RouteError(f"net {pin.net} has a pin at ({pin.x}, {pin.y}) off the {self.pitch} nm routing grid "
                             f"from ({self.origin[0]}, {self.origin[1]})")
        return dx // self.pitch, dy // self.pitch, self.layers.index(pin.layer)

    def _check_width(self, net: str, width: int):
        if width % (2 * self.kit.grid) or width < max(self.min_width):
            raise RouteError(f"net {net} asks a width of {width} nm; widths are at least {max(self.min_width)} nm "
                             f"and a multiple of {2 * self.kit.grid} nm")

        # Metal of one net on nearby nodes must either touch or keep the spacing.
        halves = (width // 2, max(self.via_pad, width) // 2)
        for space in self.space:
            for first in halves:
                for second in halves:
                    for steps in range(1, (first + second + space) // self.pitch + 2):
                        gap = steps * self.pitch - first - second
                        if 0 < gap < space:
                            raise RouteError(f"net {net} at {width} nm leaves {gap} nm between its own wires "
                                             f"on neighbouring tracks {steps} pitch apart, below {space} nm")

    def _units(self, pins: list[Pin], widths: dict, pairs, axis) -> list[_Unit]:
        if not pins:
            raise RouteError("no pins given, so no net to route")
        nodes: dict[str, list] = {}
        for pin in pins:
            state = self.node(pin)
            nodes.setdefault(pin.net, [])
            if state not in nodes[pin.net]:
                nodes[pin.net].append(state)
        for net, states in nodes.items():
            if len(states) < 2:
                raise RouteError(f"net {net} has only one pin")
        for net in widths:
            if net not in nodes:
                raise RouteError(f"a width is given for net {net}, which has no pins")
        width_of = {net: widths.get(net, self.default_width) for net in nodes}
        for net in nodes:
            self._check_width(net, width_of[net])

        units, paired = [], set()
        for pair in pairs:
            first, second = pair
            for net in (first, second):
                if net not in nodes:
                    raise RouteError(f"pair {first}/{second} names net {net}, which has no pins")
                if net in paired:
                    raise RouteError(f"net {net} is in more than one pair")
            if first == second:
                raise RouteError(f"pair {first}/{second} names net {first} twice")
            paired.update((first, second))
            if axis is None:
                raise RouteError(f"pair {first}/{second} is given without a mirror axis")
            if width_of[first] != width_of[second]:
                raise RouteError(f"nets {first} and {second} of a pair ask different widths")
            if (2 * axis - 2 * self.origin[0]) % self.pitch:
                raise RouteError(f"pair {first}/{second} mirrors about x = {axis}, which maps the routing grid off itself")
            unit = _Unit(first, second, width_of[first], nodes[first])
            mirrored = sorted((self._mirror_i(i), j, layer) for i, j, layer in nodes[first])
            if sorted(nodes[second]) != mirrored:
                raise RouteError(f"the pins of net {second} are not the mirror image of the pins of net {first} "
                                 f"about x = {axis}")
            sides = {self._side(unit, i) for i, _, _ in unit.pins}
            if len(sides) != 1 or 0 in sides:
                raise RouteError(f"the pins of net {first} of pair {first}/{second} must keep to one side of "
                                 f"x = {axis}, far enough that the pair keeps its spacing")
            unit.side = sides.pop()
            units.append(unit)

        singles = [_Unit(net, None, width_of[net], states) for net, states in nodes.items() if net not in paired]
        singles.sort(key=lambda unit: (-len(unit.pins), -self._span(unit), unit.net))
        return units + singles

    def _span(self, unit: _Unit) -> int:
        columns = [i for i, _, _ in unit.pins]
        rows = [j for _, j, _ in unit.pins]
        return max(columns) - min(columns) + max(rows) - min(rows)

    def _mirror_i(self, i: int) -> int:
        return (2 * self.axis - 2 * self.origin[0]) // self.pitch - i

    def _side(self, unit: _Unit, i: int) -> int:
        offset = 2 * (self.origin[0] + i * self.pitch) - 2 * self.axis
        half = max(self.via_pad, unit.width) // 2
        band = 2 * half + max(self.space)
        if 2 * half > HUGE_METAL:
            band = 2 * half + max(self.wide)
        if abs(offset) < band:
            return 0
        return 1 if offset > 0 else -1

    def ordered(self, order) -> list[_Unit]:
        if order is None:
            return list(self.units)
        result = []
        for net in order:
            if net not in self.unit_of:
                raise RouteError(f"the routing order names net {net}, which has no pins")
            unit = self.unit_of[net]
            if unit not in result:
                result.append(unit)
        return result + [unit for unit in self.units if unit not in result]

    # OBSTACLES

    def _read_obstacles(self, pins: list[Pin]):
        cell = self.canvas.cell
        for index, layer in enumerate(self.layers):
            region = kdb.Region(cell.begin_shapes_rec(self.canvas.index(layer))).merged()
            points = [(kdb.Point(pin.x, pin.y), pin.net) for pin in pins if pin.layer == layer]
            for polygon in region.each():
                frame = polygon.bbox()
                owners = frozenset(net for point, net in points if frame.contains(point) and polygon.inside(point))
                huge = not kdb.Region(polygon).sized(-HUGE_METAL // 2).is_empty()
                space = self.wide[index] if huge else self.space[index]
                for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                    box = piece.bbox()
                    self.fixed.add(index, (box.left, box.bottom, box.right, box.top), space, owners)

        capm = kdb.Region(cell.begin_shapes_rec(self.canvas.index("capm"))).merged()
        for polygon in capm.each():
            for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                box = piece.bbox()
                self.fixed.add(0, (box.left, box.bottom, box.right, box.top), self.capm_space, frozenset())

        # Reserve every pin node so that no other net runs over a pin that has no drawn stub.
        for unit in self.units:
            half = unit.width // 2
            nets = [unit.net] if unit.mirror is None else [unit.net, unit.mirror]
            for net in nets:
                for i, j, layer in unit.pins:
                    if net == unit.mirror:
                        i = self._mirror_i(i)
                    x, y = self.xy(i, j)
                    self.fixed.add(layer, (x - half, y - half, x + half, y + half), self.space[layer], frozenset([net]))

    def _read_keepouts(self, keepouts: kdb.Region | None):
        if keepouts is None:
            return
        for polygon in keepouts.merged().each():
            for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                box = piece.bbox()
                for index in range(len(self.layers)):
                    self.fixed.add(index, (box.left, box.bottom, box.right, box.top), self.space[index], frozenset())

    def xy(self, i: int, j: int) -> tuple[int, int]:
        return self.origin[0] + i * self.pitch, self.origin[1] + j * self.pitch

    def _state_of(self, net: str, layer: int, i: int, j: int, half: int) -> int:
        key = (net, layer, i, j, half)
        fixed = self.fixed_cache.get(key)
        if fixed is None:
            fixed = next(self.fixed.owners(layer, i, j, half, self.wide[layer], net), None) is not None
            self.fixed_cache[key] = fixed
        if fixed:
            return BLOCKED
        if next(self.routed.owners(layer, i, j, half, self.wide[layer], net), None) is not None:
            return ROUTED
        return FREE

    def check(self, unit: _Unit, layer: int, i: int, j: int, half: int) -> int:
        if not (0 <= i < self.size[0] and 0 <= j < self.size[1]):
            return BLOCKED
        state = self._state_of(unit.net, layer, i, j, half)
        if unit.mirror is None or state == BLOCKED:
            return state
        if self._side(unit, i) != unit.side:
            return BLOCKED
        mirror = self._mirror_i(i)
        if not 0 <= mirror < self.size[0]:
            return BLOCKED
        return max(state, self._state_of(unit.mirror, layer, mirror, j, half))

    def check_via(self, unit: _Unit, i: int, j: int) -> int:
        half = max(self.via_pad, unit.width) // 2
        return max(self.check(unit, 0, i, j, half), self.check(unit, 1, i, j, half))

    def stub(self, unit: _Unit, i: int, j: int, layer: int, limit: int):
        if self.directions[layer] == "vertical":
            moves = ((0, 1), (0, -1), (1, 0), (-1, 0))
        else:
            moves = ((1, 0), (-1, 0), (0, 1), (0, -1))
        for di, dj in moves:
            if self.check(unit, layer, i + di, j + dj, unit.width // 2) <= limit:
                return i + di, j + dj
        return None

    # SEARCH

    def astar(self, unit: _Unit, sources: set, target: tuple, pin_layers: dict, probe: bool):
        limit = ROUTED if probe else FREE
        ti, tj, tl = target
        half = unit.width // 2

        def estimate(state):
            i, j, layer = state
            return (abs(i - ti) + abs(j - tj)) * self.pitch + (self.via_cost if layer != tl else 0)

        heap = []
        best = {}
        came = {}
        for state in sorted(sources):
            best[state] = 0
            came[state] = None
            h = estimate(state)
            heapq.heappush(heap, (h, h, state, 0))
        done = set()

        while heap:
            _, _, state, g = heapq.heappop(heap)
            if state in done:
                continue
            done.add(state)
            self.expanded += 1
            if state == target:
                path = [state]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]

            i, j, layer = state
            vertical = self.directions[layer] == "vertical"
            moves = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                status = self.check(unit, layer, i + di, j + dj, half)
                if status > limit:
                    continue
                cost = self.pitch if (dj != 0) == vertical else self.wrong_cost
                moves.append(((i + di, j + dj, layer), cost, status))

            status = self.check_via(unit, i, j)
            if status <= limit:
                for pin_layer in pin_layers.get((i, j), ()):
                    if self.stub(unit, i, j, pin_layer, limit) is None:
                        status = BLOCKED
                if status <= limit:
                    moves.append(((i, j, 1 - layer), self.via_cost, status))

            for neighbour, cost, status in moves:
                if neighbour in done:
                    continue
                total = g + cost + (self.probe_penalty if status == ROUTED else 0)
                if total < best.get(neighbour, total + 1):
                    best[neighbour] = total
                    came[neighbour] = state
                    h = estimate(neighbour)
                    heapq.heappush(heap, (total + h, h, neighbour, total))
        return None

    def connect(self, unit: _Unit, probe: bool) -> _Wiring | None:
        limit = ROUTED if probe else FREE
        pin_layers: dict = {}
        for i, j, layer in unit.pins:
            pin_layers.setdefault((i, j), []).append(layer)
        wiring = _Wiring()
        wiring.states.add(unit.pins[0])
        remaining = list(unit.pins[1:])
        while remaining:
            def distance(pin):
                return min(abs(pin[0] - s[0]) + abs(pin[1] - s[1]) + (pin[2] != s[2]) for s in wiring.states)

            target = min(remaining, key=lambda pin: (distance(pin), remaining.index(pin)))
            remaining.remove(target)
            if target in wiring.states:
                continue
            path = self.astar(unit, wiring.states, target, pin_layers, probe)
            if path is None:
                return None
            for first, second in zip(path, path[1:]):
                if first[:2] == second[:2]:
                    wiring.vias.add(first[:2])
                else:
                    low, high = sorted((first[:2], second[:2]))
                    wiring.steps.add((first[2],) + low + high)
            wiring.states.update(path)

        # A via at a pin leaves a lone pad on the pin's layer below the minimum
        # area, so such a pad gets one wire step to a free neighbour.
        for i, j, layer in unit.pins:
            if (i, j) not in wiring.vias:
                continue
            if any(step[0] == layer and (i, j) in (step[1:3], step[3:5]) for step in wiring.steps):
                continue
            neighbour = self.stub(unit, i, j, layer, limit)
            low, high = sorted(((i, j), neighbour))
            wiring.steps.add((layer,) + low + high)
            wiring.states.add(neighbour + (layer,))
        return wiring

    def blockers(self, unit: _Unit, wiring: _Wiring) -> list[_Unit]:
        found = set()
        nets = [(unit.net, False)] if unit.mirror is None else [(unit.net, False), (unit.mirror, True)]
        half_wire = unit.width // 2
        half_pad = max(self.via_pad, unit.width) // 2
        probes = [(layer, i, j, half_wire) for i, j, layer in wiring.states]
        probes += [(layer, i, j, half_pad) for i, j in wiring.vias for layer in (0, 1)]
        for net, mirrored in nets:
            for layer, i, j, half in probes:
                column = self._mirror_i(i) if mirrored else i
                for owners in self.routed.owners(layer, column, j, half, self.wide[layer], net):
                    found.update(owners)
        return [other for other in self.units if {other.net, other.mirror} & found]

    # GEOMETRY

    def segments(self, wiring: _Wiring) -> list[tuple[int, int, int, int, int]]:
        runs: dict = {}
        for layer, i0, j0, i1, j1 in wiring.steps:
            if j0 == j1:
                runs.setdefault((layer, "row", j0), []).append(i0)
            else:
                runs.setdefault((layer, "column", i0), []).append(j0)
        result = []
        for (layer, kind, line), starts in sorted(runs.items()):
            starts.sort()
            first = last = starts[0]
            for start in starts[1:] + [None]:
                if start is not None and start == last + 1:
                    last = start
                    continue
                if kind == "row":
                    result.append((layer, first, line, last + 1, line))
                else:
                    result.append((layer, line, first, line, last + 1))
                if start is not None:
                    first = last = start
        return result

    def shapes(self, unit: _Unit, wiring: _Wiring):
        half = unit.width // 2
        pad = max(self.via_pad, unit.width) // 2
        boxes, paths = [], []
        for layer, i0, j0, i1, j1 in self.segments(wiring):
            x0, y0 = self.xy(i0, j0)
            x1, y1 = self.xy(i1, j1)
            paths.append((self.layers[layer], x0, y0, x1, y1))
            boxes.append((self.layers[layer], (x0 - half, y0 - half, x1 + half, y1 + half)))
        for i, j in sorted(wiring.vias):
            x, y = self.xy(i, j)
            for layer in self.layers:
                boxes.append((layer, (x - pad, y - pad, x + pad, y + pad)))
            columns = cut_positions(x - pad + self.cut_enclosure, x + pad - self.cut_enclosure,
                                    self.cut, self.cut_space, self.kit.grid)
            for cx in columns:
                for cy in cut_positions(y - pad + self.cut_enclosure, y + pad - self.cut_enclosure,
                                        self.cut, self.cut_space, self.kit.grid):
                    boxes.append((self.via_layer, (cx, cy, cx + self.cut, cy + self.cut)))
        return boxes, paths

    def mirrored(self, boxes, paths):
        flip = 2 * self.axis
        boxes = [(layer, (flip - right, bottom, flip - left, top)) for layer, (left, bottom, right, top) in boxes]
        paths = [(layer, flip - x1, y0, flip - x0, y1) for layer, x0, y0, x1, y1 in paths]
        return boxes, paths

    def drawn(self, unit: _Unit, wiring: _Wiring) -> dict[str, tuple]:
        boxes, paths = self.shapes(unit, wiring)
        result = {unit.net: (boxes, paths)}
        if unit.mirror is not None:
            result[unit.mirror] = self.mirrored(boxes, paths)
        return result

    def place(self, unit: _Unit, wiring: _Wiring):
        for net, (boxes, _) in self.drawn(unit, wiring).items():
            for layer, box in boxes:
                if layer == self.via_layer:
                    continue
                index = self.layers.index(layer)
                wide = min(box[2] - box[0], box[3] - box[1]) > HUGE_METAL
                space = self.wide[index] if wide else self.space[index]
                self.routed.add(index, box, space, frozenset([net]), tag=unit.net)

    def check_area(self, net: str, boxes):
        for index, layer in enumerate(self.layers):
            region = kdb.Region()
            for name, box in boxes:
                if name == layer:
                    region.insert(kdb.Box(*box))
            region.merge()
            for polygon in region.each():
                if polygon.area() < self.min_area[index]:
                    raise RouteError(f"net {net} leaves a {layer} piece of {polygon.area()} nm2 at "
                                     f"{polygon.bbox()}, below {self.min_area[index]} nm2")


def route(canvas, area, pins, widths=None, pairs=(), axis=None, max_ripups=20, order=None,
          keepouts: kdb.Region | None = None) -> Report:
    """keepouts are areas that no wire of any net crosses on either layer, such as resistor bodies."""
    start = time.perf_counter()
    router = _Router(canvas, area, list(pins), widths, list(pairs), axis, keepouts)
    queue = router.ordered(order)

    # ROUTE AND RIP UP
    placed: dict[str, _Wiring] = {}
    ripups = 0
    while queue:
        unit = queue.pop(0)
        wiring = router.connect(unit, probe=False)
        if wiring is not None:
            router.place(unit, wiring)
            placed[unit.net] = wiring
            continue

        for i, j, layer in unit.pins:
            if router.check(unit, layer, i, j, unit.width // 2) == BLOCKED:
                x, y = router.xy(i, j)
                raise RouteError(f"{unit.title} has no room for a {unit.width} nm wire at its pin "
                                 f"({x}, {y}) on {router.layers[layer]}")
        probe = router.connect(unit, probe=True)
        if probe is None:
            raise RouteError(f"{unit.title} does not route after {ripups} rip-ups; "
                             f"the drawn shapes leave it no path")
        blocking = [other for other in router.blockers(unit, probe) if other.net in placed]
        if not blocking:
            raise RouteError(f"{unit.title} does not route after {ripups} rip-ups; "
                             f"no routed net blocks the path it would take")
        if ripups + len(blocking) > max_ripups:
            raise RouteError(f"{unit.title} does not route after {max_ripups} rip-ups; "
                             f"{len(blocking)} more would be needed after {ripups}")
        for other in blocking:
            router.routed.remove(other.net)
            del placed[other.net]
            ripups += 1
        queue[0:0] = [unit] + blocking

    # DRAW
    report = Report(nets=0, vias=0, wire_length_nm=0, ripups=ripups, expanded=router.expanded, seconds=0.0,
                    paths={})
    for unit in router.units:
        wiring = placed[unit.net]
        for net, (boxes, paths) in router.drawn(unit, wiring).items():
            router.check_area(net, boxes)
            for layer, box in boxes:
                canvas.box(layer, *box)
            report.nets += 1
            report.vias += len(wiring.vias)
            report.wire_length_nm += sum(abs(x1 - x0) + abs(y1 - y0) for _, x0, y0, x1, y1 in paths)
            report.paths[net] = paths
    report.seconds = time.perf_counter() - start
    return report
