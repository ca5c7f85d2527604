from dataclasses import dataclass

import klayout.db as kdb

from motlay.draw.canvas import Canvas, cut_positions
from motlay.kit import Kit


@dataclass
class MimUnit:
    """One cap_mim_m3_1 unit with its capm at (0, 0, size, size), island above and tab below."""
    size: int
    shapes: list[tuple[str, kdb.Box]]
    top_pad: kdb.Box               # met2 under the island via2
    bottom_pad: kdb.Box            # met2 under the tab via2 row
    top_drop: tuple[int, int]      # x-span of the met2 that leaves the top pad
    bottom_drop: tuple[int, int]   # x-span of the met2 that leaves the bottom pad
    downward: bool = True          # both drops leave towards -y

    def moved(self, trans: kdb.Trans) -> "MimUnit":
        def span(x0, x1):
            box = kdb.Box(x0, 0, x1, 1).transformed(trans)
            return box.left, box.right

        turned = trans.rot == 2
        return MimUnit(self.size, [(layer, box.transformed(trans)) for layer, box in self.shapes],
                       self.top_pad.transformed(trans), self.bottom_pad.transformed(trans),
                       span(*self.top_drop), span(*self.bottom_drop), self.downward != turned)

    @property
    def capm(self) -> kdb.Box:
        return next(box for layer, box in self.shapes if layer == "capm")


def check_unit(kit: Kit, size: int):
    if not isinstance(size, int) or isinstance(size, bool):
        raise ValueError(f"unit = {size!r} must be an integer in nm")
    kit.on_grid(size, "unit")
    if size < kit.rule("capm.width"):
        raise ValueError(f"unit = {size} nm is below {kit.rule_names['capm.width']} "
                         f"({kit.rule('capm.width')} nm)")


def met3_clearance(kit: Kit) -> int:
    """Closest approach of met3 that is not a plate to any capm."""
    return max(kit.rule("capm.plate_space") + kit.rule("met3.capm_enclosure"), kit.rule("capm.met3_space"))


def wire_width(kit: Kit) -> int:
    return max(kit.rule("via2.size") + 2 * kit.rule("met2.via2_enclosure"),
               kit.rule("via1.size") + 2 * max(kit.rule("met1.via1_enclosure"), kit.rule("met2.via1_enclosure")),
               kit.rule("met2.width"))


def island_size(kit: Kit) -> tuple[int, int]:
    enclosure = max(kit.rule("met3.via3_enclosure_end"), kit.rule("met3.via2_enclosure"))
    width = 2 * enclosure + kit.rule("via3.size") + kit.rule("via2.space") + kit.rule("via2.size")
    height = 2 * enclosure + max(kit.rule("via3.size"), kit.rule("via2.size"))
    if width * height < kit.rule("met3.area"):
        raise ValueError(f"the top plate island is below {kit.rule_names['met3.area']}")
    return width, height


def mim_unit(kit: Kit, size: int, island_offset: int) -> MimUnit:
    """island_offset is the gap from the capm's upper edge to the island's met3."""
    check_unit(kit, size)
    if island_offset < met3_clearance(kit):
        raise ValueError(f"island offset {island_offset} nm is below {kit.rule_names['capm.plate_space']} "
                         f"with {kit.rule_names['met3.capm_enclosure']} ({met3_clearance(kit)} nm)")
    grid = kit.grid
    shapes = []

    # PLATES
    shapes.append(("capm", kdb.Box(0, 0, size, size)))
    enclosure = kit.rule("met3.capm_enclosure")
    tab = kit.rule("capm.via2_space") + kit.rule("via2.size") + kit.rule("met3.via2_enclosure")
    shapes.append(("met3", kdb.Box(-enclosure, -tab, size + enclosure, size + enclosure)))

    # TOP PLATE CUTS
    via3 = kit.rule("via3.size")
    inset = kit.rule("capm.via3_enclosure")
    cuts = cut_positions(inset, size - inset, via3, kit.rule("via3.space"), grid)
    if not cuts:
        raise ValueError(f"unit = {size} nm holds no via3 inside {kit.rule_names['capm.via3_enclosure']}")
    shapes += [("via3", kdb.Box(x, y, x + via3, y + via3)) for x in cuts for y in cuts]
    metal4 = kit.rule("met4.via3_enclosure")
    plate_top = size - inset + metal4
    shapes.append(("met4", kdb.Box(inset - metal4, inset - metal4, plate_top, plate_top)))

    # BOTTOM PLATE TAB
    via2 = kit.rule("via2.size")
    met2_side = kit.rule("met2.via2_enclosure")
    met2_end = kit.rule("met2.via2_enclosure_end")
    met3_via2 = kit.rule("met3.via2_enclosure")
    tab_y1 = -kit.rule("capm.via2_space")
    tab_y0 = tab_y1 - via2
    row = cut_positions(-enclosure + met3_via2, size + enclosure - met3_via2, via2, kit.rule("via2.space"), grid)
    shapes += [("via2", kdb.Box(x, tab_y0, x + via2, tab_y1)) for x in row]
    bottom_pad = kdb.Box(row[0] - met2_end, tab_y0 - met2_side, row[-1] + via2 + met2_end, tab_y1 + met2_side)

    # TOP PLATE ISLAND
    # The via3 sits on the unit's centre line under a met4 strap, the via2 beside it, so
    # that the island needs neither stacked cuts nor a second strap.
    width, height = island_size(kit)
    island_enclosure = (height - via3) // 2
    middle = size // 2 // grid * grid
    via3_x = middle - via3 // 2
    via2_x = via3_x + via3 + kit.rule("via2.space")
    island_y0 = size + island_offset
    cut_y = island_y0 + island_enclosure
    shapes.append(("met3", kdb.Box(via3_x - island_enclosure, island_y0,
                                   via3_x - island_enclosure + width, island_y0 + height)))
    shapes.append(("via3", kdb.Box(via3_x, cut_y, via3_x + via3, cut_y + via3)))
    shapes.append(("via2", kdb.Box(via2_x, cut_y, via2_x + via2, cut_y + via2)))
    shapes.append(("met4", kdb.Box(via3_x - metal4, plate_top - metal4, via3_x + via3 + metal4, cut_y + via3 + metal4)))
    top_pad = kdb.Box(via2_x - met2_side, cut_y - met2_end, via2_x + via2 + met2_side, cut_y + via2 + met2_end)

    shapes += [("met2", top_pad), ("met2", bottom_pad)]
    half = wire_width(kit) // 2
    return MimUnit(size, shapes, top_pad, bottom_pad, (top_pad.left, top_pad.right),
                   (middle - half, middle + half))


def placed(unit: MimUnit, x: int, y: int, turned: bool) -> MimUnit:
    """The unit with its capm's lower left corner at (x, y), turned by 180 degrees about its centre."""
    local = kdb.Trans(kdb.Trans.R180, unit.size, unit.size) if turned else kdb.Trans()
    return unit.moved(kdb.Trans(x, y) * local)


def draw_unit(canvas: Canvas, unit: MimUnit):
    for layer, box in unit.shapes:
        canvas.box(layer, box.left, box.bottom, box.right, box.top)
