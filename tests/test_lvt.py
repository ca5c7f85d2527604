from collections import Counter

import klayout.db as kdb
import pytest

from motlay import kit as kits
from motlay.checks import centroid, rings
from motlay.checks.layout import extract
from motlay.primitives import bank, pair

SINK = {"kind": "nfet_lvt", "w": 16000, "l": 150, "fingers": 1, "devices": [("SN", "up", "sump", 4)]}
SOURCE = {"kind": "pfet_lvt", "w": 4000, "l": 350}

DRAWN = {
    "bank_sink": lambda kit: bank(kit, "bank_sink", **SINK),
    "bank_sink_folded": lambda kit: bank(kit, "bank_sink_folded", **(SINK | {"rows": 2, "devices": [
        ("SN", "up", "sump", 4), ("SP", "dn", "sumn", 4)]})),
    "pair_source": lambda kit: pair(kit, "pair_source", **SOURCE),
    "pair_source_crossquad": lambda kit: pair(kit, "pair_source_crossquad", style="crossquad", **SOURCE),
    "pair_smallest": lambda kit: pair(kit, "pair_smallest", kind="nfet_lvt", w=420, l=150, fingers=1, dummies=0),
}


@pytest.fixture(scope="module")
def drawn(sky130):
    return {name: make(sky130) for name, make in DRAWN.items()}


def region(kit, primitive, layer: str) -> kdb.Region:
    layout = primitive.layout
    return kdb.Region(primitive.cell.begin_shapes_rec(layout.layer(*kit.layer(layer)))).merged()


# KIT TABLE

def test_lvt_kinds_load(sky130):
    sink, source = sky130.device("nfet_lvt"), sky130.device("pfet_lvt")
    assert (sink["model"], sink["min_l"], sink["body"], sink["well"]) == ("sky130_fd_pr__nfet_01v8_lvt", 150, "vss", "")
    assert (source["model"], source["min_l"], source["body"], source["well"]) == \
        ("sky130_fd_pr__pfet_01v8_lvt", 350, "vdd", "nwell")
    assert sink["vt"] == source["vt"] == "lvtn"
    assert sky130.layer("lvtn") == (125, 44)
    assert {"nfet", "pfet", "nfet_lvt", "pfet_lvt"} <= set(sky130.mos_kinds())
    assert "res_high_po" not in sky130.mos_kinds()


def test_lvtn_rules_carry_their_names(sky130):
    names = {role: sky130.rule_names[role] for role in sky130.rules if "lvtn" in role}
    assert names == {"lvtn.width": "lvtn.1a", "lvtn.space": "lvtn.2", "lvtn.gate_space": "lvtn.3a",
                     "lvtn.pdiff_space": "lvtn.3b", "lvtn.gate_enclosure": "lvtn.4b",
                     "nwell.lvtn_enclosure": "lvtn.10", "lvtn.area": "lvtn.13"}


def test_plain_kinds_draw_no_lvtn(sky130):
    primitive = pair(sky130, "plain", kind="nfet", w=420, l=150, fingers=1)
    assert region(sky130, primitive, "lvtn").is_empty()


# DRAWN AND EXTRACTED

@pytest.mark.parametrize("name, kind", [("bank_sink", "nfet_lvt"), ("pair_source", "pfet_lvt")])
def test_extraction_finds_lvt_kinds(sky130, drawn, name, kind):
    primitive = drawn[name]
    found = extract(sky130, primitive.layout)
    assert Counter(device.kind for device in found.devices) == {kind: len(primitive.devices)}
    assert {device.model for device in primitive.devices} == {sky130.device(kind)["model"]}


@pytest.mark.parametrize("name", DRAWN)
def test_lvt_cells_pass_ring_check(sky130, drawn, name):
    passed, lines = rings.check(sky130, extract(sky130, drawn[name].layout))
    assert passed, lines


def test_lvt_pair_passes_centroid_check(sky130, drawn):
    passed, lines = centroid.check(sky130, extract(sky130, drawn["pair_source"].layout))
    assert passed, lines


def test_ring_kind_follows_well_field(sky130):
    assert rings.ring_kind(sky130, "nfet_lvt") == "substrate"
    assert rings.ring_kind(sky130, "pfet_lvt") == "nwell"


# LVTN RULES ON THE DRAWING

@pytest.mark.parametrize("name", DRAWN)
def test_lvtn_encloses_every_gate(sky130, drawn, name):
    primitive = drawn[name]
    lvtn = region(sky130, primitive, "lvtn")
    gates = region(sky130, primitive, "diff") & region(sky130, primitive, "poly")
    assert (gates - lvtn).is_empty()
    assert lvtn.enclosing_check(gates, sky130.rule("lvtn.gate_enclosure")).is_empty()


@pytest.mark.parametrize("name", DRAWN)
def test_lvtn_width_space_and_area(sky130, drawn, name):
    lvtn = region(sky130, drawn[name], "lvtn")
    assert lvtn.width_check(sky130.rule("lvtn.width")).is_empty()
    assert lvtn.space_check(sky130.rule("lvtn.space")).is_empty()
    assert all(polygon.area() >= sky130.rule("lvtn.area") for polygon in lvtn.each())


@pytest.mark.parametrize("name", DRAWN)
def test_lvtn_stays_inside_the_ring_hole(sky130, drawn, name):
    # Two parts side by side then have two ring widths between their lvtn boxes.
    primitive = drawn[name]
    ring = extract(sky130, primitive.layout).rings[0]
    assert (region(sky130, primitive, "lvtn") - ring.holes).is_empty()
    width = (ring.shape.bbox().width() - ring.holes.bbox().width()) // 2
    assert 2 * width >= max(sky130.rule("lvtn.space"), sky130.rule("lvtn.gate_space"))


def test_nwell_encloses_lvtn(sky130, drawn):
    primitive = drawn["pair_source"]
    lvtn, nwell = region(sky130, primitive, "lvtn"), region(sky130, primitive, "nwell")
    assert (lvtn - nwell).is_empty()
    assert nwell.enclosing_check(lvtn, sky130.rule("nwell.lvtn_enclosure")).is_empty()


# PARAMETERS

def test_pfet_lvt_below_its_shortest_length_raises(sky130):
    with pytest.raises(ValueError, match="350"):
        pair(sky130, "short", **(SOURCE | {"l": 150}))
    with pytest.raises(ValueError, match="350"):
        bank(sky130, "short", **(SINK | {"kind": "pfet_lvt"}))


@pytest.mark.parametrize("kind", ["nofet_lvt", "", "nfet lvt"])
def test_wrong_kind_raises(sky130, kind):
    with pytest.raises(ValueError, match="kind"):
        bank(sky130, "wrong", **(SINK | {"kind": kind}))
    with pytest.raises(kits.KitError, match="no device"):
        pair(sky130, "wrong", **(SOURCE | {"kind": kind}))
