# motlay

motlay draws common-centroid analog primitives for sky130A and IHP SG13G2 from Python on klayout.db. Every primitive is one generator that reads the kit's rule and layer table and writes a GDS cell together with the SPICE netlist of what it drew. The netlist comes from the same parameters as the drawing and is never extracted from it. The primitives are placed and wired into the first integrator of a mixed continuous-time/switched-capacitor delta-sigma modulator.

Drawn so far on sky130A:

| primitive | pattern |
|---|---|
| `pair(kit, name, kind, style, w, l, fingers, dummies)` | `abba`: ABBA in one row, drawn as two diffusion islands (AB and BA) that share the source inside each island. `crossquad`: ABBA over BAAB, the lower row the upper one mirrored with A and B exchanged |
| `mirror(kit, name, kind, ratio, w, l, fingers, dummies)` | 1:ratio, two reference units in the middle of 2*ratio output units, the reference and each output half on an island of its own |
| `resistor_array(kit, name, w, l, segments, resistors, dummies)` | res_high_po segments at one of the kit's fixed widths in mirrored repeats (ABBA, ABCCBA), dummy segments at both ends, the segments of each resistor in parallel on met2 buses |
| `capacitor_array(kit, name, unit, rows, columns, groups)` | cap_mim_m3_1 units in common centroid inside a ring of dummy units, both plates brought down to met2 |
| `substrate_ring(kit, name, width, height, ring)`, `nwell_ring(...)` | a closed p+ tap ring tied to vss, or n+ tap ring in n-well tied to vdd, around an inner box of any size on grid |

Every island ends in dummy gates tied off to the rail. Islands are arranged so that the two halves of a pair, or the reference and output units of a mirror, see the same mix of end and inner source regions, because with diffusion contacts of 185 Ohm (n+) and 585 Ohm (p+) each the source resistance otherwise gives tens to hundreds of uV of offset. The current-carrying bus (the pair's source, the mirror's rail) is drawn wider than the others. NMOS cells, resistors and capacitors sit in a p+ substrate ring tied to vss and PMOS cells in an n+ n-well ring tied to vdd. Lengths are integers in nm, and a size below a rule minimum or off the 5 nm grid raises ValueError naming the rule. motlay/grid.py lists the sign-off grid, three or more points of each primitive.

Two layout checks of our own read the GDS through klayout.db's LayoutToNetlist:

    motlay check centroid build/sky130/gds/CELL.gds --kit sky130
    motlay check ring build/sky130/gds/CELL.gds --kit sky130

The centroid check gathers the devices that are not dummies by the nets on their terminals and requires the area-weighted centroids of every two groups of one device kind (gate, resistor body or MiM plate) to lie within one 5 nm grid step. The ring check reads every merged piece of p+ tap outside n-well and n+ tap inside n-well, and requires four things:

- every closed ring (a piece of tap with a hole) is on its supply, vss for the substrate ring and vdd for the n-well ring;
- every ring is closed, so no piece of tap wraps a device on three sides without closing round it (a ring with one side left out, or with a gap as narrow as one 5 nm grid step);
- the block sits in one closed ring, whose hole holds every device and every other piece of tap of the cell;
- every device lies in the hole of a closed ring of its kind on its supply.

A piece of tap wraps a device when the device lies in a part of the piece's bounding box, outside the piece, that reaches the box edge on one side only. A straight tap strip leaves no such part, and an L- or T-shaped well tie leaves only corners that reach two sides, so strips and ties that are not rings pass. A ring with two neighbouring sides left out is an L and is not taken for an open ring. Its devices then fail only where no other closed ring of their kind holds them. Both checks exit 1 on a miss, a missing or unreadable GDS.

A third check runs Magic's antenna rules (the kit's Magic tech file) on a flattened cell:

    motlay check antenna build/sky130/gds/CELL.gds --kit sky130

motlay/checks/antenna.tcl reads the GDS, extracts it and runs antennacheck in debug mode, because without it Magic prints nothing about a violation. It reads every line that Magic prints and stops with exit 2 on one it does not understand, and the command exits 1 on a violation or on a check that cannot run (a missing file or cell, an unreadable GDS, a layout without transistors). `make` runs it on the op-amp and the integrator.

The first block is the sky130 integrator: cells/sky130/motlay_opamp.spice and cells/sky130/motlay_integrator.spice, hand-written with the kit's devices. Its benches in benches/ (loop, integrator, jitter and hd3) are plain ngspice decks that print "name = value", and the design note doc/integrator_sky130.md gives the sizing, the operating points, the noise budget and every row's worst figure.

The op-amp has a layout. motlay/blocks/opamp.py places its primitives, brings their ports up to met3 and wires them with the router, and `motlay build --kit sky130 motlay_opamp` writes build/sky130/gds/motlay_opamp.gds. The router (motlay/route.py) is a grid-based A* router on met3 and met4 with preferred directions, via and wrong-way costs, mirrored differential pairs, a per-net width table and rip-up and reroute bounded by a count. A net that does not route raises an error that names it. It takes keep-outs, areas that no wire crosses, which the integrator sets over every resistor body.

The integrator has a layout too. motlay/blocks/integrator.py lists its parts and floorplan, and motlay/blocks/assembly.py, which both blocks call, places the rows, draws the block ring, brings the ports out and routes. The op-amp block goes into the integrator whole, mirrored, as one part. `motlay build --kit sky130 motlay_integrator` writes build/sky130/gds/motlay_integrator.gds, and `make` runs both layout checks on it with the other cells. The kit table holds the low-Vt devices nfet_lvt and pfet_lvt (with the lvtn implant) for the DAC switches, and `python doc/area.py --kit sky130 BLOCK` prints a block's area table.

