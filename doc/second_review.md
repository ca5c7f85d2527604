# Second review of the integrator plan

The second review looked at four parts of the sky130 integrator plan that the first review left open: the common-mode sense, the reference branches of the DAC mirrors, the common-mode loop and the DAC full scale. We decided each case with a short ngspice 45 run on the sky130 models, or with a calculation from the figures of such a run where the block it needs is not built yet. The section "Findings" of "Design review" lists the cases as C1 to C4 with their fixes and checks. This note holds the decks, the commands and the figures.

## Decks and corners

The decks are in benches/review. Each is a plain ngspice deck with its sizes as `.param` lines, and it prints every figure as "name = value". The runner writes the model header of a corner, made as signoff makes it, in front of the deck and runs `ngspice -b` in build/review/DECK/CORNER:

    benches/review/run DECK CORNER [NAME=VALUE ...]

A NAME=VALUE argument replaces the deck's `.param NAME` line, and a name that the deck does not have stops the run. The runner exits 1 when the log holds an error or a failed measurement, because ngspice itself exits 0 after a failed measurement.

| corner | transistors | resistors and capacitors | temperature | supply |
|---|---|---|---|---|
| tt | tt | nominal | 27 C | 1.8 V |
| slow_hot | ss | high | 125 C | 1.62 V |
| fast_cold | ff | low | -40 C | 1.98 V |
| slow_cold | ss | high | -40 C | 1.62 V |

slow_cold is the slow and cold crossing. It is not a sign-off corner.

| deck | circuit |
|---|---|
| case1_dda_cmfb.sp | Two NMOS pairs compare outp and outn with vcm, each with a 5 uA tail mirrored from a 5 uA diode of the tail's size. The pairs are 4/1 um with 4/4 um tails, or 1/4 um with 20/1 um tails. The control-side drains of both pairs share one 12.5/2 um PMOS diode, and the vcm-side drains share another. The outputs are ideal sources at the output mean plus and minus the swing. |
| case1_resistive_sense.sp | The same devices and loads as one pair with a 10 uA tail. Its input sits at the midpoint of two res_high_po resistors of 0.69 by 211 um. |
| case2_sink_mirror_noise.sp | A 5 uA ideal reference into a 5/4 um NMOS diode over 40 kOhm, and a 41.7/4 um sink over 4.8 kOhm with its drain at vdd/2. The degeneration resistors are ideal and carry thermal noise at the corner temperature. |
| case2_dac_mirror_noise.sp | The sink as above, a 5 uA copy into a 20/2 um PMOS diode over 40 kOhm, and a 166.8/2 um source over 4.8 kOhm. The output is the sum of the source and sink currents. |
| case2_dac_bypass_noise.sp | The chain above with 1 uF from the NMOS gate line to vss and from the PMOS gate line to vdd. |
| case3_cmfb_mirror_pole.sp | A PMOS diode at 5 uA driving two half-loads of 20/2 um (or 50/4 um), each 1.6 times the diode's width. The load drains are held at mid-supply, so the Miller gain of the second stage is left out. |
| case4_rin.sp | One res_high_po of 1.41 by 50.9 um at 1 V, and a second one carrying a fixed 41.7 uA. |

## C1. Common-mode sense

The CMFB transconductance is the change of the control-side current with the output mean, taken at a mean equal to vcm. "Settles at" is the output mean at which the control-side current is back at its value at rest (no swing, mean at vcm), which is where the loop will hold it. The deck sweeps the mean at each swing and prints both as gm_us and cm_settle_v.

With the outputs swung apart, pair 1 passes its whole tail to the control side and pair 2 its whole tail to the other side. The control current then follows only the tails' output resistance, and the loop pulls the common mode down until the upper pair comes back into range.

4/1 um pair at slow_cold with vcm at 0.81 V, from `benches/review/run benches/review/case1_dda_cmfb.sp slow_cold vcm=0.81`:

| swing on each output | CMFB transconductance | output common mode |
|---|---|---|
| 0 V | 50.4 uS | 0.810 V |
| 0.10 V | 20.4 uS | 0.788 V |
| 0.25 V | 0.74 uS | 0.649 V |
| 0.375 V | 0.10 uS | 0.524 V |

At rest the same run gives the pair 11 mV of overdrive (vgs - vth) and leaves the tail 42 mV short of saturation (vds - vdsat), carrying 4.0 uA.

The other corners and the narrow pair at 0.375 V on each output, each from `benches/review/run benches/review/case1_dda_cmfb.sp` with the arguments shown:

