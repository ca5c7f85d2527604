from dataclasses import dataclass
from pathlib import Path

from records import RecordError

# ngspice's show cuts each device name to this many characters.
NAME_WIDTH = 21


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.lower().splitlines():
        if raw.startswith("+"):
            if not lines:
                raise RecordError("the netlist begins with a continuation line")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subcircuits(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Ports and instance lines of every subcircuit in a netlist."""
    found: dict[str, tuple[list[str], list[list[str]]]] = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if current is not None:
                raise RecordError(f"subcircuit {current} has no .ends")
            if len(words) < 2:
                raise RecordError("a .subckt line without a name")
            current = words[1]
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise RecordError(".ends without its .subckt")
            current = None
        elif current is not None and words[0].startswith("x"):
            found[current][1].append(words)
    if current is not None:
        raise RecordError(f"subcircuit {current} has no .ends")
    return found


def flatten(text: str, top: str, instance: str, models: set[str]) -> list[Transistor]:
    """Every transistor under one instance of a subcircuit, with the nets named as in that subcircuit.

    A net inside a lower instance takes the instance's name in front (xoa_tail), as extraction
    names it. The kit's subcircuits hold their device as 'M' followed by the model name.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise RecordError(f"the netlist holds no subcircuit {top}")
    found: list[Transistor] = []

    def walk(cell: str, path: list[str], nets: dict[str, str], prefix: str) -> None:
        for words in cells[cell][1]:
            terminals = []
            for word in words[1:]:
                if "=" in word or word == "params:":
                    break
                terminals.append(word)
            if len(terminals) < 2:
                raise RecordError(f"an instance without nets: {' '.join(words)}")
            model = terminals.pop()
            mapped = [nets.get(net, net if net == "0" else prefix + net) for net in terminals]
            if model in models:
                if len(mapped) != 4:
                    raise RecordError(f"a transistor without four nets: {' '.join(words)}")
                name = ".".join(["m", *path, words[0], "m" + model])
                found.append(Transistor(name, model, *mapped))
            elif model in cells:
                ports = cells[model][0]
                if len(ports) != len(mapped):
                    raise RecordError(f"{words[0]} gives {len(mapped)} nets to {model}, which has {len(ports)} ports")
                walk(model, path + [words[0]], dict(zip(ports, mapped)), prefix + words[0] + "_")

    ports = cells[top][0]
    walk(top, [instance.lower()], {port: port for port in ports}, "")
    return found


def shown(path: Path, parameters: list[str]) -> dict[str, dict[str, float]]:
    """The values that ngspice's show wrote for each device, by the name as shown."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    values: dict[str, dict[str, float]] = {}
    names: list[str] = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
            for name in names:
                values.setdefault(name, {})
        elif words[0] in parameters:
            if len(words) != len(names) + 1:
                raise RecordError(f"{path}: a row of {words[0]} does not match its devices")
            for name, text in zip(names, words[1:]):
                try:
                    values[name][words[0]] = float(text)
                except ValueError:
                    raise RecordError(f"{path}: {words[0]} of {name} reads {text!r}") from None
    if not values:
        raise RecordError(f"{path} lists no device")
    return values


def total(transistors: list[Transistor], values: dict[str, dict[str, float]], parameter: str,
          polarity: str, gates: set[str], terminal: str) -> float:
    """The sum of one parameter over every transistor of a polarity with one of these gates and a
    drain or source on this net. Shorted dummies, whose drain is their source, are left out."""
    matched = [t for t in transistors
               if polarity in t.model and t.gate in gates and terminal in (t.drain, t.source)
               and t.drain != t.source]
    if not matched:
        raise RecordError(f"no {polarity} transistor with its gate on {' or '.join(sorted(gates))} "
                          f"and a terminal on {terminal}")
    cut = {}
    for transistor in transistors:
        cut.setdefault(transistor.name[:NAME_WIDTH], []).append(transistor)
    value = 0.0
    for transistor in matched:
        key = transistor.name[:NAME_WIDTH]
        if len(cut[key]) > 1:
            raise RecordError(f"{transistor.name} cannot be told apart in the show table from "
                              f"{cut[key][1 if cut[key][0] is transistor else 0].name}")
        if key not in values or parameter not in values[key]:
            raise RecordError(f"the show table holds no {parameter} of {transistor.name}")
        value += values[key][parameter]
    return value
