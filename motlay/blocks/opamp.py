from motlay.blocks.access import Part
from motlay.blocks.assembly import Block, Plan, assemble, single
from motlay.kit import Kit
from motlay.primitives import bank, capacitor_array, pair, resistor_array

NAME = "motlay_opamp"
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias"]
GAP_X = 9000          # between parts of a row, room for the escapes of the part on the right
GAP_Y = 12000         # between rows
MARGIN = 12000        # from the outermost part to the block ring
SUPPLY_WIDTH = 300
TAIL_UNITS = 24       # units of the tail device in the nfet bias bank


def parts(kit: Kit) -> dict[str, Part]:
    """The op-amp's primitives, each with the op-amp net of every port."""
    made = {}

    def add(primitive, nets, escape=("left", "right", "up", "down")):
        nets = {port: nets.get(port, port) for port in primitive.ports}
        made[primitive.name] = Part(primitive.name, primitive, nets, escape=escape)

    # INPUT PAIR AND SECOND STAGE
    add(pair(kit, "opamp_pair_in", "nfet", "crossquad", w=10000, l=1000, fingers=25, dummies=1),
        {"da": "a", "db": "b", "ga": "inp", "gb": "inn", "s": "tail"})
    add(pair(kit, "opamp_pair_out", "pfet", "abba", w=10000, l=250, fingers=12, dummies=1),
        {"da": "outp", "db": "outn", "ga": "a", "gb": "b", "s": "vdd"})

    # BIAS BANKS
    add(bank(kit, "opamp_bank_nfet_bias", "nfet", 4000, 4000, 1,
             [("MB0", "ibias", "ibias", 4), ("MBP", "ibias", "pb", 2), ("MT", "ibias", "tail", TAIL_UNITS),
              ("MCT", "ibias", "ctail", 8)]), {})
    add(bank(kit, "opamp_bank_pfet_bias", "pfet", 5000, 10000, 1,
             [("MPB", "pb", "pb", 2), ("M3", "pb", "a", 6), ("M4", "pb", "b", 6), ("MP7", "pb", "b7", 8)]), {})
    add(bank(kit, "opamp_bank_pfet_cmfb", "pfet", 2000, 4000, 1,
             [("MCD", "cmc", "cmc", 4), ("MCR", "cmr", "cmr", 4), ("M3C", "cmc", "a", 6), ("M4C", "cmc", "b", 6)]), {})
    add(bank(kit, "opamp_bank_nfet_sink", "nfet", 1000, 1000, 1,
             [("M7P", "g7p", "outp", 16), ("M7N", "g7n", "outn", 16), ("MB7", "b7", "b7", 2)]), {})

    # COMMON-MODE FEEDBACK AND START-UP
    add(pair(kit, "opamp_pair_cm", "nfet", "abba", w=2000, l=1000, fingers=1, dummies=1),
        {"da": "cmc", "db": "cmr", "ga": "cms", "gb": "vcm", "s": "ctail"})
    add(pair(kit, "opamp_pair_kick", "nfet", "abba", w=500, l=500, fingers=1, dummies=1),
        {"da": "a", "db": "b", "ga": "kick", "gb": "kick", "s": "vss"})
    add(single(kit, "opamp_start_up", "pfet", 1000, 4000, "pb", "kick"), {})
    add(single(kit, "opamp_start_down", "nfet", 420, 1000, "cms", "kick"), {})

    # RESISTORS
    add(resistor_array(kit, "opamp_res_bias", w=350, l=50000, segments=8, resistors=2, connection="series"),
        {"ap": "b7", "an": "g7p", "bp": "b7", "bn": "g7n"})
    add(resistor_array(kit, "opamp_res_sense", w=350, l=50000, segments=2, resistors=2, connection="series"),
        {"ap": "outp", "an": "cms", "bp": "outn", "bn": "cms"})
    add(resistor_array(kit, "opamp_res_zero", w=2850, l=46000, segments=2, resistors=2),
        {"ap": "a", "an": "za", "bp": "b", "bn": "zb"})

    # CAPACITORS
    add(capacitor_array(kit, "opamp_cap_miller", unit=19000, rows=2, columns=4),
        {"ta": "za", "ba": "outp", "tb": "zb", "bb": "outn"}, escape=("up", "down"))
    add(capacitor_array(kit, "opamp_cap_neutral", unit=11300, rows=2, columns=4),
        {"ta": "a", "ba": "inn", "tb": "b", "bb": "inp"}, escape=("up", "down"))
    add(capacitor_array(kit, "opamp_cap_couple", unit=4000, rows=4, columns=6),
        {"ta": "a", "ba": "g7p", "tb": "b", "bb": "g7n"}, escape=("up", "down"))
    add(capacitor_array(kit, "opamp_cap_sense", unit=4000, rows=2, columns=4),
        {"ta": "outp", "ba": "cms", "tb": "outn", "bb": "cms"}, escape=("up", "down"))
    return made


FLOORPLAN = [
    ["opamp_cap_miller"],
    ["opamp_res_zero", "opamp_cap_couple", "opamp_cap_neutral", "opamp_cap_sense", "opamp_res_sense",
     "opamp_res_bias"],
    ["opamp_bank_nfet_sink", "opamp_pair_out", "opamp_bank_pfet_cmfb", "opamp_start_up"],
    ["opamp_pair_in"],
    ["opamp_bank_nfet_bias", "opamp_pair_cm", "opamp_pair_kick", "opamp_start_down"],
    ["opamp_bank_pfet_bias"],
]


PLAN = Plan(NAME, PORTS, FLOORPLAN, GAP_X, GAP_Y, MARGIN, widths={"vdd": SUPPLY_WIDTH, "vss": SUPPLY_WIDTH},
            port_pairs=[("inn", "inp")])


def opamp(kit: Kit) -> Block:
    return assemble(kit, parts(kit), PLAN)


def dummy_lines(kit: Kit) -> list[str]:
    """The SPICE of every MOS dummy of the parts that is not shorted, on the op-amp's nets."""
    return part_dummy_lines(parts(kit), "opamp_")


def part_dummy_lines(made: dict[str, Part], prefix: str) -> list[str]:
    lines = []
    for part in made.values():
        dummies = [device for device in part.primitive.devices
                   if device.group == "dummy" and hasattr(device, "gate")]
        for index, device in enumerate(dummies, 1):
            nets = [part.nets.get(net, net) for net in (device.drain, device.gate, device.source, device.body)]
            if len(set(nets[:3])) == 1:
                continue
            short = part.name.removeprefix(prefix)
            lines.append(f"XD{index}_{short} {' '.join(nets)} {device.model} "
                         f"w={device.w / 1000:g} l={device.l / 1000:g}")
    return lines
