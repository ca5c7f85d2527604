import re
from dataclasses import dataclass, field

from motlay.kit import Kit

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text: str) -> float:
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2)] if match.group(2) else value


@dataclass
class Group:
    model: str
    nets: list[str]
    params: dict[str, str]
    junctions: list[dict[str, float]] = field(default_factory=list)


@dataclass
class Merged:
    text: str
    devices_in: int
    devices_out: int
    capacitors_in: int
    capacitors_out: int


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("the netlist begins with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def merge(kit: Kit, text: str) -> Merged:
    """Parallel copies of a device become one line, and capacitors between two nets one capacitor.

    Extraction writes every finger of a device on its own line, which makes the netlist
    several times slower to simulate than the schematic. Fingers of one model that the kit
    lets merge, of one size and on the same nets (drain and source in either order) are
    written once with m = n and the kit's mismatch multiplier = n. Junction areas and
    perimeters are averaged, so their sums stay as drawn.
    """
    mos_models = {kit.device(kind)["model"] for kind in kit.mos_kinds()}
    mergeable = set(kit.netlist.get("merged", []))
    multiplier = kit.netlist.get("mismatch_multiplier")
    head: list[str] = []
    tail: list[str] = []
    groups: dict[tuple, Group] = {}
    capacitors: dict[tuple[str, str], float] = {}
    wires: list[str] = []
    devices_in = capacitors_in = 0
    subckt = None
    ended = False

    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first.startswith("*"):
            (head if subckt is None else tail).append(line)
        elif first == ".subckt":
            if subckt is not None:
                raise NetlistError("the netlist holds more than one subcircuit")
            subckt = line
        elif first == ".ends":
            if subckt is None or ended:
                raise NetlistError(".ends without its .subckt")
            ended = True
        elif subckt is None or ended:
            raise NetlistError(f"a line outside the subcircuit: {line}")
        elif first.startswith("x"):
            devices_in += 1
            key, group, junction = device(line, words, mos_models)
            if group.model not in mergeable:
                key = (len(groups),) + key
            groups.setdefault(key, group).junctions.append(junction)
        elif first.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"a capacitor needs two nets and a value: {line}")
            capacitors_in += 1
            pair = tuple(sorted(words[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + number(words[3])
        elif first.startswith("r"):
            wires.append(line)
        else:
            raise NetlistError(f"an element that cannot be merged: {line}")

    if subckt is None or not ended:
        raise NetlistError("the netlist holds no complete subcircuit")
    if devices_in == 0:
        raise NetlistError("the subcircuit holds no device")

    body = [subckt]
    for index, group in enumerate(groups.values()):
        params = dict(group.params)
        count = len(group.junctions)
        for name in JUNCTION:
            if name in params:
                params[name] = f"{sum(j[name] for j in group.junctions) / count:.6g}"
        words = [f"X{index}", *group.nets, group.model]
        words += [f"{name}={value}" for name, value in params.items()]
        if count > 1:
            if multiplier:
                words.append(f"{multiplier}={count}")
            words.append(f"m={count}")
        body.append(" ".join(words))
    for index, ((a, b), value) in enumerate(capacitors.items()):
        body.append(f"C{index} {a} {b} {value:.6g}")
    body += wires
    body.append(".ends")
    note = "* parallel devices and capacitors merged by motlay.netlist"
    return Merged("\n".join(head + [note] + body + tail) + "\n",
                  devices_in, len(groups), capacitors_in, len(capacitors))


def device(line: str, words: list[str], mos_models: set[str]):
    params = {}
    nets = []
    for word in words[1:]:
        if "=" in word:
            name, _, value = word.partition("=")
            if not name or not value:
                raise NetlistError(f"a parameter without a value: {line}")
            params[name.lower()] = value
        elif params:
            raise NetlistError(f"a net after the parameters: {line}")
        else:
            nets.append(word)
    if len(nets) < 2:
        raise NetlistError(f"a device line needs nets and a model: {line}")
    model = nets.pop()
    if "m" in params or "mult" in params:
        raise NetlistError(f"the device is multiplied already: {line}")
    for value in params.values():
        number(value)

    junction = {}
    if model in mos_models:
        if len(nets) != 4:
            raise NetlistError(f"a transistor needs four nets: {line}")
        missing = [name for name in JUNCTION if name not in params]
        if missing:
            raise NetlistError(f"a transistor without {', '.join(missing)}: {line}")
        drain, gate, source, body = nets
        junction = {name: number(params.pop(name)) for name in JUNCTION}
        if source < drain:
            drain, source = source, drain
            junction = {"ad": junction["as"], "pd": junction["ps"],
                        "as": junction["ad"], "ps": junction["pd"]}
        nets = [drain, gate, source, body]
        params = {**{name: "0" for name in JUNCTION}, **params}
    key = (model, tuple(nets), tuple(sorted(params.items())))
    return key, Group(model, nets, params), junction
