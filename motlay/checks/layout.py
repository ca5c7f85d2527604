from dataclasses import dataclass

import klayout.db as kdb

from motlay.kit import Kit

METALS = ("met1", "met2", "met3", "met4")
RING_TAPS = {"substrate": "ptap", "nwell": "ntap"}


@dataclass
class Found:
    kind: str                     # device name of the kit table
    terminals: dict[str, str]     # terminal name to net name
    area_nm2: int
    centroid: tuple[float, float] # area-weighted, in nm
    box: kdb.Box

    @property
    def nets(self) -> frozenset[str]:
        return frozenset(self.terminals.values())


@dataclass
class Tap:
    kind: str                     # substrate or nwell
    net: str
    shape: kdb.Polygon            # one merged piece of tap
    holes: kdb.Region             # what the piece encloses, empty unless it closes

    @property
    def closed(self) -> bool:
        return not self.holes.is_empty()


@dataclass
class Extraction:
    cell: str
    devices: list[Found]
    taps: list[Tap]

    @property
    def rings(self) -> list[Tap]:
        return [tap for tap in self.taps if tap.closed]


def top_cell(layout: kdb.Layout, cell_name: str | None = None) -> kdb.Cell:
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise ValueError(f"no cell {cell_name} in the layout")
        return cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ValueError(f"the layout has {len(tops)} top cells; name one")
    return tops[0]


def _present(kit: Kit, name: str) -> bool:
    return name in kit.layers


def extract(kit: Kit, layout: kdb.Layout, cell_name: str | None = None) -> Extraction:
    """Devices with their nets and every piece of ring tap, from the drawn layers and labels."""
    top = top_cell(layout, cell_name)
    l2n, circuit, derived, metals = _netlist(kit, layout, top)
    return Extraction(top.name, _devices(kit, layout, circuit, derived, metals), _taps(l2n, derived))


def net_shapes(kit: Kit, layout: kdb.Layout, cell_name: str | None = None) -> dict[str, dict[str, kdb.Region]]:
    """The metal of every net, by net name and metal layer."""
    top = top_cell(layout, cell_name)
    l2n, circuit, _, metals = _netlist(kit, layout, top)
    shapes = {}
    for net in circuit.each_net():
        shapes[net.expanded_name()] = {name: l2n.shapes_of_net(net, region, True)
                                       for name, region in metals.items()}
    return shapes


def _netlist(kit: Kit, layout: kdb.Layout, top: kdb.Cell):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def polygons(name):
        if not _present(kit, name):
            return l2n.make_polygon_layer(layout.layer(), name)
        return l2n.make_polygon_layer(layout.layer(*kit.layer(name)), name)

    def texts(name):
        return l2n.make_text_layer(layout.layer(*kit.layer(name)), name)

    diff, tap, poly_drawn = polygons("diff"), polygons("tap"), polygons("poly")
    nwell, nsdm, psdm = polygons("nwell"), polygons("nsdm"), polygons("psdm")
    polyres = polygons("polyres")
    licon, li, mcon = polygons("licon"), polygons("li"), polygons("mcon")
    metals = {name: polygons(name) for name in METALS if _present(kit, name)}
    via1 = polygons("via1")
    via2, via3, capm = polygons("via2"), polygons("via3"), polygons("capm")

    # DERIVED LAYERS
    gate = diff & poly_drawn
    sd = diff - gate
    ngate, pgate = (gate & nsdm) - nwell, gate & psdm & nwell
    nsd, psd = (sd & nsdm) - nwell, sd & psdm & nwell
    ptap, ntap = (tap & psdm) - nwell, tap & nsdm & nwell
    body = poly_drawn & polyres
    poly = poly_drawn - polyres
    via3_top = via3 & capm
    via3_plain = via3 - capm
    derived = {"gate": gate, "sd": sd, "ngate": ngate, "pgate": pgate, "nsd": nsd, "psd": psd,
               "ptap": ptap, "ntap": ntap, "body": body, "poly_wire": poly,
               "via3_top": via3_top, "via3_plain": via3_plain}
    for name, region in derived.items():
        l2n.register(region, name)
    derived["capm"] = capm

    # DEVICES
    models = {kind: kit.devices[kind]["model"] for kind in kit.devices}
    gates = _gates(kit, l2n, polygons, ngate, pgate)
    for kind, region in gates.items():
        sd = psd if kit.devices[kind]["well"] else nsd
        l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor(kind), {"SD": sd, "G": region, "P": poly})
    derived["gates"] = gates
    if "res_high_po" in models:
        l2n.extract_devices(kdb.DeviceExtractorResistor("res_high_po", 1.0), {"R": body, "C": poly})
    if "cap_mim_m3_1" in models and "met3" in metals:
        l2n.extract_devices(kdb.DeviceExtractorCapacitor("cap_mim_m3_1", 1.0),
                            {"P1": capm, "P2": metals["met3"]})

    # CONNECTIVITY
    stack = [nsd, psd, poly, ptap, ntap, licon, li, mcon, via1, via2, via3_top, via3_plain, capm]
    stack += metals.values()
    for layer in stack:
        l2n.connect(layer)
    pairs = [(nsd, licon), (psd, licon), (poly, licon), (ptap, licon), (ntap, licon),
             (licon, li), (li, mcon), (mcon, metals["met1"]), (metals["met1"], via1), (via1, metals["met2"])]
    if "met3" in metals:
        pairs += [(metals["met2"], via2), (via2, metals["met3"]), (capm, via3_top)]
    if "met4" in metals:
        pairs += [(metals["met3"], via3_plain), (via3_plain, metals["met4"]), (via3_top, metals["met4"])]
    for lower, upper in pairs:
        l2n.connect(lower, upper)
    for name, metal in metals.items():
        if _present(kit, f"{name}_label"):
            l2n.connect(metal, texts(f"{name}_label"))
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise ValueError(f"no circuit for cell {top.name}")
    return l2n, circuit, derived, metals


