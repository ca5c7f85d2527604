import re
from pathlib import Path

import klayout.db as kdb
import pytest

from motlay.blocks.access import Escapes
from motlay.blocks.assembly import Block
from motlay.blocks.integrator import PLAN, PORTS, SUPPLY_WIDTH, dummy_lines, integrator
from motlay.checks import centroid, rings
from motlay.checks.extract import read_gds
from motlay.checks.layout import extract
from motlay.draw.canvas import Canvas
from tests.test_checks import misses, open_ring

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "sky130" / "motlay_integrator.spice"


@pytest.fixture(scope="module")
def block(sky130, tmp_path_factory):
    built = integrator(sky130)
    return built, built.write(tmp_path_factory.mktemp("integrator"))


def region(layout, cell, kit, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))


def test_schematic_dummies_equal_the_generator(sky130):
    listed = [line for line in SCHEMATIC.read_text().splitlines() if line.startswith("XD")]
    assert listed == dummy_lines(sky130)


def test_ports_are_labelled_in_the_top_cell(sky130, block):
    _, gds = block
    layout = read_gds(gds)
    top = layout.top_cells()[0]
    header = re.search(r"(?m)^\.subckt motlay_integrator (.*)$", SCHEMATIC.read_text())[1].split()
    assert sorted(header) == sorted(PORTS)
    pins = {shape.text_string for shape in top.shapes(layout.layer(*sky130.layer("met3_pin"))).each()
            if shape.is_text()}
    assert pins == set(PORTS)


def test_both_layout_checks_pass(sky130, block):
    _, gds = block
    extraction = extract(sky130, read_gds(gds))
    for judge in (centroid.check, rings.check):
        passed, lines = judge(sky130, extraction)
        assert passed, lines


def test_input_resistors_and_integrating_capacitors_are_matched_groups(sky130, block):
    _, gds = block
    extraction = extract(sky130, read_gds(gds))
    labels = {offset.first.label + " / " + offset.second.label for offset in
              centroid.offsets(centroid.groups(sky130, extraction))}
    assert "res_high_po {inn, sumn} / res_high_po {inp, sump}" in labels
    assert "cap_mim_m3_1 {outn, sump} / cap_mim_m3_1 {outp, sumn}" in labels


# SYMMETRY AND KEEP-OUTS

def mirrored(paths):
    return sorted((layer, -x1, y0, -x0, y1) if x0 <= x1 else (layer, -x0, y0, -x1, y1)
                  for layer, x0, y0, x1, y1 in paths)


def normal(paths):
    return sorted((layer, min(x0, x1), y0, max(x0, x1), y1) for layer, x0, y0, x1, y1 in paths)


def test_paired_nets_are_routed_as_mirror_images(block):
    built, _ = block
    paths = built.figures["paired_paths"]
    for first, second in PLAN.pairs:
        if first in paths:
            assert normal(mirrored(paths[first])) == normal(paths[second]), (first, second)
    assert "sump" in paths and "outp" in paths


def test_mirrored_escapes_are_mirror_images(block):
    built, _ = block
    stubs = {}
    for stub in built.stubs:
        stubs.setdefault(stub.net, set()).add((stub.x, stub.y))
    for first, second in PLAN.pairs:
        if first in built.figures["paired_paths"]:
            legs = set(built.figures["legs"].get(first, [])), set(built.figures["legs"].get(second, []))
            assert {(-x, y) for x, y in stubs[first] - legs[0]} == stubs[second] - legs[1]


def test_summing_nodes_join_the_op_amp_at_mirror_images(block):
    built, _ = block
    assert built.figures["legs"] == {}
    opamp = next(part for part in built.parts if part.name == "integrator_opamp")
    nodes = {net: {(stub.x, stub.y) for stub in built.stubs if stub.net == net} for net in ("sump", "sumn")}
    inside = {net: {node for node in found if opamp.box.contains(kdb.Point(*node))} for net, found in nodes.items()}
    assert inside["sump"] and {(-x, y) for x, y in inside["sump"]} == inside["sumn"]


def test_port_nodes_are_mirror_images_nearest_the_axis(sky130):
    layout = kdb.Layout()
    layout.dbu = 0.001
    escapes = Escapes(Canvas(sky130, layout, layout.create_cell("top")), 700, (-70000, -70000))
    one, other = escapes.port_nodes("inn", "inp", 7000)
    assert (one.net, one.x, one.y) == ("inn", -700, 7000) and (other.net, other.x, other.y) == ("inp", 700, 7000)


