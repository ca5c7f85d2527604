from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from motlay.kit import Kit


@dataclass
class Transistor:
    kind: str
    gate: str
    source: str
    drain: str
    w_nm: int
    l_nm: int
    area_nm2: int
    centre: tuple[float, float]


def read_gds(path: Path) -> kdb.Layout:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path} is not a readable layout: {error}") from None
    if not list(layout.top_cells()):
        raise ValueError(f"{path} holds no cell")
    return layout


def transistors(kit: Kit, layout: kdb.Layout, cell_name: str | None = None) -> list[Transistor]:
    """MOS devices and their nets, found from the drawn layers and labels."""
    tops = list(layout.top_cells())
    if cell_name is None:
        if len(tops) != 1:
            raise ValueError("the layout has more than one top cell; name one")
        top = tops[0]
    else:
        top = layout.cell(cell_name)
        if top is None:
            raise ValueError(f"no cell {cell_name} in the layout")

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def polygons(name):
        return l2n.make_polygon_layer(layout.layer(*kit.layer(name)), name)

    def texts(name):
        return l2n.make_text_layer(layout.layer(*kit.layer(name)), name)

    diff, tap, poly = polygons("diff"), polygons("tap"), polygons("poly")
    nwell, nsdm, psdm = polygons("nwell"), polygons("nsdm"), polygons("psdm")
    licon, li, mcon = polygons("licon"), polygons("li"), polygons("mcon")
    met1, via1, met2 = polygons("met1"), polygons("via1"), polygons("met2")
    met1_label, met2_label = texts("met1_label"), texts("met2_label")

    gate = diff & poly
    sd = diff - gate
    ngate, pgate = (gate & nsdm) - nwell, gate & psdm & nwell
    nsd, psd = (sd & nsdm) - nwell, sd & psdm & nwell
    for region, name in ((gate, "gate"), (sd, "sd"), (ngate, "ngate"), (pgate, "pgate"),
                         (nsd, "nsd"), (psd, "psd")):
        l2n.register(region, name)

    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("nfet"), {"SD": nsd, "G": ngate, "P": poly})
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("pfet"), {"SD": psd, "G": pgate, "P": poly})

    for layer in (nsd, psd, poly, tap, licon, li, mcon, met1, via1, met2):
        l2n.connect(layer)
    for lower, upper in ((nsd, licon), (psd, licon), (poly, licon), (tap, licon), (licon, li),
                         (li, mcon), (mcon, met1), (met1, via1), (via1, met2)):
        l2n.connect(lower, upper)
    l2n.connect(met1, met1_label)
    l2n.connect(met2, met2_label)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    found = []
    for device in circuit.each_device():
        def net(terminal):
            item = device.net_for_terminal(terminal)
            return item.expanded_name() if item is not None else "?"
        w_nm = round(device.parameter("W") * 1000)
        l_nm = round(device.parameter("L") * 1000)
        centre = device.trans.disp
        found.append(Transistor(device.device_class().name, net("G"), net("S"), net("D"),
                                w_nm, l_nm, w_nm * l_nm, (centre.x, centre.y)))
    return found


def gate_count(kit: Kit, layout: kdb.Layout) -> int:
    top = list(layout.top_cells())[0]
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layer("diff"))))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layer("poly"))))
    return (diff & poly).merged().count()
