from motlay.blocks import opamp
from motlay.blocks.access import Part
from motlay.blocks.assembly import Block, Plan, assemble, single
from motlay.kit import Kit
from motlay.primitives import bank, capacitor_array, pair, resistor_array, resistor_crossquad, resistor_string
from motlay.primitives.base import Primitive, mos_row_primitive

NAME = "motlay_integrator"
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "sump", "sumn", "vcm", "ibias", "up", "dn", "rz", "dacp", "dacn"]
GAP_X = 9000
GAP_Y = 12000
MARGIN = 12000
SUPPLY_WIDTH = 400
UNIT_W, UNIT_L = 1410, 24850      # the one resistor unit of R_in, the reference and the degeneration


def device_row(kit: Kit, name: str, kind: str, w: int, l: int, islands: list[list[tuple]],
               dummies: int = 1) -> Primitive:
    """One MOS row of islands of (device, gate, source, drain, fingers) units, with a bus for every net."""
    rail = kit.device(kind)["body"]
    counts: dict[str, int] = {}
    drawn = []
    for island in islands:
        units = []
        for device, gate, source, drain, fingers in island:
            counts[device] = counts.get(device, 0) + 1
            units.append((f"{device}{counts[device]}", gate, source, drain, device, fingers))
        drawn.append(units)
    sources = [unit[2] for island in drawn for unit in island]
    drains = [unit[3] for island in drawn for unit in island]
    gates = [unit[1] for island in drawn for unit in island]
    bottom = list(dict.fromkeys(sources + drains))
    top = list(dict.fromkeys(gates)) + ([rail] if dummies and rail not in bottom else [])
    ports = list(dict.fromkeys(bottom + top + [rail]))
    joined = tuple(net for net in top if net in bottom and net != rail)
    return mos_row_primitive(kit, name, kind, w, l, 1, drawn, dummies, bottom=bottom, top=top, ports=ports,
                             joined=joined)


def switch(kit: Kit, name: str, kind: str, w: int, l: int, fingers: int) -> Primitive:
    """One steering switch, drain d, gate g and source s."""
    return device_row(kit, name, kind, w, l, [[("M", "g", "s", "d", fingers)]])