| arguments | pair | overdrive at rest | transconductance at rest | output common mode | settling shift for a 2% current error |
|---|---|---|---|---|---|
| `tt` | 4/1 um | 31 mV | 45.5 uS | 0.700 V | 47 mV |
| `slow_hot vcm=0.81` | 4/1 um | 57 mV | 37.4 uS | 0.575 V | 11 mV |
| `fast_cold` | 4/1 um | 14 mV | 52.3 uS | 0.683 V | 55 mV |
| `slow_cold` | 4/1 um | 18 mV | 50.7 uS | 0.671 V | 33 mV |
| `slow_cold vcm=0.81` | 4/1 um | 11 mV | 50.4 uS | 0.524 V | 5.5 mV |
| `tt wpair=1 lpair=4 wtail=20 ltail=1` | 1/4 um | 275 mV | 19.5 uS | 0.773 V | 14 mV |
| `slow_cold wpair=1 lpair=4 wtail=20 ltail=1` | 1/4 um | 219 mV | 22.4 uS | 0.700 V | 9.8 mV |
| `slow_cold vcm=0.81 wpair=1 lpair=4 wtail=20 ltail=1` | 1/4 um | 158 mV | 19.6 uS | 0.521 V | 3.1 mV |

The 1/4 um pair reaches 0.28 V of overdrive at tt and still keeps only 16% of its transconductance at 0.375 V (3.1 uS against 19.5 uS). At slow_cold with vcm at 0.81 V its overdrive is 0.16 V only because its tail is in triode and carries 2.0 uA instead of 5 uA. With vcm at 0.9 V the same pair has 0.22 V and 3.5 uA.

The earlier text of this case said that a 2% current error adds only 5 mV to the shift. That holds at slow_cold with vcm at 0.81 V alone. At 0.375 V the 4/1 um pair moves by 11 to 55 mV in the other corners (shift_2pct_mv), which adds to the case against the differential-difference sense.

The resistive sense keeps its transconductance and holds the common mode at vcm at every swing from 0 to 0.375 V, in every corner that we ran. Each row comes from `benches/review/run benches/review/case1_resistive_sense.sp` with the arguments shown:

| arguments | sense resistor | CMFB transconductance | output common mode |
|---|---|---|---|
| `tt` | 99.9 kOhm | 41.3 uS | 0.900 V |
| `slow_hot vcm=0.81` | 118.8 kOhm | 33.4 uS | 0.810 V |
| `fast_cold` | 84.1 kOhm | 48.1 uS | 0.900 V |
| `slow_cold vcm=0.81` | 108.8 kOhm | 45.6 uS | 0.810 V |

The earlier text quoted 43 uS for this deck without naming a corner. The committed deck gives 33 to 48 uS over the corners, and the conclusion stands because the figure does not move with swing.

The resistive sense costs DC gain, because each output now drives about 100 kOhm to the output mean. The dc_gain_db row must still pass with it, and the sense capacitors add a zero to the common-mode loop that C3 has to include. Neither was simulated here, because there is no op-amp yet.

## C2. Reference branches of the DAC mirrors

The mirror multiplies the reference branch's noise current by the ratio N = 8.3, and at equal degeneration voltage that branch has 1/N of the output device's noise power. The reference branch therefore adds N times the output device's own noise. In the whole chain the ibias diode drives the sink and, through a 5 uA copy, the PMOS source, so its noise reaches both summing nodes in the direction that adds differentially.

"Own devices" are the sink and the source with their 4.8 kOhm resistors. "Reference branches" are the ibias diode, the copy and the PMOS diode with their 40 kOhm resistors. White is every noise source of a device except its flicker term. The noise current is integrated from 20 Hz to 22 kHz. Every row comes from `benches/review/run benches/review/DECK slow_hot`:

| deck | own devices, white | reference branches, white | power ratio, white | power ratio, flicker |
|---|---|---|---|---|
| case2_sink_mirror_noise.sp | 0.301 nA | 0.863 nA | 8.24 | 8.69 |
| case2_dac_mirror_noise.sp | 0.397 nA | 1.74 nA | 19.3 | 25.9 |
| case2_dac_bypass_noise.sp | 0.397 nA | 0.0048 nA | 0.00015 | 0.0073 |

