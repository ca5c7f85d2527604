Design review
=============

The integrator plan was checked for failures in ordinary operation, at the
corners and mode changes, and in its budgets. Nine findings came out of it.
Each fix is part of the plan and the locked limits, and no limit was changed
for it. Each finding needs a test or a run that would fail if its fix were
undone, and the last column names it. None of these tests exists yet, so each
entry also names the step that brings it.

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
     - Operating points of the op-amp and the integrator at ss, -40 C and
       1.62 V (1.08 V on sg13g2), with the saturation margin of every device
       in the design note. Step 2, sky130 integrator schematic and benches.
   * - R2. The output stage cannot carry the DAC pulse
     - During a pulse a class-A stage biased at 35 uA cuts off. 11 uA is then
       drawn through R_in and the summing node droops 0.165 V below the
       compliance of the DAC sink.
     - high
     - Each output stage carries (I_fb + full-scale input
       current)(1 + (C_L + C_c)/C_o), about 69 uA on sky130 and 41 uA on
       sg13g2. A class-A stage is biased at 1.3 times that, or a class-AB
       stage is used. The supply budget was redone.
     - A full-scale transient with the DAC running at the three corners,
       which reports the largest summing-node excursion during a pulse.
       Step 2, sky130 integrator schematic and benches.
   * - R3. The unity-gain bandwidth misses 10 MHz at slow_hot
     - g_m1 falls to 0.815 of typical while C_c rises by 1.126. With R_in
       loading the output and a feedback factor near 0.96 the crossing reads
       7.6 to 8 MHz, so the halved-tail fault has no passing row to break. At
       fast_cold the phase margin falls to about 54 degrees.
     - high
     - g_m1/(2 pi C_c) is sized for 19 MHz at tt, which keeps the crossing
       near 11 MHz at slow_hot. g_m6 is at least 10/R_in, and p2/GBW stays at
       2.2 or more at fast_cold.
     - The loop bench rows at the three corners, Step 2. The halved_tail
       fault, which must fail only at corners where the intact design
       passes, comes with the op-amp layout.
   * - R4. The noise bench has no valid DAC state
     - With the DAC conducting through a 100 MOhm DC feedback path the output
       would need 3.3 kV, so .noise linearises a railed circuit. With the DAC
       dumped its noise is lost, the noise row reads 4.8 instead of
       6.1 uVrms and R_t is off by 38% against a 20% limit.
     - high
     - The DAC is held conducting. An ideal 1e12 H inductor from each output
       to its summing node closes the loop at DC, carries the static DAC
       current and resonates with C_o below 0.1 Hz.
     - The integrator bench prints each output's DC level against vcm, and
       rt_error_pct compares the two R_t figures. Step 2, sky130 integrator
       schematic and benches.
   * - R5. Mismatch rails the bench op-amp
     - 100 MOhm of DC feedback against R_in gives an offset gain of 6668. With
       sigma(dV_th) = 0.74 mV an offset above 0.18 mV rails a sky130 output,
       which is 24 of 30 samples. On sg13g2 nearly every sample rails.
     - high
     - The inductor of R4 gives unity offset gain. The loop bench keeps R_f
       equal to R_in (offset gain 2).
     - The Monte Carlo rows of the integrator bench, which also print the
       output offset of each sample. Step 2, sky130 integrator schematic and
       benches.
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
     - A table of per-device noise at slow_hot in the integrator design note,
       from one named run, and the noise rows. Step 2, sky130 integrator
       schematic and benches.
   * - R7. The CI budget leaves out the sky130 model load
     - The sky130 models take 14.9 s to load (16.6 s with mismatch). Four
       benches of 33 runs for the extracted view and a schematic variant make
       280 runs, about 38 minutes of loading on two cores.
     - high
     - One deck for each cell. Monte Carlo runs only on the extracted view,
       and the schematic is held at the three corners.
     - .ci/run prints the time of each step, and one whole sky130 run is
       timed to rebuild the CI budget table. Step 2, sky130 integrator
       schematic and benches.
   * - R8. A schematic variant without a layout can never pass
     - With no layout every row fails ("no layout yet") and only the
       schematic item passes. The variant either fails CI on every landing or
       keeps rows in the pending list for good.
     - medium
     - No such variant. ``make schematic-check`` runs ``signoff sim
       --schematic`` on every bench at the three corners and holds the
       figures to the locked limits.
     - The tests of ``make schematic-check``: a figure just past a limit, the
       worst figure picked in both orders, and a missing or garbled figure.
   * - R9. An ABAB resistor array fails the centroid check
     - With four segments each, A sits at positions 1, 3, 5, 7 and B at 2, 4,
       6, 8. The centroids are one segment pitch apart (at least 0.56 um on
       sky130) against a tolerance of one 5 nm grid step.
     - medium
     - The array is drawn as ABBA repeats with dummy ends.
     - The centroid check on every resistor-array point of the grid, and a
       test in which an ABAB array must fail it. Step 3, resistor array and
       centroid check.

