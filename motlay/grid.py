"""The sign-off grid of primitives, one list for each kit."""

GRID = {
    "sky130": [
        # ABBA PAIRS
        {"cell": "pair_abba_nfet_small", "primitive": "pair", "kind": "nfet", "w": 420, "l": 150, "fingers": 1, "dummies": 1},
        {"cell": "pair_abba_nfet_typical", "primitive": "pair", "kind": "nfet", "w": 4000, "l": 1000, "fingers": 2, "dummies": 1},
        {"cell": "pair_abba_nfet_large", "primitive": "pair", "kind": "nfet", "w": 2000, "l": 500, "fingers": 8, "dummies": 2},
        {"cell": "pair_abba_pfet_small", "primitive": "pair", "kind": "pfet", "w": 420, "l": 150, "fingers": 1, "dummies": 1},
        {"cell": "pair_abba_pfet_typical", "primitive": "pair", "kind": "pfet", "w": 4000, "l": 1000, "fingers": 2, "dummies": 1},
        {"cell": "pair_abba_pfet_large", "primitive": "pair", "kind": "pfet", "w": 2000, "l": 500, "fingers": 8, "dummies": 2},

        # CROSS-QUAD PAIRS
        {"cell": "pair_crossquad_nfet_small", "primitive": "pair", "style": "crossquad", "kind": "nfet", "w": 420, "l": 150, "fingers": 1, "dummies": 1},
        {"cell": "pair_crossquad_nfet_typical", "primitive": "pair", "style": "crossquad", "kind": "nfet", "w": 4000, "l": 1000, "fingers": 2, "dummies": 1},
        {"cell": "pair_crossquad_pfet_large", "primitive": "pair", "style": "crossquad", "kind": "pfet", "w": 2000, "l": 500, "fingers": 8, "dummies": 2},

        # MIRRORS
        {"cell": "mirror_nfet_1to1", "primitive": "mirror", "kind": "nfet", "ratio": 1, "w": 2000, "l": 1000, "fingers": 2, "dummies": 1},
        {"cell": "mirror_pfet_1to4", "primitive": "mirror", "kind": "pfet", "ratio": 4, "w": 2000, "l": 1000, "fingers": 2, "dummies": 1},
        {"cell": "mirror_nfet_1to8", "primitive": "mirror", "kind": "nfet", "ratio": 8, "w": 1000, "l": 500, "fingers": 1, "dummies": 2},
        {"cell": "mirror_pfet_1to8", "primitive": "mirror", "kind": "pfet", "ratio": 8, "w": 420, "l": 150, "fingers": 1, "dummies": 1},

        # RESISTOR ARRAYS
        {"cell": "resistor_array_small", "primitive": "resistor_array", "w": 350, "l": 510, "segments": 2, "resistors": 2, "dummies": 1},
        {"cell": "resistor_array_typical", "primitive": "resistor_array", "w": 1410, "l": 10000, "segments": 2, "resistors": 2, "dummies": 1},
        {"cell": "resistor_array_large", "primitive": "resistor_array", "w": 2850, "l": 20000, "segments": 4, "resistors": 3, "dummies": 2},
        {"cell": "resistor_array_wide", "primitive": "resistor_array", "w": 5730, "l": 10150, "segments": 4, "resistors": 3, "dummies": 2},
        {"cell": "resistor_array_series", "primitive": "resistor_array", "w": 690, "l": 20000, "segments": 4, "resistors": 2, "dummies": 1, "connection": "series"},

        # CAPACITOR ARRAYS
        {"cell": "capacitor_array_small", "primitive": "capacitor_array", "unit": 1000, "rows": 2, "columns": 4, "groups": 2},
        {"cell": "capacitor_array_typical", "primitive": "capacitor_array", "unit": 5000, "rows": 4, "columns": 4, "groups": 2},
        {"cell": "capacitor_array_large", "primitive": "capacitor_array", "unit": 10000, "rows": 6, "columns": 8, "groups": 2},

        # RINGS
        {"cell": "substrate_ring_small", "primitive": "substrate_ring", "width": 630, "height": 630},
        {"cell": "substrate_ring_typical", "primitive": "substrate_ring", "width": 10000, "height": 8000},
        {"cell": "substrate_ring_large", "primitive": "substrate_ring", "width": 40000, "height": 12000, "ring": 1000},
        {"cell": "nwell_ring_small", "primitive": "nwell_ring", "width": 630, "height": 630},
        {"cell": "nwell_ring_typical", "primitive": "nwell_ring", "width": 10000, "height": 8000},
        {"cell": "nwell_ring_large", "primitive": "nwell_ring", "width": 40000, "height": 12000, "ring": 1000},
    ],
}


def build_cell(kit, entry: dict):
    from motlay import primitives

    params = {key: value for key, value in entry.items() if key not in ("cell", "primitive")}
    maker = getattr(primitives, entry["primitive"])
    return maker(kit, entry["cell"], **params)
