import re
from pathlib import Path

import klayout.db as kdb
import pytest

from motlay.blocks.access import Escapes, Part
from motlay.blocks.opamp import PORTS, dummy_lines, opamp
from motlay.checks import centroid, rings
from motlay.checks.extract import read_gds
from motlay.checks.layout import extract
from motlay.draw.canvas import Canvas
from motlay.primitives import pair, resistor_array
from tests.test_checks import misses, open_ring, slit

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "sky130" / "motlay_opamp.spice"


@pytest.fixture(scope="module")
def block(sky130, tmp_path_factory):
    built = opamp(sky130)
    return built, built.write(tmp_path_factory.mktemp("opamp"))


def test_schematic_dummies_equal_the_generator(sky130):
    text = SCHEMATIC.read_text()
    listed = [line for line in text.splitlines() if line.startswith("XD")]
    assert listed == dummy_lines(sky130)


def test_ports_are_labelled_in_the_top_cell(sky130, block):
    _, gds = block
    layout = read_gds(gds)
    top = layout.top_cells()[0]
    labels = {shape.text_string for shape in top.shapes(layout.layer(*sky130.layer("met3_label"))).each()
              if shape.is_text()}
    header = re.search(r"(?m)^\.subckt motlay_opamp (.*)$", SCHEMATIC.read_text())[1].split()
    assert sorted(header) == sorted(PORTS)
    pins = {shape.text_string for shape in top.shapes(layout.layer(*sky130.layer("met3_pin"))).each()
            if shape.is_text()}
    assert pins == set(PORTS)
    assert set(PORTS) <= labels
    assert {"a", "b", "cms", "tail", "pb", "b7"} <= labels


def test_both_layout_checks_pass(sky130, block):
    _, gds = block
    extraction = extract(sky130, read_gds(gds))
    for judge in (centroid.check, rings.check):
        passed, lines = judge(sky130, extraction)
        assert passed, lines


# RING GAPS

def part_ring(sky130, built, name):
    """Outer box of a part's ring in the op-amp."""
    part = next(part for part in built.parts if part.name == name)
    tap = part.primitive.layout.layer(*sky130.layer("tap"))
    return kdb.Region(part.primitive.cell.begin_shapes_rec(tap)).bbox().transformed(part.trans)


def test_block_ring_without_its_right_side_fails(sky130, block):
    _, gds = block
    layout = read_gds(gds)
    open_ring(sky130, layout, "right")
    found = misses(sky130, layout)
    assert any("open substrate ring on vss" in line and "wraps 558 devices" in line for line in found), found
    assert any("no closed ring encloses the whole block" in line for line in found), found
    assert not any("not inside" in line for line in found), found


def test_block_ring_with_a_gap_of_one_grid_step_fails(sky130, block):
    _, gds = block
    layout = read_gds(gds)
    slit(sky130, layout, "left")
    found = misses(sky130, layout)
    assert len(found) == 2 and "open substrate ring" in found[0] and "whole block" in found[1], found


def test_nfet_part_ring_without_its_right_side_fails(sky130, block):
    built, gds = block
    layout = read_gds(gds)
    open_ring(sky130, layout, "right", part_ring(sky130, built, "opamp_pair_cm"))
    found = misses(sky130, layout)
    assert len(found) == 1, found
    assert "open substrate ring on vss" in found[0], found


def test_pfet_part_nwell_ring_without_one_side_fails(sky130, block):
    built, gds = block
    layout = read_gds(gds)
    open_ring(sky130, layout, "top", part_ring(sky130, built, "opamp_pair_out"))
    found = misses(sky130, layout)
    assert any("open nwell ring on vdd" in line for line in found), found
    assert any("pfet" in line and "not inside a closed nwell ring on vdd" in line for line in found), found
    assert not any("whole block" in line for line in found), found


def test_router_figures_agree_with_the_drawing(sky130, block):
    built, gds = block
    report = built.report
    assert report.nets == len(report.paths)
    assert report.ripups <= 40
    layout = read_gds(gds)
    via3 = kdb.Region(layout.top_cells()[0].begin_shapes_rec(layout.layer(*sky130.layer("via3"))))
    assert via3.count() >= report.vias > 0


def test_build_is_byte_identical(sky130, block, tmp_path):
    _, gds = block
    again = opamp(sky130).write(tmp_path)
    assert again.read_bytes() == gds.read_bytes()


# ESCAPES

def test_port_with_no_way_out_names_it(sky130):
    primitive = pair(sky130, "boxed", "nfet", w=420, l=150, fingers=1)
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    cell.copy_tree(primitive.cell)
    canvas = Canvas(sky130, layout, cell)
    escapes = Escapes(canvas, sky130.router["pitch"], (0, 0))
    wall = kdb.Region(primitive.cell.bbox().enlarged(20000, 20000)) - kdb.Region(primitive.cell.bbox().enlarged(200, 200))
    for layer in ("met1", "met2", "met3"):
        escapes.add_metal(layer, "other", wall)
    part = Part("boxed", primitive, {port: port for port in primitive.ports})
    with pytest.raises(ValueError, match="port da of boxed"):
        escapes.bring_out(part, "da", {"met2": kdb.Region(primitive.pins["da"][0])})


# SERIES CHAINS IN THE CENTROID CHECK

def test_series_pair_is_matched_as_whole_chains(sky130, tmp_path):
    primitive = resistor_array(sky130, "chains", w=350, l=5000, segments=4, resistors=2, connection="series")
    gds, _ = primitive.write(tmp_path)
    extraction = extract(sky130, read_gds(gds))
    found = {group.label for group in centroid.groups(sky130, extraction)}
    assert found == {"res_high_po {an, ap}", "res_high_po {bn, bp}"}
    passed, lines = centroid.check(sky130, extraction)
    assert passed, lines
