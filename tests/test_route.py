import klayout.db as kdb
import pytest

from motlay.draw.canvas import Canvas
from motlay.route import Pin, RouteError, route

PITCH = 700


def canvases(kit):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    obstacles = layout.create_cell("obstacles")
    top.insert(kdb.CellInstArray(obstacles.cell_index(), kdb.Trans()))
    return Canvas(kit, layout, top), Canvas(kit, layout, obstacles)


def drawn(canvas, layer):
    return kdb.Region(canvas.cell.shapes(canvas.index(layer)))


def area_of(columns, rows):
    return kdb.Box(0, 0, columns * PITCH, rows * PITCH)


def connected(canvas, points):
    metals = {layer: drawn(canvas, layer).merged() for layer in ("met3", "met4")}
    cuts = drawn(canvas, "via3")
    layer, x, y = points[0]
    group = {"met3": kdb.Region(), "met4": kdb.Region()}
    group[layer] = metals[layer].interacting(kdb.Region(kdb.Box(x, y, x, y).enlarged(1)))
    while True:
        joints = cuts.interacting(group["met3"]) + cuts.interacting(group["met4"])
        grown = {name: metals[name].interacting(joints) + group[name] for name in metals}
        grown = {name: region.merged() for name, region in grown.items()}
        if all(grown[name].count() == group[name].merged().count() for name in metals):
            break
        group = grown
    return all(not group[layer].interacting(kdb.Region(kdb.Box(x, y, x, y).enlarged(1))).is_empty()
               for layer, x, y in points)


def rule_clean(kit, canvas):
    for layer in ("met3", "met4"):
        metal = drawn(canvas, layer).merged()
        assert metal.width_check(kit.rule(f"{layer}.width")).is_empty(), layer
        assert metal.space_check(kit.rule(f"{layer}.space")).is_empty(), layer
        assert metal.with_area(0, kit.rule(f"{layer}.area"), False).is_empty(), layer
    cuts = drawn(canvas, "via3")
    assert cuts.width_check(kit.rule("via3.size")).is_empty()
    assert cuts.space_check(kit.rule("via3.space")).is_empty()
    assert drawn(canvas, "met3").merged().enclosing_check(cuts, kit.rule("met3.via3_enclosure_end")).is_empty()
    assert drawn(canvas, "met4").merged().enclosing_check(cuts, kit.rule("met4.via3_enclosure")).is_empty()


# CHANNEL

def channel(kit, tracks):
    canvas, obstacles = canvases(kit)
    top_edge = 3500 + 450
    bottom_edge = 3500 - 450 - (tracks - 1) * PITCH
    for layer in ("met3", "met4"):
        obstacles.box(layer, 4200, 0, 9800, bottom_edge)
        obstacles.box(layer, 4200, top_edge, 9800, 7000)
    pins = [Pin("a", "met4", 0, 2100), Pin("a", "met4", 14000, 2100),
            Pin("b", "met4", 0, 4900), Pin("b", "met4", 14000, 4900)]
    return canvas, pins


def test_channel_one_track_short_fails_naming_net(sky130):
    canvas, pins = channel(sky130, tracks=1)
    with pytest.raises(RouteError, match=r"net [ab] does not route after"):
        route(canvas, area_of(20, 10), pins, max_ripups=2)


def test_channel_with_two_tracks_routes(sky130):
    canvas, pins = channel(sky130, tracks=2)
    report = route(canvas, area_of(20, 10), pins, max_ripups=2)
    assert report.nets == 2
    assert connected(canvas, [("met4", 0, 2100), ("met4", 14000, 2100)])
    assert connected(canvas, [("met4", 0, 4900), ("met4", 14000, 4900)])
    assert not connected(canvas, [("met4", 0, 2100), ("met4", 0, 4900)])
    rule_clean(sky130, canvas)


# MIRRORED PAIR

def test_pair_is_mirror_image_shape_by_shape(sky130):
    canvas, obstacles = canvases(sky130)
    axis = 7000
    obstacles.box("met4", 9500, 2450, 11000, 3600)
    pins = [Pin("inp", "met3", 1400, 700), Pin("inp", "met4", 4200, 5600),
            Pin("inn", "met3", 12600, 700), Pin("inn", "met4", 9800, 5600)]
    report = route(canvas, area_of(20, 10), pins, pairs=[("inp", "inn")], axis=axis)
    assert report.paths["inn"] == [(layer, 2 * axis - x1, y0, 2 * axis - x0, y1)
                                   for layer, x0, y0, x1, y1 in report.paths["inp"]]
    for layer in ("met3", "met4", "via3"):
        boxes = [shape.box for shape in canvas.cell.shapes(canvas.index(layer)).each()]
        left = sorted((b.left, b.bottom, b.right, b.top) for b in boxes if b.right <= axis)
        right = sorted((b.left, b.bottom, b.right, b.top) for b in boxes if b.left >= axis)
        assert len(left) + len(right) == len(boxes)
        assert right == sorted((2 * axis - r, bottom, 2 * axis - l, top) for l, bottom, r, top in left)
        assert left == sorted((2 * axis - r, bottom, 2 * axis - l, top) for l, bottom, r, top in right)
    rule_clean(sky130, canvas)