def parts(kit: Kit) -> dict[str, Part]:
    made = {}

    def add(primitive, nets, name=None, mirror=False, escape=("left", "right", "up", "down")):
        name = name or primitive.name
        nets = {port: nets.get(port, port) for port in primitive.ports}
        made[name] = Part(name, primitive, nets, escape=escape, mirror=mirror)

    # OP-AMP
    # Drawn mirrored, so that its outputs face the plates of the capacitor array that they drive
    # and the two output nets route as mirror images.
    made["integrator_opamp"] = Part("integrator_opamp", opamp.opamp(kit),
                                    {port: {"inp": "sump", "inn": "sumn"}.get(port, port) for port in opamp.PORTS},
                                    mirror=True)

    # INTEGRATING CAPACITORS AND INPUT RESISTORS
    add(capacitor_array(kit, "integrator_cap", unit=30250, rows=4, columns=8),
        {"ta": "sump", "ba": "outn", "tb": "sumn", "bb": "outp"}, escape=("down", "up"))
    add(resistor_crossquad(kit, "integrator_res_in", UNIT_W, UNIT_L),
        {"ap": "inn", "an": "sumn", "bp": "inp", "bn": "sump"})

    # STEERING SWITCHES
    # Both banks steer through PMOS switches on the inverted drives, so the switch that is on
    # has its gate on vss and no supply ripple reaches its channel.
    sink = switch(kit, "integrator_switch_s", "pfet_lvt", 8000, 350, 4)
    add(sink, {"d": "sump", "g": "upb", "s": "dnd"}, name="integrator_switch_su")
    add(sink, {"d": "vcm", "g": "rzb", "s": "dnd"}, name="integrator_switch_sz")
    add(sink, {"d": "sumn", "g": "dnb", "s": "dnd"}, name="integrator_switch_sd", mirror=True)
    source = switch(kit, "integrator_switch_p", "pfet_lvt", 8000, 350, 1)
    add(source, {"d": "sump", "g": "dnb", "s": "dpd"}, name="integrator_switch_pd")
    add(source, {"d": "vcm", "g": "rzb", "s": "dpd"}, name="integrator_switch_pz")
    add(source, {"d": "sumn", "g": "upb", "s": "dpd"}, name="integrator_switch_pu", mirror=True)

    # DAC SOURCE AND SINK
    # The reference devices sit in the middle of the rows of the DAC device that they set,
    # split so that every device of a row has its centroid on the row centre.
    rows = device_row(kit, "integrator_dac_p", "pfet", 10000, 5000, [
        [("MDP", "dacp", "dps", "dpc", 2)] * 10, [("MPA", "pd", "pas", "rs", 2)], [("MPB", "pd", "pbs", "nd", 2)],
        [("MPD", "pd", "pds", "pd", 2)] * 2, [("MPB", "pd", "pbs", "nd", 2)], [("MPA", "pd", "pas", "rs", 2)],
        [("MDP", "dacp", "dps", "dpc", 2)] * 10])
    for k in range(2):
        add(rows, {}, name=f"integrator_dac_p{k + 1}")
    add(device_row(kit, "integrator_dac_cascode", "pfet", 10000, 250, [[("MDC", "dacp", "dpc", "dpd", 2)] * 10]), {})
    rows = device_row(kit, "integrator_dac_n", "nfet", 10000, 10000, [
        [("MDN", "dacn", "dns", "dnd", 2)] * 5, [("MND", "nd", "nds", "nd", 2)], [("MDN", "dacn", "dns", "dnd", 2)] * 5])
    for k in range(2):
        add(rows, {}, name=f"integrator_dac_n{k + 1}")

    # REFERENCE
    add(resistor_string(kit, "integrator_res_ref", UNIT_W, UNIT_L,
                        [("A", 36), ("B", 20), ("C", 10), ("D", 10), ("E", 10), ("F", 2), ("G", 1)]),
        {"ap": "rs", "an": "vss", "bp": "nds", "bn": "vss", "cp": "vdd", "cn": "pds", "dp": "vdd", "dn": "pas",
         "ep": "vdd", "en": "pbs", "fp": "dns", "fn": "vss", "gp": "vdd", "gn": "dps"})
    add(resistor_array(kit, "integrator_res_filter", w=350, l=50000, segments=4, resistors=2, connection="series"),
        {"ap": "pd", "an": "dacp", "bp": "nd", "bn": "dacn"})
    add(capacitor_array(kit, "integrator_cap_miller", unit=14140, rows=2, columns=4),
        {"ta": "og", "ba": "pd", "tb": "og", "bb": "pd"}, escape=("up", "down"))
    add(pair(kit, "integrator_ref_pair", "nfet", "abba", w=2000, l=4000, fingers=1, dummies=1),
        {"da": "od", "db": "og", "ga": "vcm", "gb": "rs", "s": "otail"})
    add(bank(kit, "integrator_ref_load", "pfet", 2000, 4000, 1, [("MOC", "od", "od", 2), ("MOD", "od", "og", 2)]), {})
    add(bank(kit, "integrator_ref_sink", "nfet", 4000, 4000, 1, [("MR", "og", "pd", 8)]), {})
    add(single(kit, "integrator_ref_tail", "nfet", 1000, 4000, "ibias", "otail"), {})

    # SWITCH DRIVERS
    add(bank(kit, "integrator_driver_p", "pfet", 1000, 150, 1,
             [("IUP", "up", "upb", 2), ("IDP", "dn", "dnb", 2), ("IZP", "rz", "rzb", 2)]), {})
    add(bank(kit, "integrator_driver_n", "nfet", 500, 150, 1,
             [("IUN", "up", "upb", 2), ("IDN", "dn", "dnb", 2), ("IZN", "rz", "rzb", 2)]), {})
    return made


FLOORPLAN = [
    ["integrator_opamp"],
    ["integrator_cap"],
    ["integrator_res_in"],
    ["integrator_switch_su", "integrator_switch_sz", "integrator_switch_sd"],
    ["integrator_driver_n", "integrator_driver_p"],
    ["integrator_switch_pd", "integrator_switch_pz", "integrator_switch_pu"],
    ["integrator_dac_cascode"],
    ["integrator_dac_p1"],
    ["integrator_dac_p2"],
    ["integrator_dac_n1"],
    ["integrator_dac_n2"],
    ["integrator_res_filter", "integrator_res_ref", "integrator_cap_miller"],
    ["integrator_ref_tail", "integrator_ref_pair", "integrator_ref_load", "integrator_ref_sink"],
]

PLAN = Plan(
    NAME, PORTS, FLOORPLAN, GAP_X, GAP_Y, MARGIN,
    widths={"vdd": SUPPLY_WIDTH, "vss": SUPPLY_WIDTH},
    pairs=[("sump", "sumn"), ("outp", "outn"), ("inp", "inn")],
    mirrored=[(("integrator_cap", "ta"), ("integrator_cap", "tb")),
              (("integrator_cap", "ba"), ("integrator_cap", "bb")),
              (("integrator_res_in", "ap"), ("integrator_res_in", "bp")),
              (("integrator_res_in", "an"), ("integrator_res_in", "bn")),
              (("integrator_switch_su", "d"), ("integrator_switch_sd", "d")),
              (("integrator_switch_pd", "d"), ("integrator_switch_pu", "d"))],
    keepouts=["integrator_opamp", "integrator_res_in", "integrator_res_ref", "integrator_res_filter"],
    max_ripups=60,
)


def integrator(kit: Kit) -> Block:
    return assemble(kit, parts(kit), PLAN)


def dummy_lines(kit: Kit) -> list[str]:
    """The SPICE of every MOS dummy of the integrator's own parts that is not shorted."""
    made = {name: part for name, part in parts(kit).items() if not isinstance(part.primitive, Block)}
    return opamp.part_dummy_lines(made, "integrator_")
