import tomllib
from pathlib import Path

import klayout.db as db

KIT = Path(__file__).resolve().parents[2] / "motlay" / "kits" / "sky130.toml"

# NM
PAD = 500
DIODE = 2000
WIRE_WIDTH = 300
ROW_PITCH = 20_000
CUT = {"licon": 170, "mcon": 170, "via1": 150, "via2": 200}


def box(x, y, width, height):
    return db.Box(x, y, x + width, y + height)


def centred(x, y, size):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def probe(path: Path, wires: list[tuple[str, int, bool]], cell: str = "antenna_probe") -> Path:
    """Minimum nfets in a subcell, each gate brought up to met3 in the top cell and hung on a
    met3 wire of the given length, with an n+ diode at its far end where asked.

    Magic sees a contact only where the cut and both of its layers sit in one cell, so the
    subcell holds the gate's poly, licon and li together.
    """
    layers = tomllib.loads(KIT.read_text())["layers"]
    layout = db.Layout()
    layout.dbu = 0.001
    index = {name: layout.layer(*spec) for name, spec in layers.items()}
    top = layout.create_cell(cell)
    fets = layout.create_cell(f"{cell}_fets")

    def add(target, layer, shape):
        target.shapes(index[layer]).insert(shape)

    def stack(target, x, y):
        for layer in ("li", "met1", "met2", "met3"):
            add(target, layer, centred(x, y, PAD))
        add(target, "mcon", centred(x, y, CUT["mcon"]))
        add(target, "via1", centred(x, y, CUT["via1"]))
        add(target, "via2", centred(x, y, CUT["via2"]))

    top.insert(db.CellInstArray(fets.cell_index(), db.Trans()))
    for row, (name, length, diode) in enumerate(wires):
        x, y = 0, row * ROW_PITCH

        # NFET AND GATE CONTACT
        add(fets, "diff", box(x, y, 1000, 420))
        add(fets, "nsdm", box(x - 125, y - 125, 1250, 670))
        add(fets, "poly", box(x + 425, y - 130, 150, 930))
        add(fets, "poly", box(x + 250, y + 800, PAD, PAD))
        add(fets, "npc", box(x + 250, y + 800, PAD, PAD))
        gx, gy = x + 500, y + 1050
        add(fets, "licon", centred(gx, gy, CUT["licon"]))
        add(fets, "li", centred(gx, gy, PAD))

        # WIRE
        stack(top, gx, gy)
        add(top, "met3", db.Box(gx, gy - WIRE_WIDTH // 2, gx + length, gy + WIRE_WIDTH // 2))
        add(top, "met3_label", db.Text(name, db.Trans(db.Vector(gx + 1000, gy))))
        if diode:
            dx = gx + length - DIODE // 2
            add(top, "diff", centred(dx, gy, DIODE))
            add(top, "nsdm", centred(dx, gy, DIODE + 250))
            add(top, "licon", centred(dx, gy, CUT["licon"]))
            stack(top, dx, gy)

    layout.write(str(path))
    return path