Second review
-------------

A second pass over the plan raised four cases that the first one left open.
We checked each with the shortest ngspice 45 run that could decide it, on the
sky130 models, or with a hand calculation where the block it needs is not
built yet. All four cases stand, and two of them are worse than first
estimated. Every fix and check belongs to the sky130 integrator of Step 2, as
a row of signoff/integrator_sky130.toml, and applies to sg13g2 when that kit
is built.

.. list-table::
   :header-rows: 1
   :widths: 16 34 25 25

   * - Case
     - What the run showed
     - Rule on the design
     - Fix and check (Step 2)
   * - C1. The differential-difference CMFB pair loses control at normal
       output swing. One DAC pulse moves each output by
       I_fb*(T_s/2)/C_o = 0.25 V, and 0.375 V with a full-scale input.
     - case1_dda_cmfb.cir. At ss, -40 C, 1.62 V with the gates at 0.81 V the
       pair overdrive is 11 mV and the tail is 42 mV short of saturation. The
       CMFB transconductance falls from 50.7 uS at rest to 0.13 uS at
       0.375 V per output, and the output common mode settles at 0.524 V
       instead of 0.81 V. Even a pair with 0.27 V of overdrive (tt) settles
       at 0.772 V instead of 0.9 V.
     - The common-mode sense must stay linear over 0.375 V on each output in
       every corner, so the CMFB pair must see only the common-mode error.
     - Sense the output mean with two matched 100 kOhm res_high_po resistors
       with parallel capacitors into one pair (case1_resistive_sense.cir
       keeps 43 uS and vcm at every swing). Row cm_error_mv: the largest
       output common mode against vcm in a full-scale transient, every
       corner.
   * - C2. The noise budget leaves out the 5 uA reference branches that the
       DAC mirrors multiply by 8.3.
     - case2_sink_mirror_noise.cir at slow_hot, 0.2 V on both degeneration
       resistors. The reference branch adds 8.25 times the white noise power
       of the sink device itself (8.7 times the flicker noise).
       case2_dac_mirror_noise.cir, where one ibias diode feeds the sink and
       the PMOS reference, gives 19.3 times. Hand calculation from the budget
       gives 13.9 uVrms (19.9 uVrms for the whole chain) against 8 uVrms.
     - The budget counts every reference branch at its mirror ratio. The DAC
       gate lines need a pole below 20 Hz, which takes off-chip
       capacitance.
     - Bring out the PMOS and NMOS DAC gate lines as ports for external
       capacitors (to vdd and vss). With 1 uF on each,
       case2_dac_bypass_noise.cir leaves the reference branches below 1% of
       the DAC's own noise. Rows noise_uvrms with the capacitors as bench
       elements, and rt_error_pct with the reference branches in its
       formula.
   * - C3. An unstable common-mode loop passes every binding row.
     - case3_cmfb_mirror_pole.cir puts the CMFB mirror pole at 3.7 to
       4.8 MHz with 200 um^2 half-loads and at 16.7 to 21.3 MHz with
       40 um^2 half-loads. The differential loop crosses near 11 MHz at
       slow_hot, and g_m1/(2 pi C_c) reaches 27 MHz at fast_cold. The
       differential probe leaves the common-mode loop closed, and .ac and
       .noise linearise about the DC point whether or not that loop is
       stable.
     - The common-mode loop must meet the same 55 degree phase margin as the
       differential loop, at every corner. With p2 at 2.2 times the
       crossing, the mirror pole must sit at about six times the
       common-mode crossing or more.
     - A common-mode probe in the loop bench with the same loads and corners.
       phase_margin_deg prints the lower of the differential and
       common-mode margins, and cm_phase_margin_deg is printed as well.
   * - C4. The DAC full scale moves with the resistor corner, and no row
       holds it.
     - case4_rin.cir gives R_in = 12.00, 14.37 and 10.02 kOhm at tt,
       slow_hot and fast_cold, so with a fixed 41.7 uA the full scale
       I_fb*R_in is 0.500, 0.599 and 0.418 V. A 0.45 V input overloads the
       modulator at fast_cold.
     - I_fb*R_in must track vfs at every corner, so I_fb must come from a
       fixed voltage across a res_high_po resistor matched to R_in.
     - The DAC gets its own reference current from that resistor. Row
       fs_error_pct: I_fb*R_in against vfs, magnitude, every corner.