# INPUT ERRORS

def two_pins(net, x=0):
    return [Pin(net, "met3", x, 0), Pin(net, "met3", x, 2100)]


@pytest.mark.parametrize("pins, options, net", [
    ([Pin("offgrid", "met3", 350, 0), Pin("offgrid", "met3", 1400, 0)], {}, "offgrid"),
    ([Pin("outside", "met3", 0, 0), Pin("outside", "met3", 0, 14700)], {}, "outside"),
    ([Pin("lower", "met2", 0, 0), Pin("lower", "met2", 1400, 0)], {}, "lower"),
    ([Pin("lonely", "met3", 0, 0)] + two_pins("a", 1400), {}, "lonely"),
    (two_pins("a"), {"widths": {"ghost": 1000}}, "ghost"),
    (two_pins("a") + two_pins("b", 2800), {"pairs": [("a", "ghost")], "axis": 1400}, "ghost"),
    (two_pins("a"), {"order": ["ghost"]}, "ghost"),
    (two_pins("a") + two_pins("b", 2800), {"pairs": [("a", "b")], "axis": 2100}, "b"),
    (two_pins("a") + two_pins("b", 2800), {"pairs": [("a", "b")]}, "b"),
])
def test_bad_input_names_the_net(sky130, pins, options, net):
    canvas, _ = canvases(sky130)
    with pytest.raises(RouteError, match=rf"\b{net}\b"):
        route(canvas, area_of(10, 10), pins, **options)


def test_empty_pin_list(sky130):
    canvas, _ = canvases(sky130)
    with pytest.raises(RouteError, match="no pins"):
        route(canvas, area_of(10, 10), [])


# RIP-UP BOUND

def crossroads(kit):
    canvas, obstacles = canvases(kit)
    columns, rows, track = (4, 17), (6, 10), 8
    block = kdb.Box(columns[0] * PITCH, rows[0] * PITCH, columns[1] * PITCH, rows[1] * PITCH)
    obstacles.cell.shapes(obstacles.index("met3")).insert(block)

    # b runs along a closed met4 tunnel that crosses the open tunnels of a1 and a2
    tunnels = kdb.Region(kdb.Box((columns[0] + 1) * PITCH - 450, track * PITCH - 450,
                                 (columns[1] - 1) * PITCH + 450, track * PITCH + 450))
    pins = [Pin("b", "met4", (columns[0] + 1) * PITCH, track * PITCH),
            Pin("b", "met4", (columns[1] - 1) * PITCH, track * PITCH)]
    for net, column in (("a1", 8), ("a2", 13)):
        tunnels.insert(kdb.Box(column * PITCH - 450, block.bottom - 10, column * PITCH + 450, block.top + 10))
        pins += [Pin(net, "met4", column * PITCH, (rows[0] - 1) * PITCH),
                 Pin(net, "met4", column * PITCH, (rows[1] + 1) * PITCH)]
    obstacles.cell.shapes(obstacles.index("met4")).insert(kdb.Region(block) - tunnels)
    return canvas, pins


def test_ripup_bound_is_a_count(sky130):
    canvas, pins = crossroads(sky130)
    report = route(canvas, area_of(21, 16), pins, order=["a1", "a2", "b"], max_ripups=2)
    assert report.ripups == 2
    assert report.paths["b"] == [("met4", 3500, 5600, 11200, 5600)]
    rule_clean(sky130, canvas)

    canvas, pins = crossroads(sky130)
    with pytest.raises(RouteError, match=r"net b does not route after 1 rip-ups"):
        route(canvas, area_of(21, 16), pins, order=["a1", "a2", "b"], max_ripups=1)


# CONNECTIVITY, WIDTH AND RULES

def test_multi_pin_net_connects_every_pin(sky130):
    canvas, obstacles = canvases(sky130)
    obstacles.box("met3", 2400, 1900, 3200, 5100)
    points = [("met3", 700, 700), ("met4", 6300, 700), ("met3", 4900, 4900), ("met4", 1400, 6300)]
    pins = [Pin("tree", layer, x, y) for layer, x, y in points]
    pins += [Pin("other", "met3", 2100, 0), Pin("other", "met3", 2100, 7000)]
    route(canvas, area_of(12, 12), pins)
    assert connected(canvas, points)
    assert not connected(canvas, points[:1] + [("met3", 2100, 0)])
    rule_clean(sky130, canvas)