def _gates(kit: Kit, l2n, polygons, ngate: kdb.Region, pgate: kdb.Region) -> dict[str, kdb.Region]:
    """The gates of every MOS kind of the table: those under its threshold layer, or under none."""
    names = sorted({device["vt"] for device in kit.devices.values() if device.get("vt")})
    marks = {name: polygons(name) for name in names}
    gates = {}
    for kind in kit.mos_kinds():
        device = kit.devices[kind]
        base = pgate if device["well"] else ngate
        region = base & marks[device["vt"]] if device.get("vt") else base
        for name, mark in marks.items():
            if name != device.get("vt"):
                region = region - mark
        if region is not base:
            l2n.register(region, f"gate_{kind}")
        gates[kind] = region
    return gates


def _devices(kit: Kit, layout: kdb.Layout, circuit, derived: dict, metals: dict) -> list[Found]:
    body, capm = derived["body"], derived["capm"]
    shapes = {kind: region.merged() for kind, region in derived["gates"].items()}
    shapes["res_high_po"] = body.merged()
    shapes["cap_mim_m3_1"] = (capm & metals["met3"]).merged() if "met3" in metals else kdb.Region()
    found = []
    for device in circuit.each_device():
        kind = device.device_class().name
        where = device.trans.disp
        point = kdb.Point(round(where.x / layout.dbu), round(where.y / layout.dbu))
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        pieces = shapes[kind].interacting(probe)
        if pieces.count() != 1:
            raise ValueError(f"device {kind} at ({where.x:g}, {where.y:g}) um has "
                             f"{pieces.count()} shapes under it")
        terminals = {}
        for definition in device.device_class().terminal_definitions():
            net = device.net_for_terminal(definition.id())
            terminals[definition.name] = net.expanded_name() if net is not None else "?"
        found.append(Found(kind, terminals, pieces.area(), _centroid(pieces), pieces.bbox()))
    return found


def _taps(l2n, derived: dict) -> list[Tap]:
    taps = []
    for ring_kind, tap_name in RING_TAPS.items():
        region = derived[tap_name]
        for polygon in region.merged().each():
            holes = hull(polygon) - kdb.Region(polygon) if polygon.holes() else kdb.Region()
            inside = polygon.decompose_convex()[0].bbox().center()
            net = l2n.probe_net(region, inside)
            taps.append(Tap(ring_kind, net.expanded_name() if net is not None else "?", polygon, holes))
    return taps


def hull(polygon: kdb.Polygon) -> kdb.Region:
    """The polygon with its holes filled."""
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))


def _centroid(region: kdb.Region) -> tuple[float, float]:
    area = sx = sy = 0.0
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            points = list(piece.each_point())
            a, cx, cy = _polygon_moments(points)
            area += a
            sx += a * cx
            sy += a * cy
    if area == 0:
        raise ValueError("a device shape has no area")
    return sx / area, sy / area


def _polygon_moments(points) -> tuple[float, float, float]:
    a = cx = cy = 0.0
    for index, p in enumerate(points):
        q = points[(index + 1) % len(points)]
        cross = p.x * q.y - q.x * p.y
        a += cross
        cx += (p.x + q.x) * cross
        cy += (p.y + q.y) * cross
    a /= 2
    return abs(a), cx / (6 * a), cy / (6 * a)