def test_port_nodes_on_a_blocked_row_name_both_ports(sky130):
    layout = kdb.Layout()
    layout.dbu = 0.001
    escapes = Escapes(Canvas(sky130, layout, layout.create_cell("top")), 700, (-70000, -70000))
    escapes.add_metal("met3", "other", kdb.Region(kdb.Box(-70000, 6500, 70000, 7500)))
    with pytest.raises(ValueError, match="ports inn and inp"):
        escapes.port_nodes("inn", "inp", 7000)


def test_no_block_wire_crosses_a_resistor_body(sky130, block):
    built, gds = block
    layout = read_gds(gds)
    top = layout.top_cells()[0]
    bodies = region(layout, top, sky130, "polyres")
    assert not bodies.is_empty()
    for name in ("met3", "met4"):
        drawn = region(layout, top, sky130, name)
        own = kdb.Region()
        for part in built.parts:
            own += kdb.Region(part.primitive.cell.begin_shapes_rec(
                part.primitive.layout.layer(*sky130.layer(name)))).transformed(part.trans)
        assert ((drawn - own) & bodies).is_empty(), name


def test_supply_nets_take_the_supply_width(block):
    built, _ = block
    assert PLAN.widths == {"vdd": SUPPLY_WIDTH, "vss": SUPPLY_WIDTH}
    assert built.figures["widths"]["vdd"] == SUPPLY_WIDTH


def test_the_op_amp_is_placed_whole(sky130, block):
    built, _ = block
    placed = [part for part in built.parts if isinstance(part.primitive, Block)]
    assert [part.primitive.name for part in placed] == ["motlay_opamp"]
    assert placed[0].nets["inp"] == "sump" and placed[0].nets["inn"] == "sumn"


# RING GAPS

def test_block_ring_without_its_right_side_fails(sky130, block):
    _, gds = block
    layout = read_gds(gds)
    open_ring(sky130, layout, "right")
    found = misses(sky130, layout)
    assert any("no closed ring encloses the whole block" in line for line in found), found


# MIRRORED ESCAPES

def escapes_for(sky130, primitive, trans):
    from motlay.blocks.access import Escapes
    from motlay.draw.canvas import Canvas
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    cell.insert(kdb.CellInstArray(layout.create_cell("part").cell_index(), trans))
    layout.cell("part").copy_tree(primitive.cell)
    return Escapes(Canvas(sky130, layout, cell), sky130.router["pitch"], (-70000, -70000))


def test_mirrored_escape_without_a_twin_at_the_mirror_place_names_both_ports(sky130):
    from motlay.blocks.access import Part
    from motlay.primitives import pair
    primitive = pair(sky130, "lopsided", "nfet", w=420, l=150, fingers=1)
    trans = kdb.Trans(5000, 0)
    part = Part("lopsided", primitive, {port: port for port in primitive.ports}, trans=trans)
    escapes = escapes_for(sky130, primitive, trans)
    shapes = {port: {"met2": kdb.Region(primitive.pins[port][0]).transformed(trans)} for port in ("da", "db")}
    with pytest.raises(ValueError, match="port da of lopsided and port db of lopsided"):
        escapes.bring_out_mirrored((part, "da"), (part, "db"), shapes["da"], shapes["db"])


def test_mirrored_escapes_of_a_part_and_its_mirror_image_are_mirror_images(sky130):
    from motlay.blocks.access import Part
    from motlay.blocks.integrator import switch
    primitive = switch(sky130, "one", "nfet_lvt", 16000, 150, 2)
    box = primitive.cell.bbox()
    left = kdb.Trans(-5000 - box.right, 0)
    right = kdb.Trans(5000 + box.right, 0) * kdb.Trans.M90
    first = Part("left", primitive, {"d": "p", "g": "gp", "s": "s", "vss": "vss"}, trans=left)
    second = Part("right", primitive, {"d": "n", "g": "gn", "s": "s", "vss": "vss"}, trans=right, mirror=True)
    escapes = escapes_for(sky130, primitive, left)
    one, other = escapes.bring_out_mirrored(
        (first, "d"), (second, "d"), {"met2": kdb.Region(primitive.pins["d"][0]).transformed(left)},
        {"met2": kdb.Region(primitive.pins["d"][0]).transformed(right)})
    assert (one.net, other.net) == ("p", "n")
    assert (other.x, other.y) == (-one.x, one.y)