def test_wide_net_keeps_width_and_spacing(sky130):
    canvas, _ = canvases(sky130)
    pins = [Pin("vdd", "met4", 0, 2800), Pin("vdd", "met4", 7000, 2800),
            Pin("sig", "met4", 0, 4200), Pin("sig", "met4", 7000, 4900),
            Pin("near", "met4", 0, 1400), Pin("near", "met4", 7000, 700)]
    route(canvas, area_of(10, 8), pins, widths={"vdd": 1000})
    metal = drawn(canvas, "met4").merged()
    supply = metal.interacting(kdb.Region(kdb.Box(0, 2800, 0, 2800).enlarged(1)))
    assert supply.width_check(1000).is_empty()
    assert not supply.width_check(1005).is_empty()
    others = metal.not_interacting(supply)
    assert others.count() == 2
    assert supply.separation_check(others, sky130.rule("met4.space")).is_empty()
    rule_clean(sky130, canvas)


def test_neighbouring_tracks_are_rule_clean(sky130):
    canvas, _ = canvases(sky130)
    pins = []
    for k in range(4):
        pins += [Pin(f"n{k}", "met3", 700 * k, 0), Pin(f"n{k}", "met4", 4900, 2100 + 700 * k)]
    report = route(canvas, area_of(8, 8), pins)
    assert report.nets == 4
    for k in range(4):
        assert connected(canvas, [("met3", 700 * k, 0), ("met4", 4900, 2100 + 700 * k)])
    rule_clean(sky130, canvas)


# REPORT FIGURES

def test_report_counts_match_the_drawing(sky130):
    canvas, _ = canvases(sky130)
    pins = [Pin("l", "met3", 700, 700), Pin("l", "met4", 4900, 3500)]
    report = route(canvas, area_of(8, 6), pins)

    # One via at the corner, centre-line length 4200 across plus 2800 up
    assert report.vias == 1
    assert report.wire_length_nm == 4200 + 2800
    cuts = list(canvas.cell.shapes(canvas.index("via3")).each())
    assert len(cuts) == 1
    width = sky130.router["width"]
    length = 0
    for layer in ("met3", "met4"):
        for shape in canvas.cell.shapes(canvas.index(layer)).each():
            box = shape.box
            if min(box.width(), box.height()) == width:
                length += max(box.width(), box.height()) - width
    assert length == report.wire_length_nm
    assert report.paths["l"] == [("met3", 700, 700, 700, 3500), ("met4", 700, 3500, 4900, 3500)]


def test_same_input_same_drawing(sky130):
    results = []
    for _ in range(2):
        canvas, pins = crossroads(sky130)
        report = route(canvas, area_of(21, 16), pins, order=["a1", "a2", "b"])
        shapes = [(layer, str(shape.box)) for layer in ("met3", "met4", "via3")
                  for shape in canvas.cell.shapes(canvas.index(layer)).each()]
        results.append((shapes, report.paths, report.expanded))
    assert results[0] == results[1]


# KEEP-OUTS

def test_wire_goes_round_a_keepout(sky130):
    canvas, _ = canvases(sky130)
    area = area_of(20, 20)
    pins = [Pin("a", "met3", 2 * PITCH, 10 * PITCH), Pin("a", "met3", 18 * PITCH, 10 * PITCH)]
    keepout = kdb.Region(kdb.Box(8 * PITCH, 6 * PITCH, 12 * PITCH, 14 * PITCH))
    report = route(canvas, area, pins, keepouts=keepout)
    assert connected(canvas, [("met3", pin.x, pin.y) for pin in pins])
    for layer in ("met3", "met4"):
        assert (drawn(canvas, layer) & keepout).is_empty(), layer
    # the straight run of the same pins, one met3 pitch at each end and 16 pitches of met4
    assert report.wire_length_nm > 18 * PITCH


def test_same_pins_without_keepout_run_straight(sky130):
    canvas, _ = canvases(sky130)
    pins = [Pin("a", "met3", 2 * PITCH, 10 * PITCH), Pin("a", "met3", 18 * PITCH, 10 * PITCH)]
    report = route(canvas, area_of(20, 20), pins)
    assert report.wire_length_nm == 18 * PITCH


def test_keepout_across_the_area_leaves_no_path(sky130):
    canvas, _ = canvases(sky130)
    pins = [Pin("a", "met3", 2 * PITCH, 10 * PITCH), Pin("a", "met3", 18 * PITCH, 10 * PITCH)]
    wall = kdb.Region(kdb.Box(9 * PITCH, -PITCH, 11 * PITCH, 21 * PITCH))
    with pytest.raises(RouteError, match="net a"):
        route(canvas, area_of(20, 20), pins, keepouts=wall)
