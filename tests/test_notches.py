import klayout.db as kdb
import pytest

from motlay.blocks.assembly import fill_notches
from motlay.draw.canvas import Canvas


def canvas_with(sky130, boxes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("notch")
    canvas = Canvas(sky130, layout, cell)
    for box in boxes:
        cell.shapes(canvas.index("met3")).insert(kdb.Box(*box))
    return canvas


def metal(canvas):
    return kdb.Region(canvas.cell.shapes(canvas.index("met3"))).merged()


# The escape of the op-amp layout that broke met3.2: a vertical wire, a horizontal wire into a
# via pad that stands 40 nm above it, 295 nm from the vertical one, and the pad's stub.
ESCAPE = [(39750, 141950, 40050, 180050), (39750, 141950, 40750, 142250), (40345, 141910, 40790, 142290),
          (40410, 141210, 40790, 142990)]


def test_the_notch_of_a_via_pad_is_filled(sky130):
    canvas = canvas_with(sky130, ESCAPE)
    before = metal(canvas)
    assert not before.notch_check(300).is_empty()
    fill_notches(canvas, ("met3",))
    after = metal(canvas)
    assert after.notch_check(300).is_empty()
    assert after.count() == 1
    # The fill stays in the gap between the vertical wire and the stub, and ends within one
    # spacing of the stub's top.
    added = after - before
    assert added.bbox().left >= 40050 and added.bbox().right <= 40410 and added.bbox().top <= 142990 + 300


@pytest.mark.parametrize("gap", [295, 300])
def test_a_notch_just_under_the_spacing_is_filled_and_one_at_it_is_not(sky130, gap):
    # A U of one net whose two arms stand gap apart.
    canvas = canvas_with(sky130, [(0, 0, 1000, 300), (0, 0, 300, 2000), (300 + gap, 0, 600 + gap, 2000)])
    before = metal(canvas)
    fill_notches(canvas, ("met3",))
    assert (metal(canvas) ^ before).is_empty() == (gap >= 300)


def test_two_nets_closer_than_the_spacing_are_left_apart(sky130):
    # A space between two shapes is a fault for DRC to report, not a notch to fill.
    canvas = canvas_with(sky130, [(0, 0, 300, 2000), (500, 0, 800, 2000)])
    fill_notches(canvas, ("met3",))
    assert metal(canvas).count() == 2


def test_the_fill_lands_on_the_grid(sky130):
    canvas = canvas_with(sky130, ESCAPE)
    fill_notches(canvas, ("met3",))
    for polygon in metal(canvas).each():
        assert all(point.x % sky130.grid == 0 and point.y % sky130.grid == 0 for point in polygon.each_point_hull())
