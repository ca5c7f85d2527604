Design review
=============

The integrator plan was checked for failures in ordinary operation, at the
corners and mode changes, and in its budgets. Nine findings (R1 to R9) came
out of the first review and four more cases (C1 to C4) out of a second pass.
Each fix is part of the plan and the locked limits, and no limit was loosened
for it. Each finding needs a test or a run that would fail if its fix were
undone. The last column says what covers it today and what is still to come.

The runs behind C1 to C4, with the command that makes each figure, are in the
design note "Second review of the integrator plan". Every C fix and check
belongs to the sky130 integrator of Step 2, as a row of
signoff/integrator_sky130.toml, and applies to sg13g2 when that kit is built.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. The sky130 PMOS devices have no headroom
     - The pfet_01v8 model has vth0 = -1.0652 V. With the input common mode
       at 0.7 V, a 200 um^2 PMOS input pair at 8 uA needs its source at
       1.97 V at ss, -40 C, which is above the 1.62 V supply. A PMOS
       steering switch with its source near 0.9 V passes 0.08 uA instead of
       33 uA.
     - high
     - NMOS input pair on both kits, with inputs and outputs at vcm. NMOS
       steering switches on sky130. The PMOS DAC source keeps about 0.2 V of
       degeneration, so its gate stays above vss at ss, -40 C and 1.62 V.
     - benches/review/r1_operating_points.sp at slow_cold, tt, slow_hot
       and fast_cold, with the margin of every device in the design note
       "sky130 first integrator, schematic". At slow_cold the reference
       OTA's output device is just in triode, the source cascode is at the
       edge and the DAC delivers 37.7 uA. The source switches became PMOS (P1). The
       sg13g2 run comes with that kit.
   * - R2. The output stage cannot carry the DAC pulse
     - During a pulse a class-A stage biased at 35 uA cuts off. 11 uA is then
       drawn through R_in and the summing node droops 0.165 V below the
       compliance of the DAC sink.
     - high
     - Each output stage carries (I_fb + full-scale input
       current)(1 + (C_L + C_c)/C_o), about 69 uA on sky130 and 41 uA on
       sg13g2. A class-A stage is biased at 1.3 times that, or a class-AB
       stage is used. The supply budget was redone.
     - The full-scale transient of benches/integrator.sp prints
       sum_excursion_mv at every corner (50.6, 49.5 and 67.4 mV at tt,
       slow_hot and fast_cold in the signoff run of 2026-12-23). A class-A
       stage at 1.25 times the pulse current missed cm_error_mv at fast_cold
       (70.3 mV), so the output stage is class AB, and the row reads
       28.2 mV there.
   * - R3. The unity-gain bandwidth misses 10 MHz at slow_hot
     - g_m1 falls to 0.815 of typical while C_c rises by 1.126. With R_in
       loading the output and a feedback factor near 0.96 the crossing reads
       7.6 to 8 MHz, so the halved-tail fault has no passing row to break. At
       fast_cold the phase margin falls to about 54 degrees.
     - high
     - g_m1/(2 pi C_c) is sized for 19 MHz at tt, which keeps the crossing
       near 11 MHz at slow_hot. g_m6 is at least 10/R_in, and p2/GBW stays at
       2.2 or more at fast_cold.
     - The ugbw_mhz and phase_margin_deg rows of benches/loop.sp, judged on
       the extracted op-amp layout (10.6 MHz at slow_hot, 59.6 degrees at
       fast_cold) and on the schematic by the CI schematic check, and the
       halved_tail fault of signoff/integrator_sky130.toml, caught by
       spec:ugbw_mhz at 5.0 MHz at slow_hot (signoff run of 2026-12-23).
   * - R4. The noise bench has no valid DAC state
     - With the DAC conducting through a 100 MOhm DC feedback path the output
       would need 3.3 kV, so .noise linearises a railed circuit. With the DAC
       dumped its noise is lost, the noise row reads 4.8 instead of
       6.1 uVrms and R_t is off by 38% against a 20% limit.
     - high
     - The DAC is held conducting. An ideal 1e12 H inductor from each output
       to its summing node closes the loop at DC, carries the static DAC
       current and resonates with C_o below 0.1 Hz.
     - benches/integrator.sp holds the DAC in the up state with the 1e12 H
       inductors and prints outp_offset_mv and outn_offset_mv (2.9 and
       2.3 mV at tt). rt_error_pct reads 15.7 % at tt. The tests in
       tests/test_loop_integrator.py check the noise integration against
       4kTRB and the R_t formula against its own recalculation from the
       printed operating point.
   * - R5. Mismatch rails the bench op-amp
     - 100 MOhm of DC feedback against R_in gives an offset gain of 6668. With
       sigma(dV_th) = 0.74 mV an offset above 0.18 mV rails a sky130 output,
       which is 24 of 30 samples. On sg13g2 nearly every sample rails.
     - high
     - The inductor of R4 gives unity offset gain. The loop bench keeps R_f
       equal to R_in (offset gain 2).
     - The 30-sample rows of the signoff run of 2026-12-23 on the
       schematic. The output offsets of the samples lie between -7.8 and
       15.9 mV, and every sample met its rows.
   * - R6. The noise budget does not close with 200 um^2 devices
     - Per-device .noise at 8 uA gives an op-amp R_eq of 33 to 38 kOhm
       against 18 kOhm budgeted, and 7.3 to 8.3 uVrms of flicker noise
       against 5.2 uVrms. R_in reaches about 18 kOhm at slow_hot, and the
       flicker noise of the DAC devices was left out.
     - high
     - R_in is 12 kOhm on both kits. The budget is rebuilt from per-device
       .noise at slow_hot with the resistors high and the DAC devices
       included, and the device areas follow from it. The resulting input
       capacitance goes back into the bandwidth sizing.
     - benches/review/r6_noise_budget.sp at slow_hot with
       benches/review/noise_table.py, whose table is in the design note. The
       pair is 1000 um^2 a side. noise_uvrms reads 7.50 uVrms at slow_hot
       (signoff run of 2026-12-23).
   * - R7. The CI budget leaves out the sky130 model load
     - The sky130 models take 14.9 s to load (16.6 s with mismatch). Four
       benches of 33 runs for the extracted view and a schematic variant make
       280 runs, about 38 minutes of loading on two cores.
     - high
     - One deck for each cell. Monte Carlo runs only on the extracted view,
       and the schematic is held at the three corners.
     - One deck for each bench, with 33 runs of the integrator and loop
       decks. A whole signoff run of the integrator took 235 s on eight
       cores and 726 s on two (2026-12-23), and the CI budget table in the
       design note is rebuilt from it. With the include files that signoff
       writes, the models load and solve one operating point in 0.18 s, not
       15 s.
   * - R8. A schematic variant without a layout can never pass
     - With no layout every row fails ("no layout yet") and only the
       schematic item passes. The variant either fails CI on every landing or
       keeps rows in the pending list for good.
     - medium
     - No such variant. Once a layout exists, CI calls ``signoff sim CONFIG
       BENCH --schematic`` for every bench. It judges every row on the
       schematic at the three corners and exits 1 on a miss, and a miss fails
       CI unless signoff/pending lists motlay:check:schematic-KIT.
     - The schematic-check-sky130 step of .ci/run, which calls ``signoff
       sim signoff/integrator_sky130.toml BENCH --schematic`` for the loop,
       integrator, jitter and hd3 benches now that the op-amp has a layout,
       and fails CI on a miss unless signoff/pending lists
       motlay:check:schematic-sky130. The sg13g2 step comes with the sg13g2
       layouts.
   * - R9. An ABAB resistor array fails the centroid check
     - With four segments each, A sits at positions 1, 3, 5, 7 and B at 2, 4,
       6, 8. The centroids are one segment pitch apart (at least 0.56 um on
       sky130) against a tolerance of one 5 nm grid step.
     - medium
     - The array is drawn as ABBA repeats with dummy ends.
     - ``motlay check centroid``, which ``make`` runs on every cell of the
       grid, the resistor-array points among them
       (tests/test_checks.py::test_every_grid_cell_passes_both_checks), and
       tests/test_checks.py::test_abab_resistor_array_fails, in which an ABAB
       array drawn from the same segments must fail it.
   * - C1. The differential-difference CMFB pair loses control at normal
       output swing
     - One DAC pulse moves each output by I_fb*(T_s/2)/C_o = 0.25 V, and
       0.375 V with a full-scale input. With 4/1 um pairs at slow_cold and
       vcm 0.81 V the CMFB transconductance falls from 50.4 uS at rest to
       0.10 uS at 0.375 V on each output, and the output common mode settles
       at 0.524 V. At 0.375 V it settles 0.20 to 0.29 V below vcm in every
       corner, and a 1/4 um pair with 0.28 V of overdrive still settles at
       0.773 V at tt (case1_dda_cmfb.sp).
     - high
     - The output mean is sensed by two matched res_high_po resistors of
       about 100 kOhm with parallel capacitors, into one pair. That sense
       keeps 33 to 48 uS and holds vcm at every swing and corner
       (case1_resistive_sense.sp). Row cm_error_mv, at most 50 mV: the
       largest output common mode against vcm in a full-scale transient
       with the DAC running, every corner.
     - The two case1 decks under benches/review, and the cm_error_mv row of
       benches/integrator.sp, at most 28.2 mV over the corners and 31.3 mV
       over 30 samples at tt.
   * - C2. The noise budget leaves out the 5 uA reference branches that the
       DAC mirrors multiply by 8.3
     - At slow_hot with 0.2 V on both degeneration resistors the reference
       branch adds 8.24 times the white noise power of the sink and its
       resistor, and 8.69 times its flicker noise
       (case2_sink_mirror_noise.sp). With one ibias diode feeding the sink
       and the PMOS reference the ratio is 19.3 (case2_dac_mirror_noise.sp).
       A calculation from the budget gives 13.9 uVrms (19.9 uVrms for
       the whole chain) against 8 uVrms.
     - high
     - The budget counts every reference branch at its mirror ratio. The
       NMOS gate line has 71 kOhm to ground, so a pole below 20 Hz takes
       more than 110 nF, which must be off chip. The PMOS and NMOS gate lines
       are ports (dacp, dacn) for external capacitors to vdd and vss. With
       1 uF on each the reference branches stay below 1% of the DAC's own
       noise (case2_dac_bypass_noise.sp).
     - The three case2 decks under benches/review, and noise_uvrms of
       benches/integrator.sp with the 1 uF capacitors as bench elements. The
       gate lines also pass through on-chip res_high_po filters. The
       per-device table shows no reference branch among the contributors.
   * - C3. An unstable common-mode loop passes every binding row
     - The CMFB mirror pole sits at 3.7 to 4.8 MHz with 50/4 um half-loads
       and at 16.7 to 21.4 MHz with 20/2 um half-loads
       (case3_cmfb_mirror_pole.sp). The differential loop crosses near
       11 MHz at slow_hot, and g_m1/(2 pi C_c) reaches 27 MHz at fast_cold.
       The differential probe leaves the common-mode loop closed, and .ac and
       .noise linearise about the DC point whether or not that loop is
       stable.
     - high
     - The common-mode loop must meet the same 55 degree phase margin as the
       differential loop at every corner. With p2 at 2.2 times the crossing,
       the mirror pole must sit at about six times the common-mode crossing
       or more. The loop bench gets a common-mode probe with the same loads
       and corners. phase_margin_deg prints the lower of the two margins,
       and cm_phase_margin_deg is printed as well.
     - The case3 deck under benches/review, and the common-mode probe of
       benches/loop.sp (73.8, 78.1 and 69.9 degrees). phase_margin_deg is the
       lower margin, which tests/test_loop_integrator.py checks with either
       loop the worse one.
   * - C4. The DAC full scale moves with the resistor corner, and no row
       holds it
     - R_in is 12.00, 14.37 and 10.02 kOhm at tt, slow_hot and fast_cold
       (case4_rin.sp), so a fixed 41.7 uA gives a full scale I_fb*R_in of
       0.500, 0.599 and 0.418 V. A 0.45 V input overloads the modulator at
       fast_cold.
     - high
     - I_fb comes from a fixed voltage across a res_high_po resistor matched
       to R_in, so I_fb*R_in tracks vfs at every corner. Row fs_error_pct,
       at most 5 %: I_fb*R_in against vfs, magnitude, every corner.
     - The case4 deck under benches/review, and the fs_error_pct row of
       benches/integrator.sp (at most 0.50 % over the corners, 1.21 % over
       30 samples at tt).