The locked specification has no limit for cm_error_mv or fs_error_pct. Their
limits are set in the project's own configuration when the rows are written,
and until then both rows stay on the pending list as not built.

Runs
~~~~

The decks are scratch decks and are not kept in the repository. The Step 2
benches replace them. Every deck runs ngspice 45 with ``num_threads=1`` on the
models under ``$PDK_ROOT/sky130A/libs.tech/combined``. The case1 decks load
the tt, ss or ff section of ``sky130.lib.spice``. The kit has no section for
slow_hot or fast_cold, so the other decks include the ss or ff device
parameters with the high or low resistor and capacitor parameters of the same
library, at 125 C and 1.62 V or at -40 C and 1.98 V. The slow and cold
crossing is ss at -40 C and 1.62 V. The case1, case3 and case4 decks are
templates, run once for each corner and size named below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Deck
     - Circuit
   * - case1_dda_cmfb.cir
     - Two NMOS pairs, outp and outn against vcm, with 5 uA tails mirrored
       from a 5 uA diode and PMOS diode loads. The pair is 4/1 um with 4/4 um
       tails, or 1/4 um with 20/1 um tails. The outputs are ideal
       sources at the common mode plus and minus the swing.
   * - case1_resistive_sense.cir
     - The same pair and loads, with one 10 uA pair whose gate sits at the
       midpoint of two 100 kOhm res_high_po resistors.
   * - case2_sink_mirror_noise.cir
     - 5 uA ideal reference into a 5/4 um NMOS diode with 40 kOhm, and a
       41.7/4 um sink with 4.8 kOhm, its drain at 0.81 V. The degeneration
       resistors are ideal and carry thermal noise at 125 C.
   * - case2_dac_mirror_noise.cir
     - The sink as above, a 5 uA copy into a 20/2 um PMOS diode with 40 kOhm,
       and a 166.8/2 um source with 4.8 kOhm. The output is the sum of the
       source and sink currents.
   * - case2_dac_bypass_noise.cir
     - The chain above with 1 uF from the NMOS gate line to vss and from the
       PMOS gate line to vdd.
   * - case3_cmfb_mirror_pole.cir
     - A PMOS diode at 5 uA driving two half-loads of 8 uA each (50/4 um or
       20/2 um). The pole is read where the diode-node impedance falls by
       3 dB.
   * - case4_rin.cir
     - One res_high_po, 1.41 um wide and 50.9 um long, at the three corners.

Results
~~~~~~~

**C1.** "Settles at" is the output common mode at which the CMFB current
returns to its value at rest, which is where the loop will hold it. With the
outputs swung apart, pair 1 passes its whole tail to the control side and
pair 2 its whole tail to the other side. The control current then follows
only the tails' output resistance, and the loop pulls the common mode down
until the upper pair comes back into range. A 2% current error adds only
5 mV to this shift.

.. list-table:: case1_dda_cmfb.cir, 4/1 um pair, ss, -40 C, 1.62 V, vcm 0.81 V
   :header-rows: 1

   * - Swing on each output
     - CMFB transconductance
     - Output common mode
   * - 0 V
     - 50.7 uS
     - 0.810 V
   * - 0.10 V
     - 20.4 uS
     - 0.788 V
   * - 0.25 V
     - 0.79 uS
     - 0.649 V
   * - 0.375 V
     - 0.13 uS
     - 0.524 V

At 0.375 V the common mode settles at 0.700 V at tt (vcm 0.9 V), 0.575 V at
slow_hot (vcm 0.81 V), 0.683 V at fast_cold (vcm 0.9 V) and 0.669 V at the
slow and cold crossing with vcm at 0.9 V. A 1/4 um pair reaches 0.27 V of
overdrive at tt and still keeps only 16% of its transconductance at 0.375 V.
At the slow and cold crossing the same pair gets 0.16 V of overdrive only
because its tail falls into triode and carries 2.0 uA instead of 5 uA.

