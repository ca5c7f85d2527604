import klayout.db as kdb

from motlay.kit import Kit


class Canvas:
    """A cell being drawn, with layers looked up by role name and lengths in nm."""

    def __init__(self, kit: Kit, layout: kdb.Layout, cell: kdb.Cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self._layers = {}

    def index(self, name: str) -> int:
        if name not in self._layers:
            number, datatype = self.kit.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, name: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        for value in (x0, y0, x1, y1):
            if value % self.kit.grid:
                raise ValueError(f"{name} box edge {value} nm is off the {self.kit.grid} nm grid")
        shape = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.index(name)).insert(shape)
        return shape

    def label(self, metal: str, text: str, x: int, y: int, box: kdb.Box | None = None):
        self.cell.shapes(self.index(f"{metal}_label")).insert(kdb.Text(text, kdb.Trans(x, y)))
        if box is not None:
            self.cell.shapes(self.index(f"{metal}_pin")).insert(box)
            self.cell.shapes(self.index(f"{metal}_pin")).insert(kdb.Text(text, kdb.Trans(x, y)))

    def region(self, name: str) -> kdb.Region:
        return kdb.Region(self.cell.begin_shapes_rec(self.index(name)))

    def bbox(self) -> kdb.Box:
        return self.cell.bbox()


def cut_positions(start: int, stop: int, size: int, space: int, grid: int) -> list[int]:
    """Lower edges of as many cuts as fit in [start, stop], centred, on grid."""
    span = stop - start
    count = (span + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    offset = (span - used) // 2 // grid * grid
    return [start + offset + k * (size + space) for k in range(count)]


def cut_array(canvas: Canvas, layer: str, x0: int, y0: int, x1: int, y1: int,
              size: int, space: int) -> list[kdb.Box]:
    grid = canvas.kit.grid
    xs = cut_positions(x0, x1, size, space, grid)
    ys = cut_positions(y0, y1, size, space, grid)
    if not xs or not ys:
        raise ValueError(f"no {layer} cut fits in {x1 - x0} x {y1 - y0} nm")
    return [canvas.box(layer, x, y, x + size, y + size) for x in xs for y in ys]