The degeneration is 0.20 V on the sink and 0.19 V on the source, which carries 39.9 uA against 42.1 uA in the sink. The noise currents are about 5% above the earlier figures (0.287 nA and 0.824 nA for the sink deck). The committed decks integrate up to 22 kHz on a linear sweep. A sweep of 20 points a decade ends at 20 kHz and gives 0.287 nA and 0.823 nA, which matches the earlier figures. The ratios, which decide the case, are unchanged.

The calculation takes the "Noise budget" section of "motlay architecture" and the R_t of "Noise in mixed continuous-time switched-capacitor sigma-delta modulators" (section 3, eqn 13). At the mirror ratio of 8.3 the DAC term of 38 kOhm becomes 38 x 9.3 = 353 kOhm, so R_t is 394 kOhm and the white noise is 6.2 x sqrt(394/79) = 13.9 uVrms. With the whole-chain ratio of 19.3, R_t is 812 kOhm and the noise 19.9 uVrms. On sg13g2 (ratio 5) the same calculation gives 250 kOhm and 11.0 uVrms, which was not simulated. Note that the noise row itself will see the reference branches once they are in the cell. The budget and the R_t formula of rt_error_pct are what miss them.

On-chip filtering does not help in band. `benches/review/run benches/review/case2_sink_mirror_noise.sp slow_hot` gives 71.2 kOhm from the NMOS gate line to ground at 20 Hz, so a pole at 20 Hz needs 112 nF (bypass_20hz_nf). With 1 uF on each gate line the reference branches add 0.015% of the own white noise power and 0.7% of the own flicker noise.

## C3. Common-mode loop

The common-mode loop runs from the CMFB pair through the mirror into half of the first-stage loads and on through the Miller second stage. It shares the dominant pole and p2 with the differential loop and adds the mirror pole. The deck reads the pole where the impedance of the diode node has fallen by 3 dB, and the gate capacitance is the sum of cgg of the diode and both half-loads at the operating point.

Each figure comes from `benches/review/run benches/review/case3_cmfb_mirror_pole.sp CORNER`, with `wload=50 lload=4` added for the 50/4 um half-loads:

| half-load | gate capacitance at tt | pole at tt | pole at slow_hot | pole at fast_cold |
|---|---|---|---|---|
| 50/4 um | 2.48 pF | 4.24 MHz | 3.74 MHz | 4.78 MHz |
| 20/2 um | 0.51 pF | 18.9 MHz | 16.7 MHz | 21.4 MHz |

The half-loads carry 7.8 to 7.9 uA each in these runs. If the common-mode crossing sat near the differential one at fast_cold (27 MHz), the mirror pole would take 52 to 80 degrees on top of the 24 degrees of p2, and the loop would oscillate. This is a calculation from the poles above, because no op-amp exists to run. No binding row sees it. The loop probe is differential, .ac and .noise linearise about the DC point, and the supply transient only averages the current.

The common-mode crossing also moves with swing in the differential-difference sense of C1, whose transconductance changes by a factor of about 500 (50.4 uS to 0.10 uS at slow_cold). The resistive sense of C1 is needed before a small-signal common-mode margin means anything.

## C4. DAC full scale

Each row comes from the command beside it:

| corner | R_in | I_fb*R_in | command |
|---|---|---|---|
| tt, 27 C | 12.00 kOhm | 0.500 V | `benches/review/run benches/review/case4_rin.sp tt` |
| slow_hot, 125 C | 14.37 kOhm | 0.599 V | `benches/review/run benches/review/case4_rin.sp slow_hot` |
| fast_cold, -40 C | 10.02 kOhm | 0.418 V | `benches/review/run benches/review/case4_rin.sp fast_cold` |

The kit's res_high_po model has a sheet resistance of 325 Ohm/sq at nominal, 370 at the high corner and 277 at the low corner, with tc1 = 0.514e-3/K and tc2 = 1.22e-6/K^2 about 30 C. Scaling the sheet and temperature terms alone gives 14.50 kOhm at slow_hot and 9.94 kOhm at fast_cold. The runs differ from that because the head resistance and the poly width also move with the corner. The DAC current is the ideal 41.7 uA that a fixed 5 uA ibias gives.

The fix needs a fixed voltage, and vcm is the only reference the block receives. Its reference resistor is one more mirrored branch, so its noise goes into the budget of C2.

## Not run

- Nothing was simulated on sg13g2.
- The common-mode phase margin of C3 and the DC gain cost of the resistive sense need the op-amp, which is not built.
- The noise figures in uVrms of C2 and the phase figures of C3 are calculations from the runs above.
