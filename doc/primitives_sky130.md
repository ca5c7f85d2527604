# sky130 primitives

The sign-off grid (motlay/grid.py) holds 25 cells: six ABBA pairs, three cross-quad pairs, four mirrors, three resistor arrays, three capacitor arrays and three rings of each kind. Each is drawn from the rule table in motlay/kits/sky130.toml and written with the SPICE netlist of what it drew. signoff/primitives_sky130.toml signs them off with parasitics "rc".

## Cross-quad pair

The upper row is the ABBA row of the one-row pair. The lower row is the same row mirrored in y with A and B exchanged, so it reads BAAB. Because the lower row is a mirror image, the buses of the two rows stack as a palindrome (db, da and s on either side of the middle, then the two rows, then the gate and rail buses), and the met1 columns that join each net between the rows nest inside each other on the left of the buses without crossing. The pins sit halfway along the columns, so both rows see the same wire from the pin.

## Resistor array

Segments of res_high_po at one of the five fixed widths are drawn in mirrored repeats (ABBA for two resistors, ABCCBA for three) with dummy segments at both ends, tied to vss at both heads. An ABAB order puts the two centroids one segment pitch apart (review finding R9), so the generator does not offer it. Each head is 2.08 um of poly past the resistor marker with 0.19 x 2.0 um contact slots. The shortest segment is 0.51 um, because Magic counts the body as 0.35 um plus the li overlap of both heads.

The segments of one resistor are joined in parallel by met2 buses. The top buses are stacked in letter order and the bottom ones in reverse, so the two straps of every segment add up to the same length. The bus width grows with the row, to about 20 squares of its own width and at most 2.8 um. With fixed 0.64 um buses the large array read 0.118 % at fast_cold, and a ladder model of the bus gave the same figure within 0.001 %.

## Capacitor array

Units of cap_mim_m3_1 are placed in a common-centroid pattern of two groups inside a ring of dummy units, whose plates are both tied to vss. Each unit's met4 top-plate strap comes down through via3 onto its own met3 island and then through via2 to met2, and the bottom plate goes through via2 to met2 directly. Turning the cell by 180 degrees about its centre exchanges A and B together with their wiring, and every layer is symmetric under that turn, so the extracted top-to-bottom coupling of the two groups is equal. Two groups need an even number of rows, and either a multiple of four columns or a multiple of four rows. With more than two groups the arrays draw legally but lose that symmetry (about 2 % ratio error for four groups of 1 um units), and the grid uses two.

## Rings

substrate_ring and nwell_ring draw a closed tap ring around an inner box of any size on the 5 nm grid, at least 0.63 um on each side (two implant enclosures and the implant spacing across the hole). Every row of contacts across a wide ring keeps the tap enclosure from both ring edges, and the contact rows of the left and right sides stop 100 nm short of the inner corners.

## Layout checks

`motlay check centroid` and `motlay check ring` read the GDS with klayout.db's LayoutToNetlist and never the generator's data. The centroid check ignores dummies (every terminal on one net, or a MOS gate on its rail), gathers the remaining devices by kind and by the set of nets on their terminals, and requires every two groups of one kind to have area-weighted centroids within one grid step (5 nm). The ring check requires every device to lie in the hole of a closed tap ring of its kind on its supply. `make` runs both on every cell of the grid.

## Results

Signoff run of 2026-12-23 on signoff/primitives_sky130.toml: DRC clean in the KLayout deck and Magic's full rules on all 25 cells, LVS matched on the 19 cells with devices, extraction on all 25, and the fault ring_gap caught. The six ring cells stand in signoff/pending because signoff's LVS refuses a schematic without a device. Both layout checks pass on all 25 cells with every centroid offset at 0.00 nm.

| row | limit | worst | where |
|---|---|---|---|
| mirror_ratio_error_pct | 0.5 % | 0.137 % | fast_cold |
| pair_offset_uv | 100 uV | 7.81 uV | slow_hot (pair_abba_pfet_large) |
| resistor_ratio_error_pct | 0.2 % | 0.0416 % | fast_cold (resistor_array_large) |
| capacitor_ratio_error_pct | 0.2 % | 2.6e-7 % | slow_hot |

The bench figures are checked against stand-in netlists with ideal elements of known ratio (tests/test_resistor.py, tests/test_capacitor.py), and the pair bench against a gate offset planted in the extracted netlist (tests/test_benches.py).
