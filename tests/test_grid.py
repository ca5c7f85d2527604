import tomllib
from pathlib import Path

import pytest

from motlay.grid import GRID

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = sorted(path for path in (ROOT / "signoff").glob("primitives_*.toml")
                        if not path.name.endswith(".limits.toml"))


def configured_kit(path: Path, data: dict) -> str:
    if "kit" in data:
        return data["kit"]
    if "include" in data:
        included = tomllib.loads((ROOT / data["include"]).read_text())
        if "kit" in included:
            return included["kit"]
    return path.stem.removeprefix("primitives_")


@pytest.mark.parametrize("path", CONFIGURATIONS, ids=lambda path: path.name)
def test_signoff_cells_match_grid(path):
    data = tomllib.loads(path.read_text())
    kit = configured_kit(path, data)
    configured = data["library"]["cells"]
    drawn = [entry["cell"] for entry in GRID.get(kit, [])]
    not_drawn = [cell for cell in configured if cell not in drawn]
    not_signed_off = [cell for cell in drawn if cell not in configured]
    assert not not_drawn and not not_signed_off, (
        f"{path.name} and GRID[{kit!r}] differ: "
        f"not in the grid {not_drawn}, not in the configuration {not_signed_off}")