## Set-up

    make         # creates .venv when missing, builds every GDS and netlist into build/, runs both layout checks on them and writes the integrator's merged extracted netlist
    make test    # runs pytest in the same environment, on every core (pytest-xdist)

The kits are read from `$PDK_ROOT` (sky130A, and ihp-sg13g2 once that kit table exists). The flow uses ngspice 45, Magic 8.3, netgen and KLayout, which must be on PATH.

## Sign-off

Sign-off is the `signoff` command, a tool this project needs but does not contain. `signoff run signoff/primitives_sky130.toml` runs DRC (the kit's KLayout deck and Magic's full rules), LVS with Magic and netgen, extraction, and our benches on the extracted netlists at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met yet stands in signoff/pending with its reason. Its fault ring_gap plants tests/faults/ring_gap.patch, which leaves one side out of the n-well ring of one cell (mirror_pfet_1to4), and ring_gap_all plants tests/faults/ring_gap_all.patch, which leaves one side out of every ring. The ring check must fail on both.

`signoff run signoff/integrator_sky130.toml` signs off both layouts, the op-amp and the integrator (DRC, LVS with pins and sizes, extraction), and judges every row of the specification on the extracted netlists at the three corners and over 30 mismatch samples, with both cells extracted with "c" (capacitance only): the loop rows on the op-amp alone, and the integrator's rows on the integrator. `make` writes the integrator's netlist from Magic's extraction (`signoff extract`) with the parallel fingers of each device merged into one line by `motlay merge`, which simulates as fast as the schematic, and signoff checks that netlist against the schematic and Magic's capacitance. benches/integrator_post.py finds the transistors of the R_t formula by their terminal nets, because extraction renumbers them. Its faults halved_tail and no_compensation_cap plant tests/faults/halved_tail.patch and tests/faults/no_compensation_cap.patch, which must fail the unity-gain bandwidth and the phase margin rows. Its faults ring_gap_opamp and ring_gap_opamp_block plant tests/faults/ring_gap_part.patch, which opens one side of the ring of one part (opamp_pair_cm) inside the closed block ring, and tests/faults/ring_gap_block.patch, which opens one side of the block ring around closed part rings. ring_gap and ring_gap_block plant the same gaps in the integrator, with tests/faults/ring_gap_integrator_part.patch (one side of the ring of integrator_ref_pair) and tests/faults/ring_gap_integrator_block.patch (one side of the integrator's block ring). The ring check must fail on all four. Because signoff judges the extracted netlists, .ci/run also runs `signoff sim signoff/integrator_sky130.toml BENCH --schematic --samples 0` for every bench, which holds the schematic to the same rows at the three corners and exits 1 on a miss. The sample rows are judged by the signoff run itself.

The configuration holds rows of our own beside the locked ones, with the specification's limits: psrr_db_mc holds PSRR over the 30 samples to the binding 50 dB (the locked psrr_mc_db asks 40 dB, as a stretch row), and eight block-loop rows judge the loop inside the integrator. benches/block_loop.py runs as a command bench on the netlist that signoff simulates. It moves the output-side plates of each C_o (and any extracted capacitance between exactly the same two nets) to a net of their own, cbp and cbn, and moves the op-amp's common-mode reference (the vcm pin of the op-amp in the schematic, the gate of the common-mode pair device on cmr in a flat extraction) to cmref. A differential Middlebrook double injection between each op-amp output and its plates gives the differential return ratio, and an AC source at cmref gives the common-mode one, in return to zero and in the static up state of a pulse. The bench prints the unity-gain bandwidth, the lower of the two phase margins and the gain margin in both states (block_ugbw_rz_mhz, block_phase_margin_pulse_deg and so on). It fails when an operating point leaves a summing node more than 50 mV from vcm, when the up state carries under 1 uA of DAC current or under ten times that of return to zero, and when a sweep has no crossing. tests/test_block_loop.py checks it against the analytic loop of a stand-in integrator and, on the schematic at tt, against the op-amp alone in benches/loop.sp.

The integrator's PSRR rests on the external bypass of the DAC gate lines: 1 uF from dacp to vdd and from dacn to vss, as the benches place them. The pin table of the design note gives the figures with a wrong or missing return.

The specification's ranges (ss or ff, 1.62 to 1.98 V, -40 to 125 C, passives low or high) allow six corner crossings beyond its three corners. signoff/crossings_sky130.toml and signoff/crossings_primitives_sky130.toml hold them with the locked limits, and `benches/review/crossings` runs the benches at every crossing, outside CI. `signoff run signoff/integrator_crossings_sky130.toml` (named integrator_sky130-crossings) holds in CI every crossing where a row keeps less than a tenth of its limit: the integrator's rows at the five crossings with a supply of 1.62 V, and the op-amp's and the block's loop rows at all six. Its rows carry the specification's limits, and tests/test_crossings.py holds them equal to the locked ones. `.ci/run` also runs its loop and block_loop benches on the schematic at all six crossings (`signoff sim signoff/integrator_crossings_sky130.toml loop block_loop --schematic --samples 0`), because the schematic has no wiring capacitance to roll off the loop above its crossing, and a miss there fails CI unless signoff/pending holds motlay:check:schematic-crossings-sky130.

`bash .ci/run` installs what is missing, runs the tests, builds everything and runs every signoff configuration, then prints signoff/pending.
