# sky130 primitives

The sign-off grid (motlay/grid.py) holds 27 cells: six ABBA pairs, three cross-quad pairs, four mirrors, five resistor arrays, three capacitor arrays and three rings of each kind. Each is drawn from the rule table in motlay/kits/sky130.toml and written with the SPICE netlist of what it drew. signoff/primitives_sky130.toml signs them off with parasitics "rc".

## Cross-quad pair

The upper row is the ABBA row of the one-row pair. The lower row is the same row mirrored in y with A and B exchanged, so it reads BAAB. Because the lower row is a mirror image, the buses of the two rows stack as a palindrome (db, da and s on either side of the middle, then the two rows, then the gate and rail buses), and the met1 columns that join each net between the rows nest inside each other on the left of the buses without crossing. The pins sit halfway along the columns, so both rows see the same wire from the pin.

## Resistor array

Segments of res_high_po at one of the five fixed widths are drawn in mirrored repeats (ABBA for two resistors, ABCCBA for three) with dummy segments at both ends, tied to vss at both heads. The dummies at each end of the row share one met1 plate at each head that runs onto the ring's met1. Separate straps would each be wider than 3 um at 5.73 um, and where two of them land 0.61 um apart on the 0.41 um met1 of the ring, Magic flags the ring between them as met1.3a (met1 within 0.28 um of large met1 must keep 0.28 um from other such met1). An ABAB order puts the two centroids one segment pitch apart (review finding R9), so the generator does not offer it. Each head is 2.08 um of poly past the resistor marker with 0.19 x 2.0 um contact slots. The shortest segment is 0.51 um, because Magic counts the body as 0.35 um plus the li overlap of both heads.

The segments of one resistor are joined in parallel by met2 buses, or chained in series with met1 links between neighbours and met2 tracks for the longer links. The top buses are stacked in letter order and the bottom ones in reverse, so the two straps of every segment add up to the same length. The bus width grows with the row, to about 20 squares of its own width and at most 2.8 um. With fixed 0.64 um buses the large array read 0.118 % at fast_cold, and a ladder model of the bus gave the same figure within 0.001 %.

The grid holds one array at each width of the kit table:

| cell | w | l | segments | resistors | dummies | connection |
|---|---|---|---|---|---|---|
| resistor_array_small | 0.35 um | 0.51 um | 2 | 2 | 1 | parallel |
| resistor_array_series | 0.69 um | 20 um | 4 | 2 | 1 | series |
| resistor_array_typical | 1.41 um | 10 um | 2 | 2 | 1 | parallel |
| resistor_array_large | 2.85 um | 20 um | 4 | 3 | 2 | parallel |
| resistor_array_wide | 5.73 um | 10.15 um | 4 | 3 | 2 | parallel |

## Capacitor array

Units of cap_mim_m3_1 are placed in a common-centroid pattern of two groups inside a ring of dummy units, whose plates are both tied to vss. Each unit's met4 top-plate strap comes down through via3 onto its own met3 island and then through via2 to met2, and the bottom plate goes through via2 to met2 directly. Turning the cell by 180 degrees about its centre exchanges A and B together with their wiring, and every layer is symmetric under that turn, so the extracted top-to-bottom coupling of the two groups is equal. Two groups need an even number of rows, and either a multiple of four columns or a multiple of four rows. With more than two groups the arrays draw legally but lose that symmetry (about 2 % ratio error for four groups of 1 um units), and the grid uses two.

## Rings

substrate_ring and nwell_ring draw a closed tap ring around an inner box of any size on the 5 nm grid, at least 0.63 um on each side (two implant enclosures and the implant spacing across the hole). Every row of contacts across a wide ring keeps the tap enclosure from both ring edges, and the contact rows of the left and right sides stop 100 nm short of the inner corners.

## Layout checks

`motlay check centroid` and `motlay check ring` read the GDS with klayout.db's LayoutToNetlist and never the generator's data. The centroid check ignores dummies (every terminal on one net, or a MOS gate on its rail), gathers the remaining devices by kind and by the set of nets on their terminals, and requires every two groups of one kind to have area-weighted centroids within one grid step (5 nm). The ring check requires every device to lie in the hole of a closed tap ring of its kind on its supply. `make` runs both on every cell of the grid.

## Results

Signoff run of 2026-12-23 on signoff/primitives_sky130.toml: DRC clean in the KLayout deck and Magic's full rules on all 27 cells, LVS matched on the 21 cells with devices, extraction on all 27, and both faults (ring_gap and ring_gap_all) caught. The six ring cells stand in signoff/pending because signoff's LVS refuses a schematic without a device. Both layout checks pass on all 27 cells with every centroid offset at 0.00 nm.

| row | limit | worst | where |
|---|---|---|---|
| mirror_ratio_error_pct | 0.5 % | 0.137 % | fast_cold |
| pair_offset_uv | 100 uV | 7.81 uV | slow_hot (pair_abba_pfet_large) |
| resistor_ratio_error_pct | 0.2 % | 0.195 % | fast_cold (resistor_array_wide) |
| capacitor_ratio_error_pct | 0.2 % | 2.6e-7 % | slow_hot |

Every resistor array reads its worst ratio error at fast_cold:

| cell | tt | slow_hot | fast_cold |
|---|---|---|---|
| resistor_array_small | 0.0145 % | 0.0128 % | 0.0165 % |
| resistor_array_series | 0.0255 % | 0.0215 % | 0.0302 % |
| resistor_array_typical | 0.0244 % | 0.0205 % | 0.0290 % |
| resistor_array_large | 0.0347 % | 0.0289 % | 0.0416 % |
| resistor_array_wide | 0.163 % | 0.136 % | 0.195 % |

The wide array leaves little margin to the 0.2 % limit, and the cause is the met2 buses. A rerun of that run's fast_cold resistor deck with the three currents printed gives 14.366, 14.352 and 14.338 mA for A, B and C at 1.98 V, about 138 Ohm per resistor (1.77 squares per segment, four in parallel). Each bus is fed from its left end and is capped at 2.8 um wide, so one segment pitch of bus is 2.12 squares, or 0.265 Ohm at Magic's 0.125 Ohm per square. With a quarter of the current in each segment, the bus adds sum(r_k (I_k/I)^2) to each resistor. Counted from the first segment, that is 3.375 pitches for A (segments 0, 5, 6, 11 of ABCCBAABCCBA), 3.625 for B (1, 4, 7, 10) and 3.875 for C (2, 3, 8, 9). The half pitch between A and C on the top and the bottom bus is 0.265 Ohm, or 0.19 % of 138 Ohm, against 0.195 % from the extracted cell. A bus of lower resistance would take this down, and none is drawn yet.

The bench figures are checked against stand-in netlists with ideal elements of known ratio (tests/test_resistor.py, tests/test_capacitor.py), and the pair bench against a gate offset planted in the extracted netlist (tests/test_benches.py).