Review of the schematic changes
-------------------------------

Seven changes to the integrator plan came out of the sky130 schematic work
(design note "sky130 first integrator, schematic", section "Changes to the
plan"). One fresh reviewer was given the plan, the locked limits and the list
of changes, and ran short decks of their own on the DAC, its reference and the
start-up device. Those decks are kept in benches/review/plan_changes (the
dac, kick and psrr decks are written by mk.sh, mkk.sh and mkp.sh there), and
each runs with ngspice -b in a folder of its own. They model the reviewer's
own sizing, with an ideal OTA in the dac decks, not the cell. The last column
names what covers each finding in this project.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1. The PMOS source switch takes the headroom at the slow and cold
       crossing
     - At ss, -40 C and 1.62 V the 8/0.15 switch needs 0.31 V of V_sd to
       pass 43 uA, which leaves the source cascode in triode.
     - medium
     - The PMOS switch stays, because an NMOS switch cannot pass 0.9 V from
       a 1.62 V gate. The cascode is allowed to sit at the edge of triode
       at slow_cold, where the reference loop still sets the current.
     - benches/review/r1_operating_points.sp at slow_cold: the cascode has
       1 mV of margin and the DAC delivers 37.7 uA.
       benches/review/dc_figures.sp at slow_cold gives I_fb*R_in 1.1 % off
       vfs (run on 2026-12-23).
   * - P2. The cascode leaves almost no PSRR margin at slow_hot
     - The reviewer's decks give the DAC source alone 50.8 dB at slow_hot
       with the cascode, much of the rest being the cascode's own n-well
       junction.
     - medium
     - The sink switch was the other large path (it follows its gate,
       which the drive ties to vdd). The cascode is half as wide as first
       drawn, and the sink switches are twelve fingers of 16/0.15 um, which
       keeps the one that is on in triode at slow_hot. Shared cascode
       drains are for the layout.
     - Row psrr_db, at least 54.1 dB at the three corners (signoff run of
       2026-12-23), and benches/review/psrr_drives.sp, with which quiet
       drives change it by less than 1.2 dB. At slow_cold, which no row
       holds, the switch is still in saturation and PSRR reads 37 dB.
   * - P3. The reference OTA may not drive dacp low enough at the slow and
       cold crossing
     - With an OTA of the reviewer's own sizing, dacp stops at 0.118 V and
       I_fb*R_in is 11.5 % low.
     - high
     - The cell's OTA drives dacp to 0.105 V at slow_cold. Its output
       device is just in triode there, and the reference loop still holds
       rs at vcm.
     - benches/review/r1_operating_points.sp at slow_cold (dacp and the DAC
       current), and row fs_error_pct, met at the three corners and over
       30 samples.
   * - P4. The gate-line filter must sit between the reference and the DAC
       gates
     - If the DAC gates were on the reference side of the filter resistor,
       about 64 % of the reference noise would reach them and the white
       noise would be near 15 uVrms.
     - high
     - As drawn, the filters run from the reference nodes (pd, nd) to the
       ports dacp and dacn, and the DAC source, cascode and sink gates sit
       on the ports with the 1 uF capacitors.
     - cells/sky130/motlay_integrator.spice (XRFP, XRFN), and the
       per-device noise table at slow_hot, where no reference device
       appears.
   * - P5. The start-up branch
     - Sound. The sense device trips at least 86 mV below vcm, and the
       pull-downs leak pA in normal operation.
     - none
     - None.
     - benches/review/r1_operating_points.sp: the pull-downs carry no
       current at any corner.
   * - P6. The common-mode loop measurement needs a clean excitation
     - T = H/(1-H) is wrong if the vcm excitation also moves the far ends
       of R_in and R_f.
     - low
     - The loop bench biases its network from a source of its own (Vnet),
       and prints both margins besides the lower one.
     - benches/loop.sp, and the test in which either loop is the worse
       one (tests/test_loop_integrator.py).
   * - P7. The class-A bias loses its margin at fast_cold
     - At fast_cold I_fb rises with the low resistor corner while the
       output bias does not, so the ratio to the pulse current falls from
       1.3 towards 1.05 (a calculation from the plan's formula).
     - medium
     - Class AB, as the plan prefers. The NMOS sinks take the first-stage
       nodes through 8 x 8 um MiM capacitors, and the nulling resistor is
       2.85 x 13 um, which keeps about 8 dB of gain margin.
     - Row cm_error_mv, at most 28.2 mV at the three corners (signoff run
       of 2026-12-23), against 70.3 mV with the class-A stage at
       fast_cold. The fixed vcm of 0.9 V (change 7) was found sound.

Review of the class-AB output stage
-----------------------------------

After P7 the output stage became class AB, the plan's preferred option. A
second fresh reviewer was given the plan, the locked limits and a description
of the stage, and ran decks of their own with their own first stage and an
ideal DAC. Those decks are kept in benches/review/class_ab_review (gen.py
writes them, and runall.sh runs them).

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P8. The class-AB stage saves no supply
     - The sinks idle at 80 uA, so the total stays near 274 uA instead of
       the 155 uA that the plan expects from class AB. With the sinks cut to
       30 uA the second stage cuts off and the common mode moves 62 mV. The
       sink is AC-coupled, so DAC pattern tones below its corner (f_s/8,
       f_s/16) fall to the class-A part.
     - high
     - The supply row holds (286.7 uA at fast_cold, 287.9 uA over 30
       samples), so the idle current stays. The full-scale sine of the
       integrator bench runs every data pattern of a first-order loop
       across its range.
     - Rows supply_ua and cm_error_mv (signoff run of 2026-12-23). A
       DC-coupled class-AB bias that would reach the plan's 155 uA is not
       built.
   * - P9. The sink bias does not track I_fb at fast_cold
     - The sink current is fixed by ibias while the pulse current scales
       with 1/R_in, so at fast_cold the PMOS device falls to 6 uA during a
       pulse in the reviewer's deck and only the coupled boost holds the
       common mode.
     - medium
     - Not taken yet. The reviewer proposes to derive the b7 current from
       the DAC reference.
     - Row cm_error_mv reads 28.2 mV at fast_cold and 27.2 to 41.2 mV over
       30 samples there (run B of the design note).
   * - P10. The sink bias adds noise
     - One b7 diode per side adds 0.65 to 0.86 uVrms in quadrature.
     - low
     - One b7 diode serves both sides in the cell, so its noise is common
       mode.
     - The per-device noise table at slow_hot, where neither the b7 diode
       nor the bias resistors reach 0.2 % of the total.
   * - P11. The resistor values in the description
     - In the kit model the 0.35 x 400 um resistor is 443 kOhm and the
       nulling resistor 1.61 kOhm, which puts the coupling corner near
       1.3 MHz at tt and 1.0 MHz at slow_hot.
     - low
     - The cell comment and the design note give the corner as about
       1.3 MHz.
     - cells/sky130/motlay_opamp.spice.
   * - P12. A second DC state with both outputs low
     - Without a nodeset the reviewer's op-amp, which has no start-up
       branch, settled with its outputs near 0.06 V.
     - low
     - The cell has the start-up branch of P5, and every bench sets a
       nodeset at vcm.
     - benches/review/r1_operating_points.sp, which finds the start-up
       pull-downs off at every corner.

Review of the router on met3 and met4
-------------------------------------

The plan routes sky130 on met1 and met2. The op-amp layout routes on met3 and
met4 instead, above the primitives' own met1 and met2. A third fresh reviewer
was given the plan, its first review, the locked limits and a description of
the change, and worked from the kit's rule decks without running a tool. The
reviewer found no locked row that the change breaks. Nothing below has been
fixed yet unless the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P13. Wires over resistors couple without being extracted
     - Magic's sky130 extraction takes no overlap capacitance from
       res_high_po bodies, so a wire over R_in, the DAC or the CMFB resistors
       adds no coupling to the netlist. Each fF from a 1.8 V switch line
       onto a summing node is 2.4e-4 of the 7.4 pC DAC pulse charge.
     - high
     - Net classes with keep-outs in the router: switch and supply nets stay
       off resistor bodies, summing-node and first-stage metal and the C_o
       area.
     - Not taken yet. The op-amp has no switch nets, and the integrator,
       where they meet R_in and C_o, has no layout yet.
   * - P14. The capm keep-out holds for every net
     - Magic's 1.34 um between met3 and a top plate exempts only met3 merged
       with the bottom plate, so a stub on the top plate's own net is
       flagged too.
     - medium
     - Block met3 within 1.34 um of every capm, whatever the net.
     - The router and the escapes keep 1.34 um from every capm shape of any
       net, and signoff's DRC (KLayout and Magic) is clean on the op-amp.
   * - P15. Escapes break the pin contract and drop mirror routing
     - The ports are on met2 and the block adds the escapes, which no
       primitive sign-off sees. The escapes give no mirror-image pins, so the
       op-amp's differential nets are routed one by one.
     - medium
     - Each primitive draws its own via2 and met3 pin pads on the routing
       grid, A and B pins mirrored about its centre, and the block keeps the
       mirror router.
     - Not taken yet. The router's mirror mode is tested
       (tests/test_route.py), and the op-amp does not use it.
   * - P16. The LEF view needs obstructions on four metals
     - With block wiring on met3 and met4 only met5 crosses the block from
       above, and a LEF that takes obstructions from the router layers loses
       met1 and met2.
     - medium
     - Obstructions for every metal drawn, pins on the stub layer.
     - Not taken yet. The LEF comes with the hand-over views.
   * - P17. A lone via pad is below the minimum area
     - A 380 nm pad is 0.144 um^2 against 0.24 um^2 (m3.6, m4.4a).
     - medium
     - Stretch lone pads along the preferred direction.
     - The router adds a wire step at a pin where it changes layer, and every
       met3 stub runs over both neighbouring nodes; signoff's DRC is clean on
       the op-amp.
   * - P18. Supplies are 300 nm wide
     - A wire of width w on a node clears a neighbour's pad only for
       w <= 0.42 um, which is why 1000 nm failed. 300 nm met3 drops 4.3 mV
       per 100 um at 274 uA.
     - low
     - Reserve nodes by wire width before the stubs are placed, then widen
       the supplies.
     - Not taken yet.
   * - P19. Antenna ratio on met3 and met4
     - A gate-only net (vcm, cms) may carry 2.35 times less wire per gate
       area on met3 and met4 than on met1 and met2.
     - low
     - Track antenna area per net and layer in the router.
     - Not taken yet. signoff does not run antenna rules ("antenna rules are
       not run" in its DRC notes).
   * - P20. The sg13g2 side
     - If the sg13g2 primitives also draw Metal2 buses, Metal2 and Metal3
       routing keeps the channel problem.
     - low
     - Drive the escape step from the kit table, and consider Metal3 and
       Metal4 on sg13g2.
     - Not taken yet. Nothing is drawn on sg13g2.

Review after the op-amp layout
------------------------------

Two findings came out of probes on the op-amp layout and its primitives. The
ring probes removed one side of one ring in scratch copies of the generator.
The random draw took 54 sets of legal primitive parameters, built 51 of them
and ran each through signoff's DRC and LVS and both of our layout checks.
A fresh reviewer then read the requirements, the plan, the sky130 design note
and schematics and the work items that follow, and found R11 to R15. Those
are fixed in the steps named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10. An open ring inside or around a closed one passes the ring check
     - The check passed a device when any closed ring of its kind on its
       supply held it. With the right side of the op-amp's block ring left
       out, every device still sat in its part's closed ring, and with the
       right side of the ring of opamp_pair_cm left out, its devices still
       sat in the closed block ring. Both probes passed (494 devices, 16
       rings), and an open tap ring is clean in DRC and LVS. The planted
       fault opened every ring at once, so it was caught while the single
       gap was not.
     - high
     - Every ring must be closed, so a piece of tap that wraps a device on
       three sides without closing fails. The block must sit in one closed
       ring whose hole holds every device and every other piece of tap.
       The README gives the rule and how tap strips and well ties pass it.
     - Cases in tests/test_opamp.py (the block ring and the ring of
       opamp_pair_cm without their right side, an n-well ring of
       opamp_pair_out without its top side, a gap of one grid step in the
       block ring) and tests/test_checks.py (each of the four sides of a
       pair's ring, a one-step gap in a substrate and an n-well ring and in
       an empty ring, a strip and an L of tap beside devices that must pass,
       a tap bent round a row that must fail, every grid cell passing). The
       faults ring_gap (one part's ring) and ring_gap_block (the block ring)
       of signoff/integrator_sky130.toml, and ring_gap (the n-well ring of
       mirror_pfet_1to4) and ring_gap_all of signoff/primitives_sky130.toml.
   * - R11. CI cannot hold the extracted integrator on two cores
     - On two cores the loop bench and faults on the extracted op-amp take
       about 24 minutes, and 33 runs of the integrator bench on an extracted
       integrator at about 5 minutes a run would take about 80 minutes. Each
       30-sample run also carries the 136-period transient that no sample
       row reads.
     - high
     - Time one run of each bench on the extracted integrator, then fit two
       cores without judging less: sample rows read their figure from a deck
       that holds only what they need, the schematic check runs no samples
       and the tests run in parallel.
     - The schematic check runs no samples and the tests run on
       pytest-xdist since the corner crossings (Step 5), and the two-core run
       of aff7fad took 56.8 minutes. The sample decks come with the extracted
       integrator (Step 7), timed by ``taskset -c 0,1 bash .ci/run`` on a
       clean clone.
   * - R12. Margin work lands in the signed-off op-amp
     - The supply row needs 20.9 uA off its worst sample, and apart from the
       41.5 uA DAC the integrator's own branches draw about 15 uA, so any
       cut must come from the op-amp's class-AB idle current. A change to
       the schematic alone then fails the op-amp's LVS.
     - medium
     - Every op-amp change goes into its generator and schematic together,
       and the op-amp is signed off again after extraction.
     - The op-amp's DRC, LVS and extraction in every ``signoff run`` of
       signoff/integrator_sky130.toml.
   * - R13. The R_t formula reads named devices, which extraction renumbers
     - rt_error_pct builds R_t from the g_m of named devices and
       fs_error_pct reads inner nets. On an extracted netlist the devices
       are renumbered, so the reads find nothing and the rows fail as
       figures that cannot be read.
     - medium
     - Label the probed inner nets in the layout, and find the devices by
       their terminal nets or measure their conductances by small-signal
       runs, with a test on an extracted netlist.
     - To come with the extracted integrator (Step 7).
   * - R14. The budget's factor-2 check hides behind flicker noise
     - 4kT R_t B for 20 kOhm over 22 kHz at 300 K is -111.4 dB and twice it
       -108.4 dB, so "about -110 dB" passes both. Against noise_uvrms at tt
       the formula reads 26 % low and a doubled R_t 4 % high.
     - medium
     - Compare the budget's thermal power with the bench's white noise,
       4kT B times the R_t that .noise reads at 100 kHz (the correct budget
       reads 7 % low, a doubled one 31 % high), and check the first result
       to 0.1 dB against a hand calculation.
     - To come with the noise budget in code (Step 9).
   * - R15. A missed stretch row on the pending list blocks every release
     - tau_error_pct measures the untrimmed R_in*C_o (37.6 % at slow_hot).
       Listed in signoff/pending it blocks a release unless shown out of
       reach, and no trim moves an untrimmed figure.
     - medium
     - List the missed row with the corner analysis of res_high_po and
       cap_mim_m3_1 and three recorded attempts, so it may stand at a
       release.
     - The analysis and three attempts in the sky130 design note, section
       "Untrimmed time constant", and the pending row
       motlay:stretch:tau_error_pct-sky130.
   * - R16. A wide resistor array fails met1.3a
     - In the random draw, resistor_array(w=5730, l=10150, segments=4,
       resistors=3, dummies=2, connection="parallel") has 8 marks of
       Magic's met1.3a, at (5.695, 23.98) um and seven more places. Each
       dummy was tied to the ring by its own met1 strap, 5.33 um wide and so
       large metal. Where two of them land 0.61 um apart on the ring's
       0.41 um met1, the two strips of ring within 0.28 um of each strap are
       only 50 nm apart. At w = 2850 the straps are below 3 um, and with one
       dummy at each end no two straps are neighbours.
     - medium
     - Neighbouring dummies share one met1 plate at each head, from the
       first dummy's head to the last and onto the ring.
       resistor_array_wide (that cell) and resistor_array_series
       (w = 690, in series) join the grid, so every res_high_po width of the
       kit table is on it.
     - signoff's DRC and LVS on every grid cell in
       signoff/primitives_sky130.toml, and the resistor row on both new
       cells (0.195 % at fast_cold on resistor_array_wide against 0.2 %,
       signoff run of 2026-12-23). tests/test_resistor.py rebuilds the
       rule's layers and checks every resistor cell of the grid; with the
       old ties it fails on resistor_array_wide.

Review at the corner crossings
------------------------------

The specification's ranges allow six crossings beyond its three corners (ss or
ff, 1.62 to 1.98 V, -40 to 125 C, passives low or high). Each block's shortest
bench was run at every crossing, on the schematic and for the op-amp on its
extracted layout (benches/review/crossings), and the saturation margins of
every device were read at the nine corners
(benches/review/r1_operating_points.sp). The runs are in the sky130 design
note, section "Corner crossings". R17 to R22 came out of them.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17. PSRR is missed at ss, -40 C and 1.62 V
     - psrr_db read 37.2 dB with the passives high and 33.1 dB with them low,
       against 50 dB. A regular-Vt PMOS switch with its n-well on vdd has
       |V_th| above vcm there, so the on switch saturated and took the
       cascode's V_sd (XMDC at -22 mV). A regular-Vt NMOS switch has V_th above
       vdd - vcm, so its source followed its vdd-driven gate whatever its
       width. With both fixed, 44.9 and 42.9 dB remained in the op-amp. With a
       static DAC current its two output devices carry unequal currents, node b
       sits 56 to 80 mV below a, the input pair keeps 147 mV of V_ds, and the
       pair's unequal g_ds turn ripple into a differential output.
     - high
     - Low-Vt switches (pfet_01v8_lvt 8/0.35 um, nfet_01v8_lvt 16/0.15 um with
       16 fingers), and the op-amp's second-stage PMOS at 10/0.25 um with 24
       fingers in place of 10/0.5 um with 16. PSRR reads 53.7 and 51.2 dB at
       the two crossings and at least 54.9 dB at the three corners. The
       op-amp was signed off again after extraction with every fault caught.
       The layout generators need the low-Vt implant (Step 6).
     - signoff/integrator_crossings_sky130.toml in CI (psrr_db and the other
       integrator rows at both slow and cold crossings).
   * - R18. The DAC reference loop oscillated at every corner
     - The loop from rs through the OTA, XMR and the PMOS mirror back to rs
       had 64.5 dB of gain crossing unity at 5.1 MHz with -54 degrees of
       margin at tt, because its poles at pd and rs lie below 1 MHz and the
       shunt capacitor at og could not make og dominant. From its DC point rs
       grew into a 915 mV limit cycle within 10 us. No row saw it, because the
       operating point and the AC figures sit at the unstable DC point and the
       gate lines reach the DAC through 1 uF filters.
     - high
     - The OTA tail falls from 2.5 to 0.31 uA, a 3.2 pF Miller capacitor
       joins og and pd in place of the shunt capacitor, and XMR has eight
       units. The loop crosses unity at 0.16 to 0.40 MHz with 74 to 79 degrees
       over the nine corners, and rs stays at its DC point in a 40 us
       transient. The supply falls by 2.2 uA.
     - tests/test_reference_loop.py in CI (the loop at tt must keep 45
       degrees, and tests/faults/reference_shunt_cap.patch, the first design,
       must fail), benches/review/reference_loop and
       benches/review/reference_settle.sp at the nine corners outside CI.
   * - R19. Devices leave saturation at ss and -40 C
     - XMDC (-22 mV) and XMR (-86 mV) were in triode with the passives low,
       and the switches that should be in triode were saturated. XMPB (12 mV),
       XM8 (38 mV) and XMR (23 mV after the fix) stay at the edge, because pd
       sits at 0.09 V where the PMOS threshold is 1.23 V.
     - medium
     - The low-Vt switches of R17 give XMDC 147 mV, and XMR has eight units.
       XMPB and XM8 are left, because the rows that they bear on (fs_error_pct
       at 1.3 % and cm_error_mv at 31 mV at that crossing) hold.
     - benches/review/r1_operating_points.sp at the nine corners, outside CI.
   * - R20. The differential loop keeps under 5 dB of gain margin at two
       crossings
     - On the extracted op-amp the gain margin reads 4.7 dB at ff, -40 C and
       1.98 V with the passives high and 4.9 dB at ss, -40 C and 1.62 V with
       them high (6.9 to 8.2 dB at the three corners). No row holds it.
     - medium
     - None taken. The loop bench prints gain_margin_db and
       phase_crossover_mhz at every corner, so the figure is in every run.
     - The loop bench in every signoff run (a figure, not a row).
   * - R21. rt_error_pct passes 20 % at the hot crossings with low passives
     - 20.2 % at ff, 125 C, 1.62 V and 20.4 % at ss, 125 C, 1.62 V, both with
       the passives low. The row is held at tt only, as a check of the noise
       model.
     - low
     - None. Which noise source the formula misses there was not looked
       into, and the row asks for the check at tt only.
     - The crossings table of the design note.
   * - R22. The wide resistor array's ratio reads 0.196 % at ss, -40 C, 1.62 V
       with low passives
     - resistor_ratio_error_pct 0.1956 % against 0.2 %, set by the met2 bus
       ladder of resistor_array_wide as at fast_cold.
     - medium
     - The repair of the array's wiring (the open repair issue after Step 6).
     - The primitives' crossing run, outside CI.

Review of the integrator floorplan
----------------------------------

A fresh reviewer read the requirements of the integrator layout, the plan and
the floorplan of the first routed integrator (the picture and the placed part
boxes, nothing else) and checked it for coupling into the summing nodes,
mismatch between the two halves and the DAC's current paths through the
supply wiring. L1 to L11 are the findings, ranked by the reviewer. The
magnitudes are the reviewer's estimates from the picture. Where a fix is left
for Step 7, the row it bears on is judged on the extracted integrator and
stands in signoff/pending until it holds.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1. The reference string sits far from R_in
     - integrator_res_ref is centred about 270 um above R_in and 44 um off
       the axis, so R_in/R_REF, which sets I_fb*R_in, spans two arrays. A
       sheet gradient of 0.1 % per 100 um costs about 0.3 %.
     - medium
     - None yet. The fix is one common-centroid array with the R_in units in
       its centre and the reference and degeneration units around them, on
       the axis, for Step 7.
     - fs_error_pct on the extracted integrator.
   * - L2. The summing nodes run about 0.7 mm
     - sump and sumn run from R_in out to the corners of the capacitor array
       and down the op-amp's sides to its inputs, adding 70 to 100 fF to each.
     - medium
     - None yet. The op-amp's inputs need grid nodes at mirrored places on its
       top edge, and the capacitor array's top plates an escape at its top
       centre. Both change the op-amp layout, which Step 7 signs off again.
     - noise_uvrms and psrr_db on the extracted integrator.
   * - L3. The two summing-node trunks have different neighbours
     - sump runs beside vss and sumn beside vdd and ibias for about 250 um,
       12 to 25 fF from vdd into sumn only, which passes the PSRR row at
       -73 to -81 dB by the reviewer's estimate.
     - medium
     - None yet. Shield tracks on both sides of each trunk, and vdd and ibias
       in another channel, with L2.
     - psrr_db on the extracted integrator.
   * - L4. The joins to the op-amp's inputs are not mirror images
     - The legs from the mirrored pair to the op-amp's inputs are 62 and
       80 um long and cross different op-amp wires.
     - medium
     - Taken in Step 7. The op-amp brings inp and inn to two grid nodes that
       are mirror images on the top row inside its ring, and sump and sumn
       are routed as a pair into them, with no leg.
     - tests/test_integrator.py checks the pairs, the mirrored escapes and
       that sump and sumn meet the op-amp at mirror images.
   * - L5. The switch drives ran about 400 um through the DAC banks
     - The drivers sat in the top row, so up, dn, rz and their inverses ran
       past the reference string's heads and through both DAC banks, where
       each fF onto rs, dps, dns or nds injects about 2e-4 of a DAC pulse per
       edge.
     - high
     - Taken. The drivers are placed in a row of their own between the sink
       and source switch rows, so only the block's ports up, dn and rz reach
       them and their outputs run one row. The wire length fell from 14.5 to
       12.5 mm.
     - doc/motlay_integrator_sky130.png, and jitter_error_pct and
       fs_error_pct on the extracted integrator.
   * - L6. The DAC and its reference return vss through a long chain
     - The feet of RREF, RND and RDN and the sink banks reach the block ring
       through about 0.85 mm of narrow wire. 4 to 7 mV on the foot of RREF
       costs about 0.5 % of I_fb*R_in, and shifts the 0.31 uA OTA tail.
     - high
     - None yet. A strap from the reference row to the block ring at the top
       and a star join of the feet inside the string, for Step 7. The supply
       nets are 400 nm wide, up from 300.
     - fs_error_pct on the extracted integrator. With parasitics "c" the
       extracted netlist holds no wire resistance, so this and L7 are not
       seen by any run yet.
   * - L7. The DAC source and its reference must share one vdd tap
     - 1 mV between the tops of RDP and RPD costs 0.3 % of I_fb, and 1 mV
       between the feet of RDN and RND costs 0.17 %.
     - high
     - None yet, with L6. The reference string's port tracks add 60 to 76 Ohm
       to each chain as well, about 1 % of RDP's single unit, which a wider
       port track for RDP would cut.
     - As L6.
   * - L8. The op-amp's supplies arrive on signal-width tracks
     - About 230 uA through roughly 40 Ohm drops about 9 mV on each rail.
     - medium
     - Partly taken. The supply nets are 400 nm wide. 700 and 1000 nm do not
       route at the sink switch row, so wider straps from the block ring to
       the op-amp wait for L2.
     - The design note gives the width and the current.
   * - L9. dnd makes a 0.3 mm detour
     - The sink's switch node runs out to the right and over the DAC source
       rows, about 30 to 40 fF on dnd.
     - low
     - None yet. The sink banks next to the sink switches, with L1.
     - psrr_db on the extracted integrator.
   * - L10. Drives land on mirrored switches at translated places
     - The gate ports of the mirrored switches are reached at the same end as
       on the others, so the two halves see different feedthrough.
     - low
     - None yet. Mirrored escapes for the gate ports of the switch pairs.
     - jitter_error_pct on the extracted integrator.
   * - L11. inp and inn are buried in the block
     - Their stubs sit on R_in below the switch rows, so a top-level route
       would pass the switches or the capacitor array.
     - low
     - None yet. The hand-over views (LEF) bring the ports to the edge.
     - The LEF view's pending row.

After extraction, three findings were measured on the drawn integrator
(the design note "sky130 first integrator", sections "Sign-off" and "Rows
after extraction" under "Integrator layout"):

- L3. The extracted netlist holds 24.9 fF from vdd to sumn against 3.1 fF to
  sump, as the reviewer estimated. Added to the schematic, 22 fF costs PSRR
  0.2 dB at the slow and cold crossing, so it is not what misses there.
- L6 and L7. The wiring from the vdd pin to RDP and on to the source bank is
  221 Ohm, 3.7 % of RDP's single unit, and the sink's is 219 Ohm, 1.8 % of
  its two units. With these added to the schematic, fs_error_pct reads 3.1
  to 3.8 % against 0.2 % on the extracted netlist, which holds no wire
  resistance. The row holds, with less margin than the extracted figure
  shows.
- L9. dnd carries 417 um^2 of junction, 234 of them on the sink rows' end
  dummies, and that junction, not its wiring, is what costs PSRR 2.2 dB at
  the slow and cold crossing, where the row misses.

Review of the DAC and loop repair
---------------------------------

The review of the signed-off integrator (3a039f8) found five faults, S1 to S5,
each with a run on its merged extracted netlist. The change that mends them
was given to one fresh reviewer with the requirements, the plan and the
change only (PMOS sink switches on the inverted drives, twelve coupling units
and 40 um nulling segments in the op-amp's output stage, the block-loop
bench, the bypass returns in a pin table, mult= in the schematics). The
reviewer worked by hand and with short runs on the kit models and raised D1
to D8. The change reviewed had 42 um nulling segments, and D2 moved it to 40
um. The figures are from the sky130 design note, section "DAC and loop
repair": run U is the whole signoff of the integrator after the repair, run V
its crossings configuration, run W the six crossings explored, run X the
schematic samples, run Y the runs on the netlist of 3a039f8 and on edited
copies of it, and run Z the runs on edited copies of the repaired netlist and
bench (segment scan, output offsets, bypass returns).

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1. PSRR is missed at ss, -40 C and 1.62 V after extraction
     - 47.2 dB with the passives low and 47.8 dB with them high, 52.1 dB at
       ff, -40 C, 1.98 V with them high. The NMOS sink switch's gate is the
       up drive on vdd, and at that crossing the on switch acts as a source
       follower, so dnd follows vdd at 0.42 V/V and its junction turns that
       into current into sump.
     - high
     - Low-Vt PMOS sink switches (four fingers of 8/0.35 um) on the inverted
       drives upb, dnb and rzb, so the switch that is on has its gate on vss.
       PSRR reads at least 55.1 dB at the three corners and six crossings
       (runs U, V and W) and 56.9 dB over the 30 samples.
     - psrr_db in signoff/integrator_sky130.toml and at five crossings in
       signoff/integrator_crossings_sky130.toml, and psrr_db_mc (50 dB over
       the samples), in CI.
   * - S2. The loop inside the block misses 10 MHz during a DAC pulse
     - Broken at the bottom plates of C_o, 9.34 MHz at slow_hot and 9.46 MHz
       at ff, 125 C, 1.62 V with the passives high, and 55.3 deg at ss, -40
       C, 1.62 V with them low (run Y). In the static up state the PMOS
       output device of the side that sinks I_fb drops to about 45 uA and its
       g_m to 0.62 mS at slow_hot, and an ideal I_fb drawn from the summing
       nodes alone costs the loop 0.93 MHz there.
     - high
     - The class-AB coupling capacitor from four to twelve 4 x 4 um units a
       side, so the NMOS sink brings its g_m to the crossing, and the nulling
       segments from 36 to 40 um. The pulse state reads at least 10.35 MHz
       and 57.2 deg at the three corners and six crossings, the return to
       zero at least 11.15 MHz and 58.6 deg. The op-amp alone gains 0.9 MHz
       at slow_hot (11.19 MHz).
     - The eight block-loop rows of signoff/integrator_sky130.toml (three
       corners and 30 samples) and the four of the crossings configuration
       (six crossings), in CI.
   * - S3. The wiring of the degeneration paths eats the DAC's full scale
     - With the measured 92.5, 128.6, 109.8 and 109.3 Ohm put into the
       schematic, fs_error_pct reads 4.08 % at ss, -40 C, 1.62 V with the
       passives low, before mismatch.
     - medium
     - Not in this repair. The floorplan of the DAC is the next repair.
     - fs_error_pct after extraction (1.34 % at that crossing, run V), which
       "c" extraction does not see the wiring in.
   * - S4. The return of the dacp bypass is stated nowhere
     - With the 1 uF from dacp returned to vss, PSRR reads -2.6 dB at tt.
     - medium
     - A pin table in the design note: 1 uF from dacp to vdd and from dacn to
       vss. With dacp returned to vss PSRR reads -2.2 to -2.9 dB, with dacp
       open 7.1 to 12.3 dB, and with dacn returned to vdd 2.3 to 2.6 dB, at
       the three corners and the two slow and cold crossings (run Z). An on-chip MiM
       of 20 or 100 pF in place of the external part reads 14.3 or 26.0 dB at
       tt, so the external part stays.
     - The benches place the returns as the pin table states.
   * - S5. Schematic samples draw one finger's mismatch for a whole device
     - Kit devices with m= and no mult= draw the mismatch of one finger for
       all of them, sqrt(m) too much (ten times for the input pair).
     - medium
     - mult= beside every m= on kit devices in both schematics.
     - Run X in the design note, schematic samples with and without mult=.
   * - S6. The schematic's loop misses 55 deg at -40 C, passives high
     - 42.3 deg alone, 35.7 deg in the block, at ff, 1.98 V.
     - high
     - Input-pair neutralization, 46 um nulling segments, 19 um Miller units.
     - The schematic crossing check in CI.
   * - D1. The block loop judges only the differential loop
     - On a model of ideal elements the differential reading in the pulse
       state moved with the common-mode loop (7.6 MHz and 52 deg against
       10.3 MHz and 61 deg for a tenth of the CMFB gain), and an unstable
       common-mode loop left the differential figures clean. No second
       simulation was given.
     - medium
     - The bench also drives the op-amp's common-mode reference alone (moved
       to a net of its own) and reads v(cms)/v(cmref) = T/(1 + T). The
       phase-margin rows take the lower of the two loops. On the schematic at
       tt the return-to-zero figures agree with the op-amp alone in
       benches/loop.sp within 0.1 MHz and 0.2 deg.
     - tests/test_block_loop.py: the stand-in integrator against its analytic
       loops, and the schematic against benches/loop.sp at tt.
   * - D2. The gain margin falls, and the nulling resistor sits near a
       failing length
     - With 42 um segments the gain margin read 4.3 dB at ff, -40 C, 1.98 V
       with the passives high (6.6 dB before), and 48 um segments took the
       phase margin at the cold, high-passive crossings to 49.5 deg.
     - medium
     - 40 um segments. The block loop keeps at least 4.8 dB of gain margin
       in return to zero and 6.1 dB in a pulse, the op-amp alone 3.9 dB at
       that crossing (4.7 dB before). At the three corners the figures are
       7.3 and 6.2 dB or more. No length from 36 to 44 um keeps 6 dB in
       return to zero at that crossing (36 um reads 5.7 dB and 9.96 MHz in a
       pulse at slow_hot, run Z). The gain margin stays a figure, not a row.
     - The gain margins printed by both loop benches at every corner, and
       the segment scan in the design note.
   * - D3. The larger coupling capacitor trades PSRR, and PSRR over the
       samples is not reported
     - At 100 kHz the coupling network passes 0.089 of the first-stage
       node's ripple to the sink gate, against 0.030 before. Sixteen units
       read 53.8 dB at one crossing.
     - medium
     - Twelve units. PSRR reads 56.9 dB or more over the 30 samples, and
       psrr_db_mc holds the samples to 50 dB.
     - psrr_db_mc in CI.
   * - D4. Jitter, HD3, DRC and LVS were not rerun
     - Each inverter now drives five times its old gate load, and the
       output-stage change alters the charge lost through R_in.
     - medium
     - Every signoff run judges them. jitter_error_pct reads 1.16 % and hd3
       -109.8 dBc at worst (run U), and DRC and LVS pass on both cells. The
       inverters keep their sizes (edges of 0.17 to 0.34 ns at ss, -40 C,
       1.62 V in the reviewer's runs, against 177 ns of pulse).
     - The integrator configuration in CI.
   * - D5. Four rows keep less than a tenth of margin
     - Supply, pulse bandwidth and both phase margins.
     - medium
     - The crossings configuration holds every crossing where a row keeps
       less than a tenth: the integrator's rows at the five crossings at
       1.62 V, and the loop rows of both benches at all six. Its step is
       timed in the CI table of the design note.
     - signoff/integrator_crossings_sky130.toml in CI.
   * - D6. The sink switches' n-well on vdd is the remaining supply path
     - The reviewer's split puts the sink path at 60.8 dB at ss, -40 C,
       1.98 V, which no crossing holds.
     - low
     - Measured: PSRR reads 64.5 dB (passives low) and 61.3 dB (high) there
       (run W), so nothing is held.
     - The design note's table of run W.
   * - D7. The pulse state is measured with the outputs at vcm only
     - Each output ramps 0.25 V during a pulse.
     - low
     - Measured with bench-only sources that hold the outputs 0.25 V apart
       in either sign: 10.18 and 10.44 MHz at slow_hot against 10.35 MHz,
       and 57.2 and 57.3 deg at ss, -40 C, 1.62 V, passives low, against
       57.2 deg (run Z). The rows keep the outputs at vcm.
     - The design note's table.
   * - D8. The dacp return rests on a board capacitor
     - A return to vss removes the rejection, and no figure was given for a
       wrong or open return.
     - low
     - As S4.
     - As S4.

The reviewer's verdict on SG13G2 at 1.08 V, from runs on the sg13g2 models:
the PMOS sink switch on a vss-level gate carries over only with each switch's
n-well tied to its own source. With the n-well on vdd it uses 68 of the 75 mV
that the sink's compliance leaves, gives 49.1 dB on its own and carries only
16.6 of the 25 uA at ss, -40 C, 1.32 V. A source-tied well needs an exception
in the ring check, which ties every n-well ring to vdd. The degenerated PMOS
source with its cascode does not fit (compliance 0.526 V against a 0.6 V
summing node), while the source without the cascode does, with 0.11 to 0.16
V left for its switch. The NMOS sink fits only just (knee 0.525 to 0.537 V),
so Step 8 widens it or trades degeneration against the noise budget. The
output-stage change carries over (g_m 1.14 mS at 59 uA against 0.83 mS
needed). The sky130 NMOS switch on the vdd drive repeats the fault there
(0.48 V/V).

Review of the input-pair neutralization
---------------------------------------

The mend of S6 adds two cross-coupled MiM capacitors to the op-amp's input
pair, from each input to the opposite first-stage node, and moves the
nulling segments to 46 um and the Miller units to 19 um. It was given to one
fresh reviewer with the requirements, the plan and the change only (the
op-amp schematic, its difference from the previous one and the loop bench).
The reviewer ran the loop bench on the kit models at the three corners and
six crossings, swept the capacitance, ran copies of the nfet models with
other charge partitions, eight mismatch samples, a DAC-pulse transient,
start-up and noise, and found no row missed on the kit's models. PSRR and
the layout's parasitics were reasoned, not simulated. The figures of the
answers are in the sky130 design note, section "DAC and loop repair".

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1. The margin at the cold, high-passive crossings rests on the
       cancellation
     - With xpart = 0.5 in copies of the nfet models the op-amp alone reads
       55.2 deg at ff, -40 C, 1.98 V, passives high, and 53.2 deg with R_in
       and C_o at their corner. Half the capacitance reads 50.6 deg there.
       40 um segments read 72.5 deg with the same copies.
     - medium
     - Kept at 46 um. On the extracted layout 40 um loses 1.6 deg during a
       pulse at ss, -40 C, 1.62 V, passives low (55.4 deg) and 0.23 MHz at
       ss, 125 C, 1.62 V, passives low (10.06 MHz). Every row is judged on
       the kit's partition (xpart = 0).
     - The schematic crossing check in CI. The partition copies are not run.
   * - N2. The loop bench holds R_in and C_o nominal
     - Set in the bench to their corner values, they cost 1.9 deg at both cold,
       high-passive crossings.
     - low
     - None in benches/loop.sp. The block-loop bench uses the integrator's
       own R_in and C_o, which follow the corner, and reads 64.2 deg at ff,
       -40 C, 1.98 V, passives high on the schematic.
     - The block-loop rows at every corner and crossing, in CI.
