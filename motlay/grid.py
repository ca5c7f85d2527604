"""The sign-off grid of primitives, one list for each kit."""

GRID = {
    "sky130": [
        {"cell": "pair_abba_nfet_small", "primitive": "pair", "kind": "nfet", "w": 420, "l": 150, "fingers": 1, "dummies": 1},
        {"cell": "pair_abba_nfet_typical", "primitive": "pair", "kind": "nfet", "w": 4000, "l": 1000, "fingers": 2, "dummies": 1},
        {"cell": "pair_abba_nfet_large", "primitive": "pair", "kind": "nfet", "w": 2000, "l": 500, "fingers": 8, "dummies": 2},
        {"cell": "pair_abba_pfet_small", "primitive": "pair", "kind": "pfet", "w": 420, "l": 150, "fingers": 1, "dummies": 1},
        {"cell": "pair_abba_pfet_typical", "primitive": "pair", "kind": "pfet", "w": 4000, "l": 1000, "fingers": 2, "dummies": 1},
        {"cell": "pair_abba_pfet_large", "primitive": "pair", "kind": "pfet", "w": 2000, "l": 500, "fingers": 8, "dummies": 2},
        {"cell": "mirror_nfet_1to1", "primitive": "mirror", "kind": "nfet", "ratio": 1, "w": 2000, "l": 1000, "fingers": 2, "dummies": 1},
        {"cell": "mirror_pfet_1to4", "primitive": "mirror", "kind": "pfet", "ratio": 4, "w": 2000, "l": 1000, "fingers": 2, "dummies": 1},
        {"cell": "mirror_nfet_1to8", "primitive": "mirror", "kind": "nfet", "ratio": 8, "w": 1000, "l": 500, "fingers": 1, "dummies": 2},
        {"cell": "mirror_pfet_1to8", "primitive": "mirror", "kind": "pfet", "ratio": 8, "w": 420, "l": 150, "fingers": 1, "dummies": 1},
    ],
}


def build_cell(kit, entry: dict):
    from motlay.primitives import mirror, pair

    params = {key: value for key, value in entry.items() if key not in ("cell", "primitive")}
    maker = {"pair": pair, "mirror": mirror}[entry["primitive"]]
    return maker(kit, entry["cell"], **params)
