import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT_DIR = Path(__file__).parent / "kits"


class KitError(ValueError):
    pass


@dataclass
class Kit:
    name: str
    pdk: str
    grid: int
    layers: dict[str, tuple[int, int]]
    rules: dict[str, int]
    rule_names: dict[str, str]
    devices: dict[str, dict]
    router: dict = field(default_factory=dict)
    netlist: dict = field(default_factory=dict)
    magic: dict = field(default_factory=dict)

    def rule(self, role: str) -> int:
        try:
            return self.rules[role]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule {role!r}") from None

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {name!r}") from None

    def device(self, kind: str) -> dict:
        try:
            return self.devices[kind]
        except KeyError:
            raise KitError(f"kit {self.name} has no device {kind!r}") from None

    def mos_kinds(self) -> list[str]:
        return [kind for kind, device in self.devices.items() if "min_l" in device]

    def on_grid(self, value: int, what: str) -> int:
        if value % self.grid:
            raise ValueError(f"{what} = {value} nm is off the {self.grid} nm manufacturing grid")
        return value

    def snap_up(self, value: int) -> int:
        return -(-value // self.grid) * self.grid


def available() -> list[str]:
    return sorted(path.stem for path in KIT_DIR.glob("*.toml"))


def load(name: str) -> Kit:
    path = KIT_DIR / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"unknown kit {name!r}; the kits are {', '.join(available())}")
    data = tomllib.loads(path.read_text())

    rules, rule_names = {}, {}
    for role, entry in data["rules"].items():
        value = entry["value"]
        if not isinstance(value, int):
            raise KitError(f"{path.name}: rule {role} must be an integer in nm")
        rules[role] = value
        rule_names[role] = entry["rule"]

    layers = {key: (pair[0], pair[1]) for key, pair in data["layers"].items()}
    return Kit(
        name=data["name"],
        pdk=data["pdk"],
        grid=data["grid"],
        layers=layers,
        rules=rules,
        rule_names=rule_names,
        devices=data.get("devices", {}),
        router=data.get("router", {}),
        netlist=data.get("netlist", {}),
        magic=data.get("magic", {}),
    )