The resistive sense costs DC gain, because each output now drives 100 kOhm
to the output mean. The dc_gain_db row must still pass with it, and the sense
capacitors add a zero to the common-mode loop that C3 has to include.

**C2.** The mirror multiplies the reference branch's noise current by the
ratio N = 8.3, and at equal degeneration voltage that branch has 1/N of the
output device's noise power. The reference branch therefore adds N times the
output device's own noise. In the whole chain the ibias diode drives the sink
and, through a 5 uA copy, the PMOS source, so its noise reaches both summing
nodes in the direction that adds differentially.

.. list-table:: In-band noise current, 20 Hz to 22 kHz, slow_hot
   :header-rows: 1

   * - Deck
     - Own devices, white
     - Reference branches, white
     - Power ratio, white
     - Power ratio, flicker
   * - case2_sink_mirror_noise.cir
     - 0.287 nA
     - 0.824 nA
     - 8.25
     - 8.69
   * - case2_dac_mirror_noise.cir
     - 0.378 nA
     - 1.66 nA
     - 19.3
     - 25.8
   * - case2_dac_bypass_noise.cir
     - 0.378 nA
     - 0.005 nA
     - 0.0002
     - 0.007

The hand calculation takes the "Noise budget" section of "motlay
architecture" and the R_t of "Noise in mixed continuous-time
switched-capacitor sigma-delta modulators" (section 3, eqn 13). The DAC term
of 38 kOhm becomes 38 x 9.3 = 353 kOhm, so R_t is 394 kOhm and the white
noise is 6.2 x sqrt(394/79) = 13.9 uVrms. With the whole-chain ratio R_t is
812 kOhm and the noise 19.9 uVrms. On sg13g2 (ratio 5) the same calculation
gives 250 kOhm and 11.0 uVrms, which was not simulated. Note that the noise
row itself will see the reference branches once they are in the cell. The
budget and the R_t formula of rt_error_pct are what miss them.

On-chip filtering does not help in band. The NMOS gate line in
case2_sink_mirror_noise.cir has 71 kOhm to ground at slow_hot, so a pole at
20 Hz needs about 110 nF.

**C3.** The common-mode loop runs from the CMFB pair through the mirror into
half of the first-stage loads and on through the Miller second stage. It
shares the dominant pole and p2 with the differential loop and adds the
mirror pole.

.. list-table:: case3_cmfb_mirror_pole.cir, CMFB diode at 5 uA
   :header-rows: 1

   * - Half-load
     - Gate capacitance
     - Pole at tt
     - Pole at slow_hot
     - Pole at fast_cold
   * - 50/4 um
     - 2.5 pF
     - 4.2 MHz
     - 3.7 MHz
     - 4.8 MHz
   * - 20/2 um
     - 0.51 pF
     - 18.9 MHz
     - 16.7 MHz
     - 21.3 MHz

If the common-mode crossing sat near the differential one, the mirror pole
would take 52 to 80 degrees at fast_cold on top of the 24 degrees of p2, and
the loop would oscillate. No binding row sees that. The loop probe is
differential, .ac and .noise linearise about the DC point, and the supply
transient only averages the current. The common-mode crossing also moves
with swing in the differential-difference sense of C1, whose
transconductance changes by a factor of about 400. The resistive sense of C1
is needed before a small-signal common-mode margin means anything.

**C4.** The res_high_po sheet resistance is 325 Ohm/sq at nominal, 370 at the
high corner and 277 at the low corner, with tc1 = 0.514e-3/K and
tc2 = 1.22e-6/K^2 about 30 C. Scaling the sheet and temperature terms alone
gives 14.50 kOhm at slow_hot and 9.94 kOhm at fast_cold. The run gives 14.37
and 10.02 kOhm because the head resistance and the poly width also move. The
DAC current in the table is the ideal 41.7 uA that a fixed 5 uA ibias gives.

.. list-table:: case4_rin.cir
   :header-rows: 1

   * - Corner
     - R_in
     - I_fb*R_in
   * - tt, 27 C
     - 12.00 kOhm
     - 0.500 V
   * - slow_hot, 125 C
     - 14.37 kOhm
     - 0.599 V
   * - fast_cold, -40 C
     - 10.02 kOhm
     - 0.418 V

The fix needs a fixed voltage, and vcm is the only reference the block
receives. Its reference resistor is one more mirrored branch, so its noise
goes into the budget of C2.
