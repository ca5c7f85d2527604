# sky130 first integrator

The first integrator of the modulator is a fully differential active-RC
integrator on sky130A. Two 12 kOhm input resistors and two 29.59 pF MiM
feedback capacitors set R_in*C_o = T_s = 355.1 ns, and a return-to-zero
current DAC feeds I_fb = vfs/R_in back into the summing nodes. The op-amp
(motlay_opamp) is a two-stage Miller amplifier with an NMOS input pair, a
class-AB output stage and a resistive common-mode sense. Both cells are
hand-written SPICE with the kit's devices only (cells/sky130). The op-amp has
a layout, drawn from our primitives and wired by our router (see "Op-amp
layout"), and its loop rows are judged after extraction. The integrator has
no layout yet, so its rows are schematic figures.

## Op-amp

The first stage is an NMOS pair (nfet_01v8, 10/1 um, 100 fingers each side)
on a 30 uA tail. Each load is split in two PMOS halves. One half is a fixed
current source, and the other half takes its gate from the common-mode
feedback. The two halves carry the same current when the output common mode
equals vcm, so the tail and the fixed halves must change together.

Each second stage is a PMOS common-source device with an NMOS sink. The sink's
gate sits at the b7 bias through a 0.35 x 400 um res_high_po resistor (eight
50 um segments in series) and takes the first-stage node through 64 um^2 of
MiM capacitor (four 4 x 4 um units), so above about
1.3 MHz the sink moves with the PMOS device and the stage pushes and pulls.
A DAC pulse asks each output for (I_fb + full-scale input current)(1 + (C_L +
C_c)/C_o), about 71 uA at tt and more at fast_cold, where I_fb is 49.6 uA.
A class-A stage at 80 uA starves at fast_cold, and the output common mode then
dips by 70 mV after each pulse. The coupling capacitor is small because the
first-stage nodes follow vdd, and the current that a larger capacitor draws
from them costs PSRR. The
sink devices are 1/1 um, so their quiescent current stays within a few
percent over mismatch. With 0.5 um devices the supply of one sample reached
307.8 uA.

The Miller capacitors are four 20 x 20 um MiM units on each side, with a
res_high_po nulling resistor of two 2.85 x 36 um segments in parallel
(2.85 x 18 um). The resistor is above 1/g_m of the second stage, so its zero
adds phase at the crossing. The Step 2 schematic had one 40 x 40 um plate
and 2.85 x 13 um, which kept about 8 dB of gain margin
(benches/review/gain_margin.sp). The longer resistor was taken for the layout,
whose wiring capacitance took the unity-gain bandwidth at slow_hot below
10 MHz (see "Op-amp layout"). The 1.41 um wide resistor of the class-A
schematic left 2 dB at fast_cold with the class-AB stage.

The output mean is sensed by two res_high_po resistors (0.35 x 100 um as two
50 um segments in series, about 100 kOhm) with 64 um^2 of MiM capacitor
(four 4 x 4 um units) across each. One NMOS pair compares
the sensed node (cms) with vcm, and its diode load drives the feedback half of
the first-stage loads. The sense stays linear at any output swing, which the
differential-difference pair of the first plan did not (second review, case 1).

Every bias current is mirrored from ibias. The nfet unit is 4/4 um at
1.25 uA and the pfet unit 5/10 um at 1.25 uA, half of the Step 2 units, so
that every device of a bias bank has an even count and sits exactly at the
bank's centre.

With DC feedback through resistors, the input common mode follows the
outputs, and a state with both outputs low starves the pair. A small start-up
branch (kick) turns on only when cms falls far below vcm and pulls the
first-stage outputs down, which turns the second stages on. In normal
operation its pull-down devices carry no current.

| device | type | W/L (um) | fingers | current (tt) | function |
|---|---|---|---|---|---|
| XM1, XM2 | nfet | 10/1 | 100 | 14.7 uA | input pair |
| XMT | nfet | 4/4 | 24 | 29.5 uA | tail |
| XM3, XM4 | pfet | 5/10 | 6 | 7.4 uA | fixed half-loads |
| XM3C, XM4C | pfet | 2/4 | 6 | 7.3 uA | feedback half-loads |
| XM6P, XM6N | pfet | 10/0.5 | 16 | 79.7 uA at rest | second stages |
| XM7P, XM7N | nfet | 1/1 | 16 | 79.7 uA at rest | class-AB sinks |
| XCAP, XCAN | cap_mim_m3_1 | 4/4 | 4 | | sink coupling |
| XRBP1-8, XRBN1-8 | res_high_po | 0.35/50 | 8 in series | | sink bias resistors |
| XMP7, XMB7 | pfet, nfet | 5/10, 1/1 | 8, 2 | 9.9 uA | sink bias |
| XRZP, XRZN | res_high_po | 2.85/36 | 2 in parallel | | nulling resistors |
| XCCP, XCCN | cap_mim_m3_1 | 20/20 | 4 | | Miller capacitors |
| XRSP1-2, XRSN1-2 | res_high_po | 0.35/50 | 2 in series | | common-mode sense |
| XCSP, XCSN | cap_mim_m3_1 | 4/4 | 4 | | sense feed-forward |
| XMCT | nfet | 4/4 | 8 | 9.6 uA | CMFB tail |
| XM8, XM9 | nfet | 2/1 | 2 | 4.9, 4.7 uA | CMFB pair |
| XMCD, XMCR | pfet | 2/4 | 4 | 4.9, 4.7 uA | CMFB diodes |
| XMB0, XMBP, XMPB | nfet, nfet, pfet | 4/4, 4/4, 5/10 | 4, 2, 2 | 5, 2.5, 2.5 uA | bias |
| XMSU, XMSD | pfet, nfet | 1/4, 0.42/1 | 1 | 1 uA, 0 | start-up |
| XMKA, XMKB | nfet | 0.5/0.5 | 2 | 0 | start-up pull-downs |

The currents are from benches/review/r1_operating_points.sp at tt, run on the
Step 2 schematic, whose devices had the same total width and length in half
as many units, and again on the revised one (2026-12-23), which gives the
same currents within 1 %.

## Integrator and DAC

R_in is two units of res_high_po (1.41 x 24.85 um, about 6 kOhm) in series on
each side. Every resistor of the DAC reference and degeneration is built from
the same unit, so I_fb*R_in follows the resistor corner.

The DAC reference is a fixed voltage across a resistor matched to R_in. A
small OTA holds node rs at vcm, so 36 units carry I_r = vcm/(18 R_in). The
PMOS reference mirror (XMPD, XMPA, XMPB, each with ten units of degeneration)
gives I_r to rs and to the NMOS reference diode (XMND, 20 units). The DAC
devices are ten times the reference devices, so I_fb = 10 I_r and
I_fb*R_in = 0.5 V. The gate lines reach the DAC devices through res_high_po
filters (0.35 x 200 um), and dacp and dacn are ports for the external 1 uF
bypass capacitors that the second review asked for (case 2). The DAC source,
cascode and sink gates sit on the port side of the filters.

The PMOS source (XMDP, one unit of degeneration) has a PMOS cascode (XMDC)
that shares its gate line. The cascode's W/L is five times that of the source,
so the source keeps 0.15 to 0.21 V of V_sd. The NMOS sink (XMDN) has two units
of degeneration. The source steers through PMOS switches and the sink through
NMOS switches, to sump, to sumn, or to the vcm dump in the return-to-zero half.
The PMOS switches take inverted drives from three small inverters in the cell.

The switch drives are logic levels on vdd, so the gate of the sink switch that
is on carries the supply ripple. Near saturation its source follows the gate,
and the capacitance of the sink's drain node turns that into current into the
summing node. The sink switches are therefore twelve fingers of 16/0.15 um,
which keeps the switch in triode at slow_hot. At slow_cold it is still in
saturation (table below), and PSRR there reads 37.1 dB
(benches/review/dc_figures.sp), which no row holds.

| device | type | W/L (um) | fingers | function |
|---|---|---|---|---|
| XRIP1/2, XRIN1/2 | res_high_po | 1.41/24.85 | 2 in series | R_in |
| XCOP, XCON | cap_mim_m3_1 | 30.25/30.25 | 16 | C_o |
| XMOT, XMOA, XMOB | nfet | 8/4, 4/4, 4/4 | 1 | reference OTA |
| XMOC, XMOD | pfet | 4/4 | 1 | OTA load |
| XCOG | cap_mim_m3_1 | 20/20 | 1 | OTA compensation |
| XMR | nfet | 4/4 | 1 | OTA output device |
| XMPD, XMPA, XMPB | pfet | 10/5 | 8 | reference mirror, 10 units each |
| XRREF1 to 36 | res_high_po | 1.41/24.85 | 36 in series | reference resistor |
| XMND | nfet | 10/10 | 4 | NMOS reference diode, 20 units |
| XRFP, XRFN | res_high_po | 0.35/200 | 1 | gate-line filters |
| XMDP | pfet | 10/5 | 80 | DAC source, 1 unit |
| XMDC | pfet | 10/0.25 | 20 | source cascode |
| XSPU, XSPD, XSPZ | pfet | 8/0.15 | 1 | source switches |
| XMDN | nfet | 10/10 | 40 | DAC sink, 2 units |
| XSNU, XSND, XSNZ | nfet | 16/0.15 | 12 | sink switches |

## Changes to the plan

The plan (architecture, "The integrator") asks for NMOS steering switches, no
cascode and a class-A output stage. These changes came out of the schematic
work. One fresh reviewer was given the requirements, the plan and the first
seven changes, and the findings are in the design review table (P1 to P7). The
class-AB stage is the plan's own preferred option, taken after P7, and a
second fresh reviewer saw it alone (P8 to P12). Its idle current keeps the
supply near the class-A figure, not at the 155 uA that the plan expects (P8).

- The source switches are PMOS. An NMOS switch between the PMOS source and a
  0.9 V summing node needs its gate well above vdd at slow_hot.
- The PMOS source has a cascode on the same gate line, so its drain node
  follows vdd and its drain capacitance does not couple ripple into the
  summing node.
- The reference is an OTA loop that holds a resistor matched to R_in at vcm,
  and the gate lines are filtered.
- The op-amp has a start-up branch.
- The loop bench reads the common-mode loop by injection at vcm, and
  phase_margin_deg is the lower of the two margins (second review, case 3).
- The output stage is class AB, with capacitively coupled NMOS sinks.
- vcm is a fixed 0.9 V port on sky130, as in the plan.
- The router runs on met3 and met4, not met1 and met2. A third fresh reviewer
  saw this change alone, and the findings are P13 to P20 of the design review
  table. Wires over resistors (P13) and mirror-image pins (P15) are open.

## Op-amp layout

motlay/blocks/opamp.py places sixteen primitives, brings every port of each
up to the routing grid and wires them with motlay/route.py. The layout is
flat, with only the op-amp's ports (and cms, which the loop bench probes)
labelled, and sits in a substrate ring tied to vss. Every primitive keeps its
own ring, so each NMOS device, resistor and capacitor lies in a substrate ring
on vss and each PMOS device in an n-well ring on vdd.

| part | primitive | devices |
|---|---|---|
| opamp_pair_in | pair, cross-quad, nfet 10/1, 25 fingers a unit | XM1, XM2 |
| opamp_pair_out | pair, ABBA, pfet 10/0.5, 8 fingers a unit | XM6P, XM6N |
| opamp_bank_nfet_bias | bank, nfet 4/4, two rows | XMB0, XMBP, XMT, XMCT |
| opamp_bank_pfet_bias | bank, pfet 5/10, two rows | XMPB, XM3, XM4, XMP7 |
| opamp_bank_pfet_cmfb | bank, pfet 2/4 | XMCD, XMCR, XM3C, XM4C |
| opamp_bank_nfet_sink | bank, nfet 1/1 | XM7P, XM7N, XMB7 |
| opamp_pair_cm | pair, ABBA, nfet 2/1 | XM8, XM9 |
| opamp_pair_kick | pair, ABBA, nfet 0.5/0.5 | XMKA, XMKB |
| opamp_start_up, opamp_start_down | one device in its ring | XMSU, XMSD |
| opamp_res_bias | resistor array, 0.35 x 50 um, 8 in series | XRBP, XRBN |
| opamp_res_sense | resistor array, 0.35 x 50 um, 2 in series | XRSP, XRSN |
| opamp_res_zero | resistor array, 2.85 x 36 um, 2 in parallel | XRZP, XRZN |
| opamp_cap_miller | capacitor array, 20 um units, 2 x 4 | XCCP, XCCN |
| opamp_cap_couple, opamp_cap_sense | capacitor array, 4 um units, 2 x 4 | XCAP, XCAN, XCSP, XCSN |

The schematic was revised to what is drawn. Device widths were halved and
counts doubled where a bank needs even counts, the long resistors became
series segments, the Miller plate became four units, and the dummy devices
that close each diffusion island are listed. The dummy lines are written by
`motlay dummies motlay_opamp --kit sky130`, and a test holds the schematic's
lines equal to them. LVS compares the drawn layout with this schematic.

### Floorplan

![motlay_opamp floorplan](motlay_opamp_sky130.png)

The picture is drawn from build/sky130/gds/motlay_opamp.gds by
`python doc/floorplan.py GDS PNG`. The rows are, from the bottom, the Miller
capacitors, the other passives, the output stage with the sink and CMFB load
banks, the input pair, the nfet bias bank with the CMFB pair and the start-up
devices, and the pfet bias bank. Each row is centred on x = 0.

### Router

The router uses met3 (vertical) and met4 (horizontal), not met1 and met2 as
the plan has it. Every primitive draws its own devices, buses and ring on
met1 and met2, so routing above them lets a wire cross any MOS or resistor
part. Only the MiM arrays block the router, because their bottom plates are
met3, their top-plate straps are met4, and met3 must keep 1.34 um from an
unrelated top plate in Magic's rules. Each port is brought out by a met2 run
that leaves its part sideways (up or down for the capacitor spines), a via2
and a met3 stub onto a grid node, placed so that every new shape keeps its
spacing from the metal of other nets. The grid pitch is 700 nm, with 300 nm
wires and 380 nm via pads.

The router's figures for this block, from `motlay build --kit sky130
motlay_opamp` on 2026-12-23 (eight cores, one used):

| figure | value |
|---|---|
| parts, escape stubs | 16, 82 |
| routed nets (two or more pins) | 18 |
| vias (via3 sites) | 95 |
| wire length | 4893 um |
| rip-ups | 0 of 40 allowed |
| grid nodes expanded | 76106 |
| routing time | 1.8 s |
| block size | 317.5 x 310.8 um |

Nets with one pin (inp, inn, vcm, ibias) are not routed, and their stub
carries the port label. The supply nets take their width from the router's
per-net table, which gives vdd and vss 300 nm today. A wider supply needs
room around every supply pin node, and 1000 nm failed at the first vss stub
that has another net's stub one node away.

### Loop rows after extraction

The extracted column is the whole `signoff run signoff/integrator_sky130.toml`
of 2026-12-23 on the op-amp layout with parasitics "rc" (run C). The schematic
column is `signoff sim signoff/integrator_sky130.toml loop --schematic` of the
same day on the revised schematic, the CI schematic check (run D). The 30
samples are at tt, and their column gives the worst sample.

| row | limit | view | tt | slow_hot | fast_cold | 30 samples |
|---|---|---|---|---|---|---|
| dc_gain_db | >= 60 dB | schematic | 67.5 | 64.4 | 69.6 | 66.9 |
| | | extracted | 67.4 | 64.4 | 69.5 | 67.1 |
| ugbw_mhz | >= 10 MHz | schematic | 16.86 | 11.45 | 23.41 | 15.94 |
| | | extracted | 15.44 | 10.63 | 21.08 | 15.12 |
| phase_margin_deg | >= 55 deg | schematic | 74.9 | 79.2 | 66.0 | 73.1 |
| | | extracted | 68.5 | 74.9 | 59.6 | 67.4 |

The phase margin is the lower of the differential and common-mode margins.
On the extracted op-amp the common-mode margin is 70.1, 74.9 and 65.6 degrees
at the three corners and the differential one 68.5, 76.7 and 59.6 degrees.
Wiring adds about 0.4 pF to each first-stage node (a, b), 0.33 pF to each
output and 0.2 pF to each input, summed over the capacitors of the extracted
netlist at slow_hot, so the extracted op-amp loses 7 % of its bandwidth at
slow_hot and 6 degrees of margin at fast_cold against the schematic. As a
check of those sums, the schematic of the first layout with the summed
capacitances added to vss at those nodes read 10.30 MHz at slow_hot and
56.1 degrees at fast_cold, against 9.79 MHz and 55.4 degrees on its
extracted netlist.

The first layout, with the 2.85 x 13 um nulling resistors of Step 2, read
9.79 MHz at slow_hot and 55.4 degrees at fast_cold after extraction. A
schematic with the extracted wiring capacitance added at those nodes, swept
over three Miller units (18, 19 and 20 um) and three nulling resistors (13,
18 and 24 um long), gave 11.2 MHz and 61.0 degrees for 20 um units with the
18 um resistor, and the layout took those values. The 24 um resistor gave
13.7 MHz but less margin at fast_cold, and smaller Miller units lost margin
at fast_cold by 5 to 15 degrees. These scratch runs are not kept.

The loop bench starts each operating point from nodesets of the op-amp's
inner nets near their typical values. Without them the extracted op-amp took
gmin and source stepping at every analysis of half the runs, about 15
minutes a run on eight busy cores against about one minute with them.

### Faults

The halved_tail and no_compensation_cap faults of signoff/integrator_sky130.toml are caught in run C. All four faults, the two ring faults among them, are caught in `signoff run signoff/integrator_sky130.toml --only faults` of 2026-12-23 after the ring check was mended, with the same figures for the first two.

| fault | patch | caught by |
|---|---|---|
| halved_tail | 12 tail units in place of 24, in the generator and the schematic | spec:ugbw_mhz, 4.97 MHz at slow_hot, two of three corners below 10 MHz |
| no_compensation_cap | the Miller capacitor array left out of the layout | spec:phase_margin_deg, -44.2 degrees at fast_cold, all three corners |
| ring_gap | the right side of the ring of opamp_pair_cm left out, the block ring closed | motlay check ring on the op-amp (open substrate ring) |
| ring_gap_block | the right side of the block ring left out, every part's ring closed | motlay check ring on the op-amp (no closed ring encloses the whole block) |

With the halved tail the extracted op-amp reads 7.33, 4.97 and 10.32 MHz at
tt, slow_hot and fast_cold, so the fault fails the row at the two corners
where the intact design passes with the least to spare.

## Operating points

The operating points below come from benches/review/r1_operating_points.sp
with the DAC held in the up state and the inductor feedback of the
integrator bench (`benches/review/run benches/review/r1_operating_points.sp
CORNER`, run on 2026-12-23 on the revised schematic). slow_cold is ss, -40 C, 1.62 V with the
passives high. The margin is |V_ds| - |V_dsat|, and a negative margin is a
device in triode.

| device | slow_cold | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| XM1 (pair) | 168 mV | 418 mV | 310 mV | 551 mV |
| XM2 (pair) | 112 mV | 344 mV | 237 mV | 476 mV |
| XMT (tail) | 210 mV | 256 mV | 293 mV | 236 mV |
| XM3 (fixed half-load) | 919 mV | 740 mV | 547 mV | 871 mV |
| XM6P (second stage) | 649 mV | 822 mV | 619 mV | 1020 mV |
| XM7P (class-AB sink) | 746 mV | 712 mV | 663 mV | 748 mV |
| XMCT (CMFB tail) | 57 mV | 85 mV | 75 mV | 92 mV |
| XM8 (CMFB pair) | 38 mV | 243 mV | 110 mV | 401 mV |
| XMR (reference OTA output) | -36 mV | 224 mV | 169 mV | 326 mV |
| XMPB (reference mirror) | 35 mV | 242 mV | 98 mV | 398 mV |
| XMDP (DAC source) | 67 mV | 106 mV | 107 mV | 109 mV |
| XMDC (source cascode) | 2 mV | 231 mV | 87 mV | 367 mV |
| XMDN (DAC sink) | 254 mV | 302 mV | 272 mV | 317 mV |
| XSNU (on sink switch) | 43 mV | -89 mV | -56 mV | -116 mV |
| XSPU (on source switch) | 117 mV | -27 mV | -163 mV | 58 mV |

The slow and cold crossing is the tight point (R1 of the design review). dacp
sits at 0.105 V there, so the reference OTA's output device XMR is just in
triode and the source cascode XMDC is at the edge. The DAC still delivers
37.7 uA against 41.5 uA at tt, and I_fb*R_in is 1.1 % off vfs
(benches/review/dc_figures.sp at slow_cold), because the reference loop sets
the current and not the device margins. The CMFB pair
keeps 38 mV. The switches are meant to be in triode. The start-up pull-downs
carry no current at any corner.

## Noise

Per-device integrated noise at slow_hot, 20 Hz to 22 kHz, input-referred
(`benches/review/run benches/review/r6_noise_budget.sp slow_hot`, grouped
by benches/review/noise_table.py, run on 2026-12-23 on the revised schematic). That deck uses
ngspice's own totals, which run one grid step past 20 kHz, to 22.4 kHz, so
its total reads 7.65 uVrms where the integrator bench, which integrates by
trapezoids to exactly 22 kHz, reads 7.50 uVrms.

| device | uVrms^2 | share |
|---|---|---|
| XM1, XM2 (pair) | 10.69, 10.66 | 36.5 % |
| XRIP, XRIN (R_in) | 7.07, 7.08 | 24.2 % |
| XRDP (source degeneration) | 9.00 | 15.4 % |
| XRDN (sink degeneration) | 5.72 | 9.8 % |
| XMDP (DAC source) | 2.15 | 3.7 % |
| XMDN (DAC sink) | 2.09 | 3.6 % |
| XM3C, XM4C (feedback half-loads) | 1.51, 1.52 | 5.2 % |
| XM3, XM4 (fixed half-loads) | 0.43, 0.43 | 1.4 % |
| total of the deck | 58.5 | 7.65 uVrms |

The pair's share is mostly flicker noise, which is why the pair is 1000 um^2
a side. The reference branches and the class-AB bias resistors do not
appear, because each stays below 0.2 % of the total. At 100 kHz, above the flicker
corners, R_t reads 66.2 kOhm by .noise against 57.2 kOhm from the
operating-point formula at tt (15.7 %).

## Figures

Every row of the specification, from run C, the whole `signoff run
signoff/integrator_sky130.toml` of 2026-12-23 with the op-amp layout and its
30 samples at tt. The loop rows are on the extracted op-amp, and every other
row is on the schematic of the integrator with the revised op-amp schematic
inside. Run A is the same command on the Step 2 schematic, before the layout.
Run B is `signoff sim signoff/integrator_sky130.toml integrator --corner C` on
the Step 2 schematic for C = slow_hot and fast_cold, each with 30 samples at
its own corner, which no row asks for.

| row | limit | tt | slow_hot | fast_cold | 30 samples at tt |
|---|---|---|---|---|---|
| noise_uvrms | <= 8 uVrms | 6.20 | 7.50 | 5.29 | 6.22 |
| dc_gain_db (extracted) | >= 60 dB | 67.4 | 64.4 | 69.5 | 67.1 |
| ugbw_mhz (extracted) | >= 10 MHz | 15.44 | 10.63 | 21.08 | 15.12 |
| phase_margin_deg (extracted, lower of DM and CM) | >= 55 deg | 68.5 | 74.9 | 59.6 | 67.4 |
| supply_ua | <= 300 uA | 275 | 266 | 287 | 291 |
| psrr_db | >= 50 dB | 59.4 | 54.5 | 59.4 | 58.2 |
| rt_error_pct | <= 20 % | 15.7 | | | |
| jitter_error_pct | <= 15 % | 1.11 | | | |
| hd3_dbc (stretch) | <= -70 dBc | | | -110.9 (worst) | |
| tau_error_pct (stretch) | <= 10 % | 2.4 | **37.6** | **24.3** | 2.7 |
| cm_error_mv | <= 50 mV | 20.2 | 18.2 | 28.0 | 39.7 |
| fs_error_pct | <= 5 % | 0.39 | 0.50 | 0.39 | 1.66 |

The 30-sample column of a row without a sample row of its own comes from the
same samples. Every binding row is met
at the three corners and over the 30 samples. The untrimmed time constant
(stretch) is off by the spread of res_high_po and the MiM capacitor, and needs
a trim.

On the Step 2 schematic (run A) the common-mode margin was 73.8, 78.1 and 69.9 degrees at the three corners,
with the common-mode loop crossing at 2.4, 1.7 and 3.1 MHz. The gain margin of
the differential loop was 8.7, 9.4 and 7.8 dB on the Step 2 schematic, and is
6.4, 6.9 and 5.8 dB on the revised schematic with the longer nulling resistor,
with the phase crossing 180 degrees at 79, 69 and 89 MHz
(benches/review/gain_margin.sp through benches/review/run, both 2026-12-23, at
tt, slow_hot and fast_cold). No row holds the gain margin, and it was not
measured on the extracted op-amp. The output offsets from vcm over the 30
samples at tt are -7.8 to 15.9 mV, and the op-amp's own offset in the loop
bench is -6.1 to 5.6 mV.

Over 30 samples at their own corner (run B), which no row asks for, the
integrator bench reads the following. The supply of the one sample with the
highest class-AB quiescent current passes 300 uA at fast_cold.

| figure | slow_hot | fast_cold |
|---|---|---|
| noise_uvrms | 7.48 to 7.52 | 5.28 to 5.35 |
| psrr_db | 52.3 to 56.1 | 58.8 to 61.5 |
| supply_ua | 253.2 to 276.3 | 269.4 to 303.2 |
| cm_error_mv | 12.3 to 30.6 | 27.2 to 41.2 |
| fs_error_pct | 0.18 to 1.29 | 0.12 to 1.22 |
| sum_excursion_mv | 39.0 to 80.4 | 48.9 to 66.8 |

### Full-scale transient (R2)

A full-scale sine at f_s/128 runs for 136 periods with the DAC running. The
largest summing-node excursion from vcm during a pulse is 50.6, 49.5 and
67.4 mV at tt, slow_hot and fast_cold, and the outputs reach 1.36, 1.25 and
1.48 V (run A). Over the 30 samples at tt the excursion is 41 to 97 mV.

### Attempts on the way

Each of these was run at the corner named, on scratch copies of the cells,
and is not kept.

| change | figure |
|---|---|
| class A at 88.8 uA, 4/0.15 um sink switches | cm_error_mv 67.5 mV at fast_cold |
| class A, four fingers of 16/0.15 um | cm_error_mv 70.3 mV, psrr_db 47.7 dB at slow_hot |
| class A, 16 x 16 um sense capacitors | cm_error_mv 79.4 mV at fast_cold |
| class AB, 40 x 40 um coupling, 1.41 um nulling resistor | 16 degrees of margin at tt |
| class AB, 40 x 40 um coupling, 2.85 um nulling resistor | cm_error_mv 10 mV, psrr_db 47.1 dB at tt |
| class AB, 0.5 um sinks from a single 1/0.5 um diode | supply_ua 307.8 uA in one sample at tt |
| idle class-AB helper beside a class-A sink | cm_error_mv 60.5 to 83.7 mV at fast_cold |
| eight fingers of sink switch | psrr_db 50.5 dB at slow_hot |
| sixteen fingers and the narrow cascode | psrr_db 55.6 dB at tt and fast_cold |

With four fingers of sink switch, holding the drives quiet raised PSRR at
slow_hot from 45.3 to 50.3 dB, so the drive path and the DAC source path were
of similar size there. With the cells as they are, the quiet drives of
benches/review/psrr_drives.sp read 59.0, 54.0 and 60.6 dB against 59.4, 54.1
and 59.5 dB with the drives on vdd (tt, slow_hot, fast_cold, run on
2026-12-23), so the sink switch no longer sets PSRR.

## Time

Run A took 235 s on eight cores, and the same run on two cores (taskset to
two CPUs) took 726 s. The sky130 models load and solve an operating point in
0.18 s with the include lines that signoff writes, so the time went into the
transients of the integrator bench, about a minute each for 33 runs.

With the op-amp layout the loop bench runs on an extracted netlist of about
33,000 elements, and a run takes about a minute on one core with the inner
nodesets. Run C took 11 min 47 s on eight cores with 72 min of CPU time.

The CI table below is from one whole `taskset -c 0,1 bash .ci/run` on a
clean clone of 2902918 (the ring check mended, four faults on the integrator
configuration and two on the grid) with an empty HOME, on 2026-12-23. It
passed in 50.2 minutes on two cores, with 91 minutes of CPU time. The
column before it is the eight-core run of 9f4d288.

| step | eight cores, 9f4d288 | two cores, 2902918 | plan (two cores) |
|---|---|---|---|
| install (venv created) | 19 s | 14 s | 3 min |
| build every GDS and netlist, both layout checks | 14 s | 10 s | 2 min |
| pytest | 269 s (371 tests) | 216 s (404 tests) | 4 min |
| signoff, sky130 primitive grid | 20 s (25 cells, one fault) | 37 s (27 cells, two faults) | 10 min for both grids |
| signoff, sky130 integrator (extracted op-amp) | 1044 s (three faults) | 1851 s (four faults, 342 s of them) | 20 min |
| signoff, sg13g2 integrator | not built | not built | 10 min |
| schematic check, four benches on sky130 | 449 s | 884 s | 8 min with both kits |
| whole run | 1815 s | 3012 s | 60 min limit |

On two cores the sky130 integrator step is 11 minutes over its plan and the
schematic check 7 minutes over, which leaves 10 minutes for the whole sg13g2
configuration. The cuts of design review R11 come before the sg13g2 rows
enter CI.
