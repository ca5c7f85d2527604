# sky130 first integrator

The first integrator of the modulator is a fully differential active-RC
integrator on sky130A. Two 12 kOhm input resistors and two 29.59 pF MiM
feedback capacitors set R_in*C_o = T_s = 355.1 ns, and a return-to-zero
current DAC feeds I_fb = vfs/R_in back into the summing nodes. The op-amp
(motlay_opamp) is a two-stage Miller amplifier with an NMOS input pair, a
class-AB output stage and a resistive common-mode sense. Both cells are
hand-written SPICE with the kit's devices only (cells/sky130). Both have
layouts drawn from our primitives and wired by our router (see "Op-amp
layout" and "Integrator layout"), and every row is judged on the extracted
netlists, with Magic's capacitance-only ("c") extraction of both cells. The
sections keep the history of the design, each with the runs it came from.
"DAC and loop repair" at the end gives the current design's figures.

## Op-amp

The first stage is an NMOS pair (nfet_01v8, 10/1 um, 100 fingers each side)
on a 30 uA tail. Each load is split in two PMOS halves. One half is a fixed
current source, and the other half takes its gate from the common-mode
feedback. The two halves carry the same current when the output common mode
equals vcm, so the tail and the fixed halves must change together.

Each second stage is a PMOS common-source device (10/0.25 um, 24 fingers) with
an NMOS sink. The PMOS device is short and wide, so its V_sg leaves the input
pair 0.23 V of V_ds above V_dsat at ss, -40 C and 1.62 V (see "Corner crossings"). The sink's
gate sits at the b7 bias through a 0.35 x 400 um res_high_po resistor (eight
50 um segments in series) and takes the first-stage node through 192 um^2 of
MiM capacitor (twelve 4 x 4 um units), so above about 0.8 MHz the sink moves
with the PMOS device and the stage pushes and pulls.
A DAC pulse asks each output for (I_fb + full-scale input current)(1 + (C_L +
C_c)/C_o), about 71 uA at tt and more at fast_cold, where I_fb is 49.6 uA.
A class-A stage at 80 uA starves at fast_cold, and the output common mode then
dips by 70 mV after each pulse. During a static pulse the PMOS device of the
side that sinks I_fb carries about half its idle current, and at slow_hot its
g_m falls from 1.04 to 0.62 mS, below the 10/R_in that the plan asks of the
second stage. The coupling capacitor is therefore about three times the sink's
gate capacitance, so the NMOS device brings nearly its whole g_m to the loop
crossing. Until the repair it was four units, because the first-stage nodes
follow vdd and a larger capacitor cost PSRR through the NMOS switches of the
DAC sink, which the repair removed (see "DAC and loop repair"). The
sink devices are 1/1 um, so their quiescent current stays within a few
percent over mismatch. With 0.5 um devices the supply of one sample reached
307.8 uA.

The Miller capacitors are four 19 x 19 um MiM units on each side, with a
res_high_po nulling resistor of two 2.85 x 46 um segments in parallel
(2.85 x 23 um). The resistor is above 1/g_m of the second stage, so its zero
adds phase at the crossing. The Step 2 schematic had one 40 x 40 um plate
and 2.85 x 13 um, which kept about 8 dB of gain margin
(benches/review/gain_margin.sp). The longer resistor was taken for the layout,
whose wiring capacitance took the unity-gain bandwidth at slow_hot below
10 MHz (see "Op-amp layout"). The 1.41 um wide resistor of the class-A
schematic left 2 dB at fast_cold with the class-AB stage.

Each input device also drives its own drain through the drain-gate
transcapacitance of the kit's charge model (BSIM4 with xpart = 0), 0.92 to
1.13 pF for the 100 fingers of a side. That feedforward puts a right-half-plane
zero near g_m1/C_dg, about 65 MHz at -40 C, which flattens the loop gain above
the nulling zero. Two cross-coupled MiM capacitors of four 11.3 x 11.3 um units
each (XCNP, XCNN, about 1.05 pF) take each input to the opposite first-stage
node and cancel it. With them the loop gain falls through unity once and keeps
at least 10 dB of gain margin at every corner and crossing on the schematic,
which lets the nulling resistor be long enough for the bandwidth during a
pulse at slow_hot. The figures are in "DAC and loop repair". As a check of
the zero's frequency, the operating point at ss, -40 C, 1.62 V with the
passives low gives g_m1 = 0.455 mS and C_dg = 1.13 pF, so g_m1/(2 pi C_dg)
= 64 MHz. Halving the pair's fingers at the same current raised the phase
margin there from 59 to 79 degrees on a scratch copy (30 um segments, 19 um
Miller units, no neutralization), while ideal capacitors put back on the
halved pair from the summing node to ground, to the tail or to the device's
own drain left it at 70 to 78 degrees, which places the loss in
the transcapacitance rather than in the pair's input capacitance.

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
| XM6P, XM6N | pfet | 10/0.25 | 24 | 79.7 uA at rest | second stages |
| XM7P, XM7N | nfet | 1/1 | 16 | 79.7 uA at rest | class-AB sinks |
| XCAP, XCAN | cap_mim_m3_1 | 4/4 | 12 | | sink coupling |
| XRBP1-8, XRBN1-8 | res_high_po | 0.35/50 | 8 in series | | sink bias resistors |
| XMP7, XMB7 | pfet, nfet | 5/10, 1/1 | 8, 2 | 9.9 uA | sink bias |
| XRZP, XRZN | res_high_po | 2.85/46 | 2 in parallel | | nulling resistors |
| XCCP, XCCN | cap_mim_m3_1 | 19/19 | 4 | | Miller capacitors |
| XCNP, XCNN | cap_mim_m3_1 | 11.3/11.3 | 4 | | input-pair neutralization |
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
OTA drives the PMOS diode XMPD through XMR, and the PMOS reference mirror
(XMPD, XMPA, XMPB, each with ten units of degeneration) gives I_r to rs and to
the NMOS reference diode (XMND, 20 units). A 3.2 pF Miller capacitor (XCM)
from the OTA output og to the gate line pd splits the loop's poles, and the OTA
runs on 0.31 uA, so the loop crosses unity at 0.16 to 0.40 MHz with 74 to 79
degrees of margin over the nine corners (see "Corner crossings"). The DAC
devices are ten times the reference devices, so I_fb = 10 I_r and
I_fb*R_in = 0.5 V. The gate lines reach the DAC devices through res_high_po
filters (0.35 x 200 um), and dacp and dacn are ports for the external 1 uF
bypass capacitors that the second review asked for (case 2). The DAC source,
cascode and sink gates sit on the port side of the filters. After power-up,
or after the reference has collapsed, the DAC reaches full scale only once
the 1 uF capacitors on dacp and dacn have charged through the gate-line
filters, several times R_f x 1 uF, and the modulator is overloaded until then.
R_f is about 200 kOhm at tt, so R_f x 1 uF is about 0.2 s. An operating
point of the kit's resistor reads 199.95 kOhm, and the sheet resistance
times the squares gives 325 Ohm x 200 um / 0.326 um (the model's
effective width) = 199.4 kOhm.

The PMOS source (XMDP, one unit of degeneration) has a PMOS cascode (XMDC)
that shares its gate line. The cascode's W/L is five times that of the source,
so the source keeps 0.15 to 0.21 V of V_sd. The NMOS sink (XMDN) has two units
of degeneration. Both steer through low-Vt PMOS switches, to sump, to sumn, or
to the vcm dump in the return-to-zero half. Every switch takes the inverted
drives upb, dnb and rzb from three small inverters in the cell, so the switch
that is on has its gate on vss and a V_sg of vcm. A regular-Vt PMOS switch
saturates wherever its threshold with body effect is above vcm, which it is at
ss, -40 C and 1.62 V.

The sink switches were NMOS devices on the vdd-level drives until the repair
(see "DAC and loop repair"). The gate of the one that was on carried the
supply ripple, near saturation its source followed the gate, and the junction
capacitance of the sink's drain node dnd turned that into current into the
summing node.

| device | type | W/L (um) | fingers | function |
|---|---|---|---|---|
| XRIP1/2, XRIN1/2 | res_high_po | 1.41/24.85 | 2 in series | R_in |
| XCOP, XCON | cap_mim_m3_1 | 30.25/30.25 | 16 | C_o |
| XMOT, XMOA, XMOB | nfet | 1/4, 4/4, 4/4 | 1 | reference OTA |
| XMOC, XMOD | pfet | 4/4 | 1 | OTA load |
| XCM | cap_mim_m3_1 | 14.14/14.14 | 8 | Miller capacitor, og to pd |
| XMR | nfet | 4/4 | 8 | OTA output device |
| XMPD, XMPA, XMPB | pfet | 10/5 | 8 | reference mirror, 10 units each |
| XRREF1 to 36 | res_high_po | 1.41/24.85 | 36 in series | reference resistor |
| XMND | nfet | 10/10 | 4 | NMOS reference diode, 20 units |
| XRFP, XRFN | res_high_po | 0.35/200 | 1 | gate-line filters |
| XMDP | pfet | 10/5 | 80 | DAC source, 1 unit |
| XMDC | pfet | 10/0.25 | 20 | source cascode |
| XSPU, XSPD, XSPZ | pfet_01v8_lvt | 8/0.35 | 1 | source switches |
| XMDN | nfet | 10/10 | 40 | DAC sink, 2 units |
| XSNU, XSND, XSNZ | pfet_01v8_lvt | 8/0.35 | 4 | sink switches |

### Pins

Each port is driven or loaded as the benches place it.

| port | direction | driven by or loaded with |
|---|---|---|
| vdd, vss | supply | the supply (1.8 V, 1.62 to 1.98 V over the corners) and ground |
| inp, inn | input | the differential input, about vcm |
| outp, outn | output | 1 pF each to vss, the next stage's load |
| sump, sumn | inout | nothing in use; the integrator benches close the DC loop with 1e12 H from the opposite output |
| vcm | input | a fixed 0.9 V |
| ibias | input | 5 uA drawn from vdd into the pin |
| up, dn, rz | input | logic levels on vdd |
| dacp | inout | 1 uF to vdd |
| dacn | inout | 1 uF to vss |

The DAC takes full scale only once the capacitors on dacp and dacn have
charged through R_f, about 0.2 s a time constant, after power-up or a
collapse of the reference, and the modulator is overloaded until then.

PSRR rests on the returns of these two capacitors. With a wrong or missing
return it reads, at the three corners and the two slow and cold crossings
(run Z, the DAC and loop repair before the neutralization):

| return | psrr_db |
|---|---|
| dacp to vdd, dacn to vss (as stated) | at least 55.1 dB in runs U, V and W |
| dacp to vss | -2.9 to -2.2 dB |
| dacp open | 7.1 to 12.3 dB |
| dacn to vdd | 2.3 to 2.6 dB |

An on-chip MiM of 20 or 100 pF in place of the external part reads 14.3 or
26.0 dB at tt in run Z, so the external parts stay. With the returns as
stated the current design reads at least 58.7 dB at the three corners and
55.7 dB at the crossings after extraction (runs AA and AB).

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
- The steering switches are low-Vt devices (pfet_01v8_lvt, nfet_01v8_lvt), so
  that the one that is on stays in triode at ss, -40 C and 1.62 V. The layout
  generators need the low-Vt implant for them.
- The router runs on met3 and met4, not met1 and met2. A third fresh reviewer
  saw this change alone, and the findings are P13 to P20 of the design review
  table. Wires over resistors (P13) and mirror-image pins (P15) are taken in
  the integrator layout below.
- The input pair is neutralized by two cross-coupled MiM capacitors, from
  each input to the opposite first-stage node. A fourth fresh reviewer saw
  this change alone, and the findings are N1 and N2 of the design review
  table.

## Op-amp layout

motlay/blocks/opamp.py places seventeen primitives, brings every port of each
up to the routing grid and wires them with motlay/route.py. The layout is
flat, with only the op-amp's ports (and cms, which the loop bench probes)
labelled, and sits in a substrate ring tied to vss. Every primitive keeps its
own ring, so each NMOS device, resistor and capacitor lies in a substrate ring
on vss and each PMOS device in an n-well ring on vdd.

| part | primitive | devices |
|---|---|---|
| opamp_pair_in | pair, cross-quad, nfet 10/1, 25 fingers a unit | XM1, XM2 |
| opamp_pair_out | pair, ABBA, pfet 10/0.25, 12 fingers a unit | XM6P, XM6N |
| opamp_bank_nfet_bias | bank, nfet 4/4, two rows | XMB0, XMBP, XMT, XMCT |
| opamp_bank_pfet_bias | bank, pfet 5/10, two rows | XMPB, XM3, XM4, XMP7 |
| opamp_bank_pfet_cmfb | bank, pfet 2/4 | XMCD, XMCR, XM3C, XM4C |
| opamp_bank_nfet_sink | bank, nfet 1/1 | XM7P, XM7N, XMB7 |
| opamp_pair_cm | pair, ABBA, nfet 2/1 | XM8, XM9 |
| opamp_pair_kick | pair, ABBA, nfet 0.5/0.5 | XMKA, XMKB |
| opamp_start_up, opamp_start_down | one device in its ring | XMSU, XMSD |
| opamp_res_bias | resistor array, 0.35 x 50 um, 8 in series | XRBP, XRBN |
| opamp_res_sense | resistor array, 0.35 x 50 um, 2 in series | XRSP, XRSN |
| opamp_res_zero | resistor array, 2.85 x 46 um, 2 in parallel | XRZP, XRZN |
| opamp_cap_miller | capacitor array, 19 um units, 2 x 4 | XCCP, XCCN |
| opamp_cap_neutral | capacitor array, 11.3 um units, 2 x 4 | XCNP, XCNN |
| opamp_cap_couple | capacitor array, 4 um units, 4 x 6 | XCAP, XCAN |
| opamp_cap_sense | capacitor array, 4 um units, 2 x 4 | XCSP, XCSN |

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
motlay_opamp` on 2026-12-25 (eight cores, one used):

| figure | value |
|---|---|
| parts, escape stubs | 17, 89 |
| routed nets (two or more pins) | 20 |
| vias (via3 sites) | 113 |
| wire length | 5994 um |
| rip-ups | 0 of 40 allowed |
| grid nodes expanded | 107381 |
| routing time | 1.8 s |
| block size | 317.5 x 310.1 um |

The neutralization array sits in the passives row between the coupling and
sense arrays. With it between the nulling resistor and the coupling array,
two escapes on the right side of the coupling array ended 0.3 um apart or
closer on met3 (met3.2 in both DRC decks), so the escape placement does not
yet keep the spacing of every stub in every floorplan.

inp and inn are also brought to two grid nodes that are mirror images about
the block's axis, on the top row inside its ring (`port_pairs` of the plan),
so that a block that places the op-amp can route its inputs as a pair, and
the router joins each to its input pair's gate bus. The crossquad's two gate
buses lie one above the other, so no escape of the pair itself is a mirror
image of the other's. Nets with one pin (vcm, ibias) are not routed, and
their stub carries the port label. Before this (2026-12-23) the op-amp had
18 routed nets, 95 vias and 4893 um of wire. The supply nets take their width from the router's
per-net table, which gives vdd and vss 300 nm today. A wider supply needs
room around every supply pin node, and 1000 nm failed at the first vss stub
that has another net's stub one node away.

### Loop rows after extraction

The tables of this section are of the op-amp before the DAC and loop repair.

The op-amp is now extracted with parasitics "c". Run K is the whole `signoff
run signoff/integrator_sky130.toml` of 2026-12-24 with the op-amp extracted
with "rc" (its spec group ran whole, and it was stopped in the faults), and
run L the same configuration with "c", which passed whole. Wire resistance
raises the loop figures, because it shields part of the wiring capacitance
(3,168 fF in both netlists) from the nodes it loads, so "c" reads the
bandwidth and the margin lower at every corner. The DC gain reads 0.05 dB
higher, against a margin of 3.9 dB. A loop run takes 2.4 s on the "c"
netlist and about 62 s on the "rc" one.

| row | parasitics | tt | slow_hot | fast_cold | worst of 30 samples |
|---|---|---|---|---|---|
| dc_gain_db | "rc", run K | 65.55 | 63.90 | 66.62 | 65.21 |
| | "c", run L | 65.61 | 63.95 | 66.67 | 65.27 |
| ugbw_mhz | "rc", run K | 15.15 | 10.56 | 20.51 | 14.64 |
| | "c", run L | 14.65 | 10.28 | 19.73 | 14.19 |
| phase_margin_deg | "rc", run K | 70.4 | 75.2 | 62.0 | 69.3 |
| | "c", run L | 68.5 | 74.7 | 60.3 | 67.3 |

Runs K and L are on one layout. Run S is the same configuration after the
op-amp's inputs were brought to mirrored nodes (see "Router" under
"Integrator layout"), and passed whole. On its "c" netlist the loop reads
UGBW 14.63, 10.27 and 19.71 MHz (worst sample 14.17 MHz) and phase margin
68.4, 74.7 and 60.2 degrees (worst sample 67.2) at tt, slow_hot and
fast_cold, with the same DC gain as run L.

The table below is from before this change. Its extracted column is the whole
`signoff run signoff/integrator_sky130.toml`
of 2026-12-23 after the crossing mends, on the op-amp layout with parasitics
"rc" (run E). The schematic column is `signoff sim
signoff/integrator_sky130.toml loop --schematic --samples 0` of the same day
on the same schematic (run F). The 30 samples are at tt, and their column
gives the worst sample. Run C, before the crossing mends, read 15.44, 10.63
and 21.08 MHz and 68.5, 74.9 and 59.6 degrees after extraction.

| row | limit | view | tt | slow_hot | fast_cold | 30 samples |
|---|---|---|---|---|---|---|
| dc_gain_db | >= 60 dB | schematic | 65.6 | 64.0 | 66.7 | not run |
| | | extracted | 65.6 | 63.9 | 66.6 | 65.2 |
| ugbw_mhz | >= 10 MHz | schematic | 16.57 | 11.37 | 22.82 | not run |
| | | extracted | 15.15 | 10.56 | 20.51 | 14.64 |
| phase_margin_deg | >= 55 deg | schematic | 75.5 | 79.7 | 68.3 | not run |
| | | extracted | 70.4 | 75.2 | 62.0 | 69.3 |
| gain_margin_db (no row) | | schematic | 6.4 | 6.7 | 6.0 | not run |
| | | extracted | 7.7 | 8.2 | 6.9 | not run |

The phase margin is the lower of the differential and common-mode margins.
On the extracted op-amp the common-mode margin is 70.4, 75.2 and 66.0 degrees
at the three corners and the differential one 70.6, 78.8 and 62.0 degrees.
The gain margin is that of the differential loop where its phase falls through
-180 degrees (at 57, 50 and 65 MHz extracted). Against
benches/review/gain_margin.sp, which reads it on 40 points a decade, the loop
bench's figure on the schematic agreed within 0.1 dB at tt (6.36 and 6.4 dB on
the schematic before the mends), and tests/test_loop_integrator.py holds it to
an analytic three-pole loop within 0.6 dB.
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

Every fault of signoff/integrator_sky130.toml is caught in run S, with both cells drawn and extracted with "c". halved_tail reads 4.86 MHz at slow_hot, and every corner falls below 10 MHz (at most 9.89 MHz). no_compensation_cap reads -41.3 degrees at slow_hot, and every corner fails. Run L caught them with 4.86 MHz and -41.8 degrees. ring_gap and ring_gap_block plant the op-amp's two ring gaps in the integrator (a side of the ring of integrator_ref_pair, a side of the integrator's block ring). On the part fault the check reads an open substrate ring on vss around 8 devices, and on the block fault an open ring around 1,027 devices and no closed ring around the whole block. The figures of run E below, with the op-amp extracted with "rc", are kept for the history.

| fault | patch | caught by |
|---|---|---|
| halved_tail | 12 tail units in place of 24, in the generator and the schematic | spec:ugbw_mhz, 4.86 MHz at slow_hot, all three corners below 10 MHz (run S) |
| no_compensation_cap | the Miller capacitor array left out of the layout | spec:phase_margin_deg, -41.3 degrees at slow_hot, all three corners (run S) |
| ring_gap | the right side of the ring of integrator_ref_pair left out, the integrator's block ring closed | motlay check ring on the integrator (open substrate ring) |
| ring_gap_block | the right side of the integrator's block ring left out, every part's ring closed | motlay check ring on the integrator (no closed ring encloses the whole block) |
| ring_gap_opamp | the right side of the ring of opamp_pair_cm left out, the op-amp's block ring closed | motlay check ring on the op-amp (open substrate ring) |
| ring_gap_opamp_block | the right side of the op-amp's block ring left out, every part's ring closed | motlay check ring on the op-amp (no closed ring encloses the whole block) |

With the halved tail the extracted op-amp reads 4.91 MHz at slow_hot and
10.03 MHz at fast_cold in run E, so the fault fails the row at the two corners
where the intact design passes with the least to spare.

## Integrator layout

motlay/blocks/integrator.py draws motlay_integrator from 25 parts and the
op-amp, and motlay/blocks/assembly.py puts both blocks together. The assembly
places the rows of a floorplan from the bottom up, each centred on x = 0,
draws the block ring, brings every part port up to a met3 grid node, routes
and labels. The op-amp block is placed whole as one part, drawn mirrored, with
its own ring and routing. LVS sees it flattened with the rest and matches it
against the XOA instance of the schematic.

| part | primitive | devices |
|---|---|---|
| integrator_opamp | motlay_opamp, mirrored | XOA |
| integrator_cap | capacitor array, 30.25 um units, 4 x 8 in a ring of dummies | XCOP, XCON |
| integrator_res_in | resistor cross-quad, A B over B A, two units each | XRIP1/2, XRIN1/2 |
| integrator_switch_su, _sz, _sd | one pfet_01v8_lvt 8/0.35, 4 fingers; _sd mirrored | XSNU, XSNZ, XSND |
| integrator_driver_n, _p | bank, nfet 0.5/0.15 and pfet 1/0.15 | XIUN, XIDN, XIZN, XIUP, XIDP, XIZP |
| integrator_switch_pd, _pz, _pu | one pfet_01v8_lvt 8/0.35; _pu mirrored | XSPD, XSPZ, XSPU |
| integrator_dac_cascode | pfet 10/0.25, 20 fingers | XMDC |
| integrator_dac_p1, _p2 | pfet 10/5 row, XMDP halves outside, XMPA, XMPB and XMPD inside | XMDP, XMPD, XMPA, XMPB |
| integrator_dac_n1, _n2 | nfet 10/10 row, XMDN halves outside, XMND inside | XMDN, XMND |
| integrator_res_ref | resistor string of 36, 20, 10, 10, 10, 2 and 1 units | XRREF, XRND, XRPD, XRPA, XRPB, XRDN, XRDP |
| integrator_res_filter | resistor array, 0.35 x 50 um, 4 in series | XRFP, XRFN |
| integrator_cap_miller | capacitor array, 14.14 um units, 2 x 4 | XCM |
| integrator_ref_pair, _load, _sink, _tail | pair 2/4, bank pfet 2/4, bank nfet 4/4, one nfet 1/4 | XMOA/B, XMOC/D, XMR, XMOT |

Each resistor of R_in, the reference and the degeneration is the one
1.41 x 24.85 um unit. The cross-quad puts the two units of each R_in on a
diagonal, so the two resistors share a centroid and the drawing of one is the
mirror image of the other. The reference string places every chain
symmetric about the row centre, with RDP's single unit in the centre slot, so
every chain has its centroid there. The two rows of each DAC bank hold the
same devices, so the reference device of each mirror shares the centroid of
its DAC device. The schematic was revised to what is drawn. XCM became eight
14.14 um units, the same plate area as four 20 um units, because a
capacitor array needs two groups of at least four units, and the 75 dummy
devices of the parts are listed, written by `motlay dummies
motlay_integrator --kit sky130` and held equal to it by a test.

### Floorplan

![motlay_integrator floorplan](motlay_integrator_sky130.png)

The picture is drawn from build/sky130/gds/motlay_integrator.gds by
`python doc/floorplan.py GDS PNG`. The rows are, from the bottom, the op-amp,
the integrating capacitors, R_in, the sink switches, the switch drivers, the
source switches, the source cascode, the two DAC source rows, the two DAC sink
rows, the reference string with the filter resistors and the Miller
capacitor, and the reference OTA. The summing nodes, R_in, C_o and the
switches are mirror images about x = 0.

### Router

sump and sumn, outp and outn are routed as pairs, each net the mirror image of
the other about x = 0, and the escapes of the parts on those nets are placed
as mirror images too. The op-amp's outputs have a pair of grid nodes that are
mirror images in the mirrored op-amp, so outp and outn route as a pair all the
way, and so do sump and sumn, since the op-amp brings its inputs to two
mirrored nodes on its top row (design review L4; before, each joined its
input by a leg of its own, 62 and 80 um long). inp and inn have one stub
each, on R_in, mirror images of each other, which carries the port label.

No block wire runs over a resistor body. The router takes the bodies of
R_in, the reference string, the filter resistors and the op-amp as keep-outs
on met3 and met4, and a test checks the drawn metal. vdd and vss are routed
400 nm wide. The block draws at most 284 uA from vdd (supply_ua at
fast_cold on the schematic), which is 0.71 mA per um of met3 or met4 width.
A wider supply does not route today: 700 and 1000 nm have no room at the vss
pin of the sink switch row, and the router allows no width between 400 and
700 nm at a 700 nm pitch.

The router's figures for this block, from `motlay build --kit sky130
motlay_integrator` on 2026-12-25 (eight cores, one used):

| figure | value |
|---|---|
| parts, pins | 23, 133 |
| routed nets (two or more pins) | 31 |
| vias (via3 sites) | 153 |
| wire length | 12228 um |
| rip-ups | 1 of 60 allowed |
| grid nodes expanded | 2590798 |
| routing time | 53 s |
| block size | 380.5 x 949.9 um |

### Area

The table is generated by `python doc/area.py --kit sky130 motlay_integrator`
from the built GDS. Device area is gate (diffusion under poly), MiM plate and
resistor body, counted on each part's own cell, dummies included.

Generated by `python doc/area.py --kit sky130 motlay_integrator` from build/sky130/gds/motlay_integrator.gds

| Part | Device (um^2) | Placed (um^2) | Placed / device |
|---|---:|---:|---:|
| integrator_opamp (block) | 18,580.42 | 98,455.38 | 5.3 |
| integrator_cap | 54,903.75 | 66,035.41 | 1.2 |
| integrator_res_in | 280.31 | 543.89 | 1.9 |
| integrator_switch_su | 16.80 | 83.69 | 5.0 |
| integrator_switch_sz | 16.80 | 83.69 | 5.0 |
| integrator_switch_sd | 16.80 | 83.69 | 5.0 |
| integrator_switch_pd | 8.40 | 59.39 | 7.1 |
| integrator_switch_pz | 8.40 | 59.39 | 7.1 |
| integrator_switch_pu | 8.40 | 59.39 | 7.1 |
| integrator_dac_p1 | 3,300.00 | 6,567.76 | 2.0 |
| integrator_dac_p2 | 3,300.00 | 6,567.76 | 2.0 |
| integrator_dac_cascode | 55.00 | 213.76 | 3.9 |
| integrator_dac_n1 | 2,800.00 | 4,749.22 | 1.7 |
| integrator_dac_n2 | 2,800.00 | 4,749.22 | 1.7 |
| integrator_res_ref | 3,188.50 | 5,809.08 | 1.8 |
| integrator_res_filter | 175.00 | 457.77 | 2.6 |
| integrator_cap_miller | 4,798.55 | 7,046.43 | 1.5 |
| integrator_ref_pair | 64.00 | 304.87 | 4.8 |
| integrator_ref_load | 48.00 | 232.71 | 4.8 |
| integrator_ref_sink | 160.00 | 424.22 | 2.7 |
| integrator_ref_tail | 12.00 | 89.28 | 7.4 |
| integrator_driver_p | 1.80 | 81.58 | 45.3 |
| integrator_driver_n | 0.90 | 74.21 | 82.5 |
| **Total** | **94,543.83** | **202,831.78** | **2.1** |

- Block bbox: 380.47 x 949.93 um = 361,417.96 um^2
- Sum of placed part areas: 202,831.78 um^2
- Sum of drawn device areas: 94,543.83 um^2
- Block area / device area: 3.8

The table agrees with a count of the drawn units of two parts. integrator_cap holds 60 plates of
30.25 x 30.25 um (32 matched and 28 dummies), 54,903.75 um^2, and
integrator_dac_p1 holds 52 gates of 10 x 5 um and 14 dummy gates, 3,300 um^2,
both as the table gives them.

The block is 3.8 times its drawn device area, against an aim of three. The
capacitor array (1.2) and the DAC banks (1.7 to 2.0) are dense. The rest is
set by the op-amp's own 5.3 and by the single column of rows centred on the
axis: every row is as wide as the widest part (the capacitor array and the
op-amp), so the narrow rows of switches, drivers and R_in leave most of their
width empty. A second column beside the op-amp for the DAC banks and the
reference would take back most of it.

### Sign-off

`signoff run signoff/integrator_sky130.toml` holds both drawn cells and
passed whole in run L (SIGNOFF PASS, 6 min 51 s on eight cores) and, after
the op-amp's inputs were brought to mirrored nodes, in run S (7 min 24 s on
six cores). It passes
DRC (the kit's KLayout deck and Magic's full rules), LVS with pins and sizes,
and extraction on motlay_opamp and motlay_integrator, judges every row on the
extracted netlists at the three corners and over the 30 samples, and catches
the six faults. Both layout checks pass on the integrator in `make`, with
every matched group (R_in against R_in, C_o against C_o, the DAC mirrors, the
reference string's chains) on one centroid.

Both cells are extracted with parasitics "c". The op-amp's reason is in "Loop
rows after extraction" above. An "rc" extraction of the integrator holds
145,133 resistors. Its operating point at slow_hot converged after 21
minutes of gmin stepping on one core, and at tt and fast_cold it had not
converged when stopped after 50 minutes. We measured the wiring
resistance of the paths that carry the integrator's currents on that netlist
(run N: `signoff extract` with "rc" on the layout of run L, and a scratch script that
solves each net's resistor network between two sets of device terminals,
each set tied together):

| path | wiring (ohm) | against |
|---|---|---|
| inp or inn pin to R_in | 8.2 | 0.07 % of R_in |
| DAC switches to R_in on sump or sumn | 45.8 | 0.38 % of R_in |
| R_in to the mean gate of the input pair, current into C_o | 83.6 | 0.70 % of R_in |
| vdd pin to XRDP, then XRDP to the 80 source fingers of XMDP | 92.5 + 128.6 | 3.7 % of XRDP's 6 kOhm |
| XRDN1 to the 40 source fingers of XMDN, and vss pin to XRDN2 | 109.8 + 109.3 | 1.8 % of the sink's 12 kOhm |
| vdd pin to the op-amp's output stages, 24 fingers each | 133 | 38 mV at 284 uA |

The input and summing-node paths add under 1 % to R_in, so we expect "c"
to serve noise_uvrms, cm_error_mv and the time constant, which no "rc" run
has checked (PSRR from the rails' resistance is not checked either). The DAC's
degeneration paths do not: the reference branches run through ten and
twenty units, where the same wiring is ten times smaller in proportion, so
the wiring at the DAC's single units lowers I_fb. With these four
resistances added to the schematic (scratch runs, run O), the source
current falls by 2.9 % at tt, the sink current by 1.6 %, and fs_error_pct
reads 3.14 % at tt, 2.44 % at slow_hot and 3.83 % at fast_cold, against
0.17 to 0.21 % on the "c" netlist and a limit of 5 %. The one "rc"
operating point that converged (slow_hot, 21 minutes) gave a source current
of 33.98 uA and a sink current of 34.22 uA, against 33.98 and 34.29 uA from
the schematic with the added wiring, which confirms the estimate. The row
still holds with this cost, but the samples add up to about 1 % (the worst
sample reads 1.06 % on the "c" netlist), so the margin is small. The mend is
in the layout: the XRDP unit sits in the reference string, two rows away
from the source bank, and the router found no route with dps and dns at
600 to 1,200 nm (the router's pitch is 700 nm, and the supplies take
400 nm). Moving the DAC's degeneration units beside their banks, or giving
their nets a track of their own, would bring the wiring under 1 % of the
unit.

Magic writes every finger of the integrator as its own device (1,027
devices, 822 capacitors), and that netlist simulates about seven times
slower than the schematic: one run of the integrator bench took 518 s of
analysis at tt, against 70 s on the schematic. `make` therefore writes
build/sky130/extracted/motlay_integrator.spice from Magic's netlist with
`motlay merge`, which writes the parallel fingers of one model, size and
nets as one line with m = n (245 lines) and adds the capacitors between the
same two nets. The kit's subcircuits scale their mismatch by 1/sqrt(mult),
so the merged line carries mult = n as well, and the sized resistors
(res_high_po_1p41), through whose inner subcircuit ngspice drops m, stay one
line a unit. signoff takes this netlist as the project's own (`extracted`),
after checking it against the schematic and Magic's capacitance. At tt the
merged netlist gave the same noise (6.191566 uVrms), supply current
(272.936 uA) and R_t from noise (66.47 kOhm) as Magic's, a common-mode
error of 26.49 against 26.48 mV, PSRR 0.05 dB lower and the same time
constant error within 0.001 point (run P: the bench on Magic's netlist in
ngspice, 518 s of analysis, and `signoff sim` on the merged one, 98 s on one
core with the post script).

The R_t formula reads the gm and gmbs of the input pair, its loads and the
DAC devices. Extraction renumbers devices, so the bench lists every
transistor's gm and gmbs with ngspice's show, and benches/integrator_post.py
finds the ones it needs by their terminal nets (gate on sump and a terminal
on xoa_tail for the pair, and so on), summing the fingers of a device and
leaving out shorted dummies. tests/test_loop_integrator.py checks the lookup
against the same devices read by name on the schematic, and runs the bench
on the schematic rewritten flat with renumbered devices, as extraction
writes it, for the same figures.

### Antennas

signoff runs no antenna rules, and the input pair's gates and the DAC's gate
lines hang on long met3 and met4 routes. `motlay check antenna` runs the
antenna rules of the kit's Magic tech file on a flattened cell, and `make`
runs it on both blocks. On the layouts of run L, of run S and of the current
design (`make` of 2026-12-25) it found no violation. The counts are from the
current layout and the times from run S:

| cell | transistors | gate nets | violations | time on one core |
|---|---|---|---|---|
| motlay_opamp | 408 | 16 | 0 | about 1 min |
| motlay_integrator | 696 | 29 | 0 | 5 min 50 s |

The times are from one `motlay check antenna --jobs 2` on two cores. Magic
reports a net only when it fails, so the table gives no margin. A scratch
estimate of the same rule in KLayout put the worst gate net at about 10 % of
the limit in the op-amp and 20 % in the integrator.

The rule for met1 to met3 is a side area (perimeter times the 0.845 um
thickness of met3) of at most 400 times the gate area. tests/test_antenna.py
draws a minimum gate (0.15 x 0.42 um) on met3 wires of 14 and 15 um, for
which the hand calculation gives 395.7 and 422.5, and Magic passes the first and
reports 423.1 for the second. A 100 um wire with an n+ diode at its end
passes. A missing file or cell, a truncated GDS and a layout without
transistors each fail the check.

### Rows after extraction

The table of this section is of the circuit before the DAC and loop repair.

The extracted column is run S (both cells drawn, the integrator from its
merged netlist). The schematic column is the integrator configuration of the
two-core CI run of commit 959bad0, which held the integrator's rows on the
same schematic at the three corners and over the same 30 samples. The loop
rows are in "Loop rows after extraction" above. The samples run at tt, and
their column gives the worst sample.

| row (limit) | view | tt | slow_hot | fast_cold | worst of 30 samples |
|---|---|---|---|---|---|
| noise_uvrms (at most 8) | schematic | 6.19 | 7.49 | 5.29 | 6.22 |
| | extracted | 6.19 | 7.49 | 5.29 | 6.20 |
| supply_ua (at most 300) | schematic | 272.7 | 264.1 | 283.9 | 288.4 |
| | extracted | 272.9 | 264.4 | 284.2 | 287.0 |
| psrr_db (at least 50; samples, stretch, at least 40) | schematic | 55.6 | 57.6 | 56.4 | 54.8 |
| | extracted | 54.7 | 58.1 | 55.4 | 54.2 |
| cm_error_mv (at most 50) | schematic | 22.3 | 21.2 | 29.6 | no sample row |
| | extracted | 26.5 | 23.3 | 38.9 | no sample row |
| fs_error_pct (at most 5) | schematic | 0.20 | 0.20 | 0.24 | no sample row (1.24) |
| | extracted | 0.18 | 0.17 | 0.21 | no sample row (1.06) |
| rt_error_pct (at most 20, tt) | schematic | 15.8 | (17.5) | (15.5) | (16.2) |
| | extracted | 16.1 | (18.0) | (15.8) | (16.3) |
| jitter_error_pct (at most 15, tt) | schematic | 1.60 | | | |
| | extracted | 0.96 | | | |
| hd3_dbc (stretch, at most -70) | schematic | -112.0 | -114.1 | -109.8 | |
| | extracted | -111.9 | -114.1 | -109.8 | |
| tau_error_pct (stretch, at most 10) | schematic | 2.5 | 37.8 | 24.2 | |
| | extracted | 6.9 | 43.0 | 20.6 | |

Figures in parentheses are printed where no row reads them. Every row holds
after extraction at every corner and sample. Run L, before the op-amp's
mirrored input nodes, read within 0.1 of these everywhere except
jitter_error_pct, 1.64 %. The samples of the extracted
view no longer run the 136-period full-scale transient, so cm_error_mv has
no sample figure there.

Run M is `signoff run signoff/integrator_crossings_sky130.toml` of
2026-12-24 with both cells drawn as in run L, and run T the same on the
layout of run S. In run T the loop rows hold at both crossings (UGBW
10.30 MHz at fast_hot_low_high, phase margin 57.9 degrees at
slow_cold_low), and so do noise, supply, cm_error_mv and fs_error_pct at the
slow and cold crossings. PSRR misses there: 47.2 dB at slow_cold_low and
47.8 dB at slow_cold_high (47.2 and 47.7 dB in run M), against 50.5 dB on the schematic at slow_cold_low
(run Q below; 51.2 dB in the run of 2026-12-23, before Step 6 added the drawn
parts' dummies to the schematic and redrew XCM). That row stands in
signoff/pending.

We traced the loss with the bench at slow_cold_low on edited copies of the
merged netlist of run L's layout (run Q, scratch ngspice runs of the bench cut after PSRR,
which read 0.3 dB below run M: 46.9 dB on the unedited copy).
Removing every wiring capacitor gives back only 0.4 dB (47.4 dB), and adding
the largest vdd-to-sumn wiring capacitance (22 fF) to the schematic costs it
only 0.2 dB. The loss is in the junction capacitance that the schematic
leaves out (its devices carry no ad or as). With every transistor's
junction areas set to zero the extracted netlist reads 50.1 dB. Those on
dnd, the node between the DAC sink and its switches, account for 2.2 dB of
the loss, and those on dpd and dpc, above the source switches, for 1.0 dB.
In the up state the sink switch conducts I_fb with its gate on the driver's
high level, which follows vdd. At ss and -40 C the low-Vt switch has little
overdrive, so supply ripple moves its on-resistance and so the voltage at
dnd, and dnd's junction capacitance turns that into a current drawn from
sump alone. The dummy gates at the ends of the DAC sink rows share the drain
diffusion, and hold 234 of the 417 um^2 of junction on dnd.

Neither remedy that we tried on the netlist holds every corner:

| trial on the merged netlist (run Q) | tt | slow_hot | fast_cold | slow_cold_high | slow_cold_low |
|---|---|---|---|---|---|
| as drawn, sink switches 16 fingers | 54.8 | 58.8 | 55.0 | 47.4 | 46.9 |
| sink switches 24 fingers | 50.0 | 51.6 | 50.5 | 51.5 | 49.5 |
| sink switches 32 fingers | 46.9 | 47.7 | 47.6 | 55.5 | 52.0 |
| junction of the sink rows' dummies removed | 54.8 | 58.4 | 55.0 | 49.1 | 48.3 |
| the same, and sink switches 22 fingers | 51.0 | 52.8 | 51.4 | 52.2 | 50.1 |

A wider switch lowers the ripple at dnd, but its gate capacitance couples
the driver's ripple straight into sump at the other corners, the trade that
set its width on the schematic. Moving the sink rows' dummies off dnd (onto
the source side or the rail) and 22 fingers pass every corner by at most
0.1 dB at slow_cold_low, which is no design margin. A mend needs a switch
drive that does not follow vdd or less capacitance on dnd than the sink bank
gives, and both change the DAC, so they wait for a design review. These
trials edit netlists only and are not attempts on the design.

Where the layout cost the most:

- Coupling into the summing nodes and outputs. The wiring adds capacitance
  to C_o's nodes, which moves the integrator's unity-gain frequency down by
  4 % at tt (tau_error_pct 2.5 to 6.9 %), and it raises the common-mode
  error of the full-scale transient by 2 to 9 mV (most at fast_cold).
- The supply's share of PSRR. PSRR falls by 0.8 to 1.0 dB at tt and
  fast_cold and by 4 dB at the slow and cold crossings, where it misses.
  With "c" the supply wiring adds no resistance, so this is capacitive
  coupling from vdd, not drop on the rails.
- Resistance in the DAC paths, which "c" does not see: 3.7 % of the source's
  degeneration unit and 1.8 % of the sink's, worth about 3 to 4 % of
  fs_error_pct (see "Sign-off" above). The R_in path adds under 0.1 %.

## Operating points

The operating points come from benches/review/r1_operating_points.sp with
the DAC held in the up state and the inductor feedback of the integrator bench
(`benches/review/run benches/review/r1_operating_points.sp CORNER`, run on
2026-12-23 on the schematic after the crossing mends, and before them on
0a88ce1). The margin is |V_ds| - |V_dsat|, and a negative margin is a device
in triode. The switches are meant to be in triode, and every other device
listed must stay in saturation. The corner names are those of "Corner
crossings" below. The rows that are not shown keep at least 100 mV at every
corner, except XMCT (57 mV at ss and -40 C). The start-up pull-downs carry no
current at any corner.

| device | tt | slow_hot | fast_cold | slow_cold_high | slow_cold_low | fast_hot_low_low | fast_hot_low_high | slow_hot_low | fast_cold_high |
|---|---|---|---|---|---|---|---|---|---|
| XM2 (pair) | 506 | 413 | 635 | 232 | 227 | 447 | 455 | 405 | 641 |
| XM2 before | 344 | 237 | 476 | 112 | 106 | 240 | 248 | 229 | 482 |
| XM8 (CMFB pair) | 242 | 109 | 401 | **38** | **38** | 109 | 109 | 109 | 401 |
| XMOB (reference OTA) | 223 | 96 | 307 | 354 | 368 | 59 | **41** | 115 | 295 |
| XMR (reference OTA output) | 318 | 279 | 408 | 45 | **23** | 272 | 303 | 247 | 429 |
| XMR before | 224 | 169 | 326 | **-36** | **-86** | 147 | 197 | 119 | 358 |
| XMPB (reference mirror) | 241 | 95 | 396 | **33** | **12** | 97 | 126 | 65 | 419 |
| XMDP (DAC source) | 109 | 108 | 114 | 76 | 68 | 131 | 141 | 98 | 123 |
| XMDC (source cascode) | 313 | 106 | 512 | 174 | 147 | 72 | 91 | 82 | 531 |
| XMDC before | 231 | 87 | 367 | **2** | **-22** | 70 | 89 | 61 | 391 |
| XSNU (on sink switch) | -181 | -115 | -184 | -28 | -25 | -176 | -176 | -115 | -184 |
| XSNU before | -89 | -56 | -116 | **43** | **51** | -72 | -73 | -53 | -116 |
| XSPU (on source switch) | -346 | -448 | -298 | -172 | -168 | -604 | -607 | -445 | -302 |
| XSPU before | -27 | -163 | **58** | **117** | **118** | -249 | -251 | -162 | **56** |

Margins in mV. Bold marks a device out of its region or within 50 mV of it.
At ss and -40 C the gate line pd sits at 0.09 V, because the 10/5 um PMOS
devices of the reference and the DAC source have a threshold of 1.23 V there.
That leaves XMPB and the reference OTA's output device at the edge. The CMFB
pair keeps 38 mV. The rows that these devices bear on hold at that crossing
(fs_error_pct 1.3 %, cm_error_mv 32 mV), so they are left as they are
(design review R19).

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

The table is from the schematic before the crossing mends, and the deck was
not run again after them. The integrator bench reads 7.49 uVrms at slow_hot
after the mends (run E) against 7.50 uVrms before.

## Figures

The tables of this section are of the circuit before the DAC and loop
repair, whose figures are in "DAC and loop repair" at the end.

Every row of the specification, from run E, the whole `signoff run
signoff/integrator_sky130.toml` of 2026-12-23 after the crossing mends, with
the op-amp layout and its 30 samples at tt. The loop rows are on the
extracted op-amp, and every other row is on the schematic of the integrator
with the op-amp schematic inside. Run C is the same command before the
crossing mends, and run A on the Step 2 schematic, before the layout. Run B is
`signoff sim signoff/integrator_sky130.toml integrator --corner C` on the
Step 2 schematic for C = slow_hot and fast_cold, each with 30 samples at its
own corner, which no row asks for.

| row | limit | tt | slow_hot | fast_cold | 30 samples at tt | run C, worst |
|---|---|---|---|---|---|---|
| noise_uvrms | <= 8 uVrms | 6.19 | 7.49 | 5.28 | 6.22 | 7.50 |
| dc_gain_db (extracted) | >= 60 dB | 65.6 | 63.9 | 66.6 | 65.2 | 64.4 |
| ugbw_mhz (extracted) | >= 10 MHz | 15.15 | 10.56 | 20.51 | 14.64 | 10.63 |
| phase_margin_deg (extracted, lower of DM and CM) | >= 55 deg | 70.4 | 75.2 | 62.0 | 69.3 | 59.6 |
| supply_ua | <= 300 uA | 272.7 | 264.1 | 283.9 | 288.3 | 290.9 |
| psrr_db | >= 50 dB | 54.9 | 56.4 | 55.8 | 54.1 | 54.5 |
| rt_error_pct | <= 20 % | 15.7 | | | | 15.7 |
| jitter_error_pct | <= 15 % | 0.42 | | | | 1.11 |
| hd3_dbc (stretch) | <= -70 dBc | -112.0 | -114.1 | -109.8 | | -110.9 |
| tau_error_pct (stretch) | <= 10 % | 2.5 | **37.8** | **24.2** | 2.8 | 37.6 |
| cm_error_mv | <= 50 mV | 22.8 | 21.3 | 30.4 | 39.9 | 39.7 |
| fs_error_pct | <= 5 % | 0.20 | 0.20 | 0.24 | 1.24 | 1.66 |

The 30-sample column of a row without a sample row of its own comes from the
same samples. Every binding row is met at the three corners and over the 30
samples. The untrimmed time constant (stretch) is off by the spread of
res_high_po and the MiM capacitor, and is out of reach without a trim (see
"Untrimmed time constant").

On the Step 2 schematic (run A) the common-mode margin was 73.8, 78.1 and 69.9 degrees at the three corners,
with the common-mode loop crossing at 2.4, 1.7 and 3.1 MHz. The gain margin of
the differential loop was 8.7, 9.4 and 7.8 dB on the Step 2 schematic, and is
6.4, 6.9 and 5.8 dB on the revised schematic with the longer nulling resistor,
with the phase crossing 180 degrees at 79, 69 and 89 MHz
(benches/review/gain_margin.sp through benches/review/run, both 2026-12-23, at
tt, slow_hot and fast_cold). No row holds the gain margin. The loop bench
prints it, and after the crossing mends it reads 7.7, 8.2 and 6.9 dB on the
extracted op-amp (run E). The output offsets from vcm over the 30 samples at
tt are -13.3 to 19.8 mV in run E (-7.8 to 15.9 mV in run C).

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

## Corner crossings

The tables of this section are of the circuit before the DAC and loop repair.

The specification's ranges (ss or ff, 1.62 to 1.98 V, -40 to 125 C, passives
low or high) allow six crossings beyond its three corners. They are the
[[corner]] entries of signoff/crossings_sky130.toml, which includes the locked
limits, and of signoff/crossings_primitives_sky130.toml for the grid.

| crossing | process | temperature | supply | passives |
|---|---|---|---|---|
| slow_cold_high | ss | -40 C | 1.62 V | high |
| slow_cold_low | ss | -40 C | 1.62 V | low |
| fast_hot_low_low | ff | 125 C | 1.62 V | low |
| fast_hot_low_high | ff | 125 C | 1.62 V | high |
| slow_hot_low | ss | 125 C | 1.62 V | low |
| fast_cold_high | ff | -40 C | 1.98 V | high |

`benches/review/crossings` runs each block's shortest bench at all six, one
`signoff sim CONFIG BENCH --corner ... --samples 0` a block: the loop bench on
the op-amp's schematic and on its extracted layout, the integrator bench on
the schematic, and the mirror, pair, resistor and capacitor benches on the
extracted grid. Run G is that script on 0a88ce1 with the gain-margin print of
the loop bench, before any mend. Run H is the same script after the mends
(2026-12-23). The three corners beside them are run C (before) and run E
(after). A crossing costs no sample run.

### Integrator

| row | limit | run | tt | slow_hot | fast_cold | slow_cold_high | slow_cold_low | fast_hot_low_low | fast_hot_low_high | slow_hot_low | fast_cold_high |
|---|---|---|---|---|---|---|---|---|---|---|---|
| noise_uvrms | <= 8 | C, G | 6.20 | 7.50 | 5.29 | 5.67 | 5.29 | 7.00 | 7.54 | 6.97 | 5.68 |
| | | E, H | 6.19 | 7.49 | 5.28 | 5.68 | 5.30 | 6.99 | 7.53 | 6.97 | 5.67 |
| supply_ua | <= 300 | C, G | 275 | 266 | 287 | 264.1 | 281.0 | 282.1 | 267.6 | 281.3 | 271.0 |
| | | E, H | 272.7 | 264.1 | 283.9 | 262.0 | 278.7 | 280.4 | 265.3 | 279.4 | 267.7 |
| psrr_db | >= 50 | C, G | 59.4 | 54.5 | 59.4 | **37.2** | **33.1** | 54.9 | 58.8 | 50.9 | 56.6 |
| | | E, H | 54.9 | 56.4 | 55.8 | 53.7 | 51.2 | 57.2 | 54.4 | 57.9 | 52.8 |
| cm_error_mv | <= 50 | C, G | 20.2 | 18.2 | 28.0 | 21.8 | 30.4 | 27.5 | 16.2 | 31.7 | 18.7 |
| | | E, H | 22.8 | 21.3 | 30.4 | 23.4 | 31.9 | 27.9 | 22.7 | 31.9 | 30.8 |
| fs_error_pct | <= 5 | C, G | 0.39 | 0.50 | 0.39 | 1.15 | 1.56 | 0.46 | 0.38 | 0.64 | 0.38 |
| | | E, H | 0.20 | 0.20 | 0.24 | 0.92 | 1.33 | 0.11 | 0.16 | 0.35 | 0.22 |
| rt_error_pct (tt only) | <= 20 | C, G | 15.7 | | | 12.5 | 15.1 | 20.2 | 17.3 | 20.3 | 12.8 |
| | | E, H | 15.7 | | | 12.8 | 15.6 | 20.4 | 17.4 | 20.5 | 12.8 |
| tau_error_pct (stretch) | <= 10 | C, G | 2.4 | 37.6 | 24.3 | 25.5 | 25.4 | 16.8 | 39.8 | 18.1 | 27.4 |
| | | E, H | 2.5 | 37.8 | 24.2 | 25.6 | 25.4 | 16.7 | 40.0 | 18.0 | 27.5 |

Bold marks a miss of a binding row. rt_error_pct is a row at tt only (a check
of the noise model), so its figures at the crossings judge nothing, and the
20.4 and 20.5 % at the hot crossings with low passives stand as a finding
(design review R21). The samples are not run at the crossings.

### Op-amp loop

| figure | view | run | slow_cold_high | slow_cold_low | fast_hot_low_low | fast_hot_low_high | slow_hot_low | fast_cold_high |
|---|---|---|---|---|---|---|---|---|
| dc_gain_db | schematic | G | 65.1 | 64.8 | 64.2 | 64.5 | 64.1 | 70.0 |
| | | H | 65.7 | 65.5 | 62.4 | 62.6 | 63.7 | 66.9 |
| | extracted | G | 65.0 | 64.6 | 64.1 | 64.4 | 64.0 | 69.9 |
| | | H | 65.7 | 65.4 | 62.3 | 62.5 | 63.6 | 66.9 |
| ugbw_mhz | schematic | G | 23.00 | 22.30 | 13.54 | 11.74 | 13.25 | 25.10 |
| | | H | 23.12 | 22.52 | 13.22 | 11.39 | 13.21 | 23.71 |
| | extracted | G | 21.38 | 19.84 | 12.14 | 10.92 | 11.86 | 23.87 |
| | | H | 21.86 | 20.17 | 11.84 | 10.56 | 11.84 | 22.48 |
| phase_margin_deg | schematic | G | 79.2 | 62.9 | 67.0 | 78.7 | 66.1 | 77.6 |
| | | H | 80.7 | 66.6 | 69.2 | 79.3 | 68.3 | 78.0 |
| | extracted | G | 69.4 | 56.5 | 61.9 | 74.4 | 60.9 | 70.8 |
| | | H | 73.1 | 60.1 | 64.4 | 74.9 | 63.3 | 73.0 |
| gain_margin_db (no row) | schematic | G | 3.7 | 6.2 | 8.8 | 6.4 | 9.1 | 3.1 |
| | | H | 3.4 | 6.1 | 9.0 | 6.4 | 9.1 | 3.2 |
| | extracted | G | 5.1 | 7.0 | 9.4 | 7.9 | 9.6 | 4.5 |
| | | H | 4.9 | 7.0 | 9.7 | 8.0 | 9.8 | 4.7 |

Every loop row is met at every crossing. The least margins are the phase
margin at slow_cold_low and the bandwidth at fast_hot_low_high, and the gain
margin falls below 5 dB at the two crossings with high passives and -40 C
(design review R20).

### Primitive grid

The worst figure over the grid's cells, on the extracted netlists
(`signoff sim signoff/primitives_sky130.toml mirror pair resistor capacitor`
for the three corners and run G for the crossings, 2026-12-23). No primitive
changed in this step.

| row | limit | tt | slow_hot | fast_cold | slow_cold_high | slow_cold_low | fast_hot_low_low | fast_hot_low_high | slow_hot_low | fast_cold_high |
|---|---|---|---|---|---|---|---|---|---|---|
| mirror_ratio_error_pct | <= 0.5 % | 0.096 | 0.073 | 0.137 | 0.071 | 0.071 | 0.126 | 0.126 | 0.073 | 0.137 |
| pair_offset_uv | <= 100 uV | 7.67 | 7.81 | 7.55 | 7.72 | 7.72 | 7.80 | 7.80 | 7.81 | 7.55 |
| resistor_ratio_error_pct | <= 0.2 % | 0.163 | 0.136 | 0.195 | 0.147 | 0.196 | 0.180 | 0.135 | 0.181 | 0.147 |
| capacitor_ratio_error_pct | <= 0.2 % | 2.3e-7 | 2.6e-7 | 2.1e-7 | 2.6e-7 | 2.1e-7 | 2.1e-7 | 2.6e-7 | 2.1e-7 | 2.6e-7 |

Every row is met. The resistor row's worst cell is resistor_array_wide at
slow_cold_low (0.1956 %), set by the wiring of its buses as at fast_cold
(design review R22).

### Mends

Three cases were found and mended on the schematic (design review R17 to
R19).

- PSRR at ss, -40 C and 1.62 V. Regular-Vt switches saturate there, because
  the PMOS switch's threshold with body effect (1.05 V) is above vcm and the
  NMOS switch's (0.91 V) is above vdd - vcm. The on PMOS switch took the
  cascode's V_sd, and the on NMOS switch's source followed its vdd-driven
  gate. Low-Vt switches (pfet_01v8_lvt 8/0.35 um, nfet_01v8_lvt 16/0.15 um)
  took PSRR from 37.2 and 33.1 dB to 44.9 and 42.9 dB. With the supply split
  in a scratch deck, the op-amp and sink-drive path read 46.3 and 44.0 dB and
  the DAC and reference path 54.2 and 53.2 dB. In the static up state the two
  output devices carry unequal currents, node b sits 56 to 80 mV below a, and
  the input pair keeps 147 mV of V_ds, where its two halves' g_ds differ by a
  third. The second-stage PMOS at 10/0.25 um with 24 fingers raises a and b,
  and PSRR read 51.8 and 50.1 dB. Holding the switch drives quiet then gained
  4 dB, so the sink switch went from 12 to 16 fingers, which gives 53.7 and
  51.2 dB and costs 4 dB at tt (58.9 to 54.9 dB). The scans of benches/review/psrr_drives.sp
  on scratch copies read, at the three corners and the two slow and cold
  crossings, a worst of 49.4 dB with 10 fingers, 50.1 with 12, 50.7 with 14,
  51.2 with 16, 51.7 with 18 (53.4 at tt) and 50.1 with 24 (at tt).
- The DAC reference loop oscillated at every corner. Its loop gain
  (`benches/review/reference_loop CORNER`, which opens the loop at the OTA
  input that reads rs) read 64.5 dB crossing unity at 5.1 MHz with -54
  degrees at tt, and in a 40 us transient from the DC point
  (benches/review/reference_settle.sp) rs swung by 915 mV. The OTA tail now
  carries 0.31 uA, a Miller capacitor of four 20 x 20 um units joins og and
  pd in place of the shunt capacitor at og, and XMR has eight units.
- XMDC and XMR were in triode at slow_cold_low. The low-Vt switches and the
  wider XMR mend both (see "Operating points").

| reference loop, after the mends | tt | slow_hot | fast_cold | slow_cold_high | slow_cold_low | fast_hot_low_low | fast_hot_low_high | slow_hot_low | fast_cold_high |
|---|---|---|---|---|---|---|---|---|---|
| DC loop gain (dB) | 67.0 | 57.3 | 69.6 | 67.9 | 65.9 | 51.4 | 47.0 | 59.3 | 69.6 |
| unity-gain frequency (MHz) | 0.260 | 0.157 | 0.402 | 0.248 | 0.287 | 0.232 | 0.185 | 0.195 | 0.324 |
| phase margin (deg) | 76.6 | 78.5 | 74.6 | 76.4 | 77.4 | 77.3 | 76.9 | 78.9 | 73.9 |
| rs swing in 40 us (mV) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

As a hand check at tt, the loop crosses unity near g_m,OTA A_m / (2 pi C_m),
with the mirror stage's gain A_m = g_m,eff 216 kOhm and g_m,eff = g_m / (1 +
(g_m + g_mb) 60 kOhm). The deck's operating point gives g_m,OTA = 2.77 uS,
g_m = 64.3 uS and g_mb = 15.0 uS, so A_m = 2.41 and, with C_m = 3.2 pF, the
crossing is 0.33 MHz against 0.26 MHz simulated. tests/test_reference_loop.py
runs the loop at tt in CI, and requires 45 degrees of our own, which the
first design (tests/faults/reference_shunt_cap.patch) fails with -54 degrees.

Every mend costs no row at any corner or crossing. The op-amp change was
built through motlay/blocks/opamp.py and the schematic together, and run E
signs the op-amp off again after extraction (DRC, LVS, pex, every fault
caught). The DAC switches are now low-Vt, so Step 6 needs the low-Vt implant
in the kit table and the generators.

### Held in CI

signoff/integrator_crossings_sky130.toml (named integrator_sky130-crossings)
holds the integrator's rows at slow_cold_high and slow_cold_low, where PSRR
was missed, and the loop rows on the extracted op-amp at slow_cold_low and
fast_hot_low_high, where the phase margin and the bandwidth are least. It
costs CI two integrator runs, two loop runs and the op-amp's DRC, LVS and
extraction (see "Time"). Its rows are the specification's, with the same
limits, and tests/test_crossings.py holds them equal to the locked file and
its corners equal to those of signoff/crossings_sky130.toml.

### Margin

Four binding rows kept less than a tenth of their limit before this step. The
attempts below were run on scratch copies of the cells
(`signoff sim CONFIG loop integrator --schematic --corner tt,slow_hot,fast_cold
--samples 0`, 2026-12-23), against the schematic after the mends, which reads
11.37 MHz at slow_hot, 68.3 degrees at fast_cold, 283.9 uA and 7.49 uVrms.
The extracted op-amp reads about 7 % less bandwidth and 6 degrees less margin
than its schematic.

| attempt | ugbw_mhz slow_hot | phase_margin_deg fast_cold | supply_ua fast_cold | noise_uvrms slow_hot | cm_error_mv fast_cold | taken |
|---|---|---|---|---|---|---|
| second-stage PMOS 10/0.25 um, 24 fingers (the PSRR mend) | 11.37 | 68.3 | 283.9 | 7.49 | 30.4 | yes |
| class-AB sinks 14 units in place of 16 | 11.00 | 65.8 | 263.9 | 7.50 | 36.7 | no: bandwidth |
| input pair 120 fingers in place of 100 | 11.21 | 62.1 | 283.9 | 7.31 | 29.8 | no: phase margin |
| tail 28 units in place of 24 | 13.81 | 66.8 | 297.1 | 7.44 | **79.6** | no: cm_error_mv |
| tail 32, loads 8 fingers, sinks 14 | 15.18 | 60.8 | 273.6 | 7.37 | 41.3 | no: phase margin |
| the same with five Miller units | 12.34 | 66.6 | 273.6 | 7.37 | 39.1 | no: phase margin |
| the same with sinks of 12 units | 11.66 | 66.1 | 253.8 | 7.38 | 48.8 | no: cm_error_mv |

The phase margin reached a tenth with the PSRR mend (62.0 degrees extracted
at fast_cold against 59.6). The others did not. The supply needs its worst
sample at 270 uA (288.3 uA now), the noise 7.2 uVrms at slow_hot (7.49) and
the bandwidth 11 MHz extracted at slow_hot (10.56). The three trade against
each other through the tail and class-AB currents and the Miller capacitor.
The best taken figures are those of run E. The tail alone breaks the common
mode, because the fixed half-loads must follow it. With tail and loads
scaled, the bandwidth reaches a tenth with five Miller units (about 11.5 MHz
extracted, estimated from the schematic) but the phase margin loses it again
(about 60.3 degrees), so no attempt lifts one row without lowering another.

### Untrimmed time constant

tau_error_pct (stretch) compares the untrimmed R_in C_o with T_s. The kit's
res_high_po has a sheet resistance of 325 Ohm/sq, +45/-48 Ohm/sq at its
corners (+13.8/-14.8 %), a head factor of 1 +- 0.125, and body
coefficients tc1 = 0.514e-3/K and tc2 = 1.22e-6/K^2 about 30 C. cap_mim_m3_1
has 2 fF/um^2, +0.23/-0.22 fF/um^2 at its corners (about 11 %), with no
temperature or voltage term, and cap_mim_m3_2 uses the same parameters. The
resistor and capacitor corners move together in the kit, so process alone
gives about +28/-25 % at one temperature, and the resistor's spread by itself
passes 10 %. No capacitor of the kit falls when the passive corner rises.
The row is out of reach without a trim, and stays on the pending list as
motlay:stretch:tau_error_pct-sky130 with its worst figure (40.0 % at
fast_hot_low_high, run H).

benches/review/tau_spread.sp measures R and C of each choice by small-signal
runs at each corner (2026-12-23). Its 0.05 % at tt and 34.1 % at slow_hot
against the bench's 2.4 and 37.6 % differ by the op-amp's finite gain at
448 kHz (39 at tt), which an AC-only copy of the bench reproduced to 0.01 %.

| attempt | worst tau_error_pct over the nine corners | cost |
|---|---|---|
| R_in and C_o as drawn | 36.2 % (fast_hot_low_high) | |
| 1. two res_high_po units (l = 20.16 um) with one res_xhigh_po piece (5.73/6.07 um) that cancels the temperature coefficient | 30.1 % | every unit of the DAC reference must take the same piece |
| 2. res_generic_po, 2 x 484.8 um | 43.6 % | about 45,000 um^2 with the DAC reference |
| 3. attempt 1 with two series cap_var_lvt varactors in accumulation for C_o | 22.8 % | follows the transistor corner, 3.1 % of capacitance lost at a 0.25 V swing, 14,500 um^2 of n-well a side |

## Time

Run A took 235 s on eight cores, and the same run on two cores (taskset to
two CPUs) took 726 s. The sky130 models load and solve an operating point in
0.18 s with the include lines that signoff writes, so the time went into the
transients of the integrator bench, about a minute each for 33 runs.

With the op-amp layout the loop bench runs on an extracted netlist of about
33,000 elements, and a run takes about a minute on one core with the inner
nodesets. Run C took 11 min 47 s on eight cores with 72 min of CPU time.

Run E took 15 min 25 s on eight cores with 75 min of CPU time. The
integrator bench now takes 45 to 65 s a run on one core, and the loop bench
on the extracted op-amp about 51 s. With the halved tail, a loop run takes
about 100 s on one core, twice the intact one.

The CI table below is from one whole `taskset -c 0,1 bash .ci/run` on a
clean clone of aff7fad (the crossing mends, the crossing configuration, the
schematic check without samples and pytest-xdist) with an empty HOME, on
2026-12-23. It passed in 56.8 minutes on two cores, with 93 minutes of CPU
time. The column before it is the two-core run of 2902918.

| step | two cores, 2902918 | two cores, aff7fad | plan (two cores) |
|---|---|---|---|
| install (venv created) | 14 s | 21 s | 3 min |
| build every GDS and netlist, both layout checks | 10 s | 10 s | 2 min |
| pytest | 216 s (404 tests) | 253 s (427 tests, two workers) | 4 min |
| signoff, sky130 primitive grid | 37 s (27 cells, two faults) | 43 s | 10 min for both grids |
| signoff, sky130 integrator (extracted op-amp) | 1851 s (four faults, 342 s of them) | 2540 s (spec 1716 s, faults 823 s) | 20 min |
| signoff, sky130 crossings | not built | 362 s | |
| signoff, sg13g2 integrator | not built | not built | 10 min |
| schematic check, four benches on sky130 | 884 s (with samples) | 181 s (three corners) | 8 min with both kits |
| whole run | 3012 s | 3409 s | 60 min limit |

The crossing configuration adds 6 minutes: two integrator runs, two loop
runs on the extracted op-amp and the op-amp's DRC, LVS and extraction.
Leaving the samples out of the schematic check saved 12 minutes. The
integrator step grew by 11 minutes, 8 of them in the faults: the two
simulated faults run six loop runs on the extracted op-amp, and with the
halved tail each takes about twice as long as an intact run. Two workers
of pytest-xdist did not shorten the tests on two cores (253 s for 427 tests,
against 216 s for 404 in series), and on four cores they take 110 s.

Two cores leave 3 minutes of the 60, and the sg13g2 configuration has no room.

The integrator layout (commit 8e73be3) took a clean clone with an empty HOME
to 74.8 minutes on two cores (`taskset -c 0,1 bash .ci/run`, 2026-12-23,
green, 134 minutes of CPU time), past the 60 minute limit:

| step | two cores, 8e73be3 |
|---|---|
| install | 21 s |
| pytest | 270 s (511 tests) |
| build every GDS and netlist, both layout checks | 79 s |
| signoff, sky130 primitive grid | 115 s |
| signoff, sky130 integrator (extracted op-amp, integrator on its schematic) | 3101 s |
| signoff, sky130 integrator layout (DRC, LVS, extraction, two ring faults) | 161 s |
| signoff, sky130 crossings | 423 s |
| schematic check, four benches on sky130 | 318 s |
| whole run | 4488 s |

The build grew by the integrator's routing (about a minute). The integrator
configuration grew by 9 minutes and the schematic check by 2, because the
schematic now lists the 75 dummy devices of the drawn parts, which every
integrator, jitter and hd3 run simulates. The layout configuration adds under
3 minutes. The cuts of R11 and a lean deck for the samples are Step 7's, and
the integrator's rows on its extracted netlist would add far more (a run of
the integrator bench takes 15 to 17 minutes there).

The cuts of design review R11 that remain (sample rows read from a deck that
holds only what they need) come before the sg13g2 rows enter CI.

With both cells drawn and extracted (Step 7), one run of each bench at tt on
the extracted netlists took, on one core each (`signoff sim -j 1` under
taskset, run R): integrator 105 s, a mismatch sample of it about 20 s (it
leaves out the full-scale transient), jitter 114 s, hd3 31 s and loop 7 s,
with signoff's own start-up in each. The loop bench took about 62 s on the
op-amp extracted with "rc". The netlists simulated are:

| netlist | devices | resistors | capacitors |
|---|---|---|---|
| motlay_integrator, Magic with "c" | 1,027 (732 transistors, 156 MiM units, 139 resistor units) | 0 | 822 |
| motlay_integrator, merged by `motlay merge` (simulated) | 245 lines | 0 | 822 |
| motlay_integrator, Magic with "rc" (not simulated) | 1,027 | 145,133 | 2,650 |
| motlay_opamp, Magic with "c" (simulated) | 510 | 0 | 172 |
| motlay_opamp, Magic with "rc" (before) | 510 | 33,581 | 684 |

The CI table below is from one whole `taskset -c 0,1 bash .ci/run` on a
clean clone of 8c9704f with an empty HOME, on 2026-12-24. It passed in 35.9
minutes on two cores, with 59 minutes of CPU time. The antenna check came
after it and adds 5 min 51 s on two cores to the build step (one run of
`motlay check antenna --jobs 2` on both blocks).

| step | two cores, 8e73be3 | two cores, 8c9704f | plan (two cores) |
|---|---|---|---|
| install | 21 s | 21 s | 3 min |
| pytest | 270 s (511 tests) | 504 s (563 tests) | 4 min |
| build every GDS and netlist, both layout checks, the merged netlist | 79 s | 112 s | 2 min |
| signoff, sky130 primitive grid | 115 s | 146 s | 10 min for both grids |
| signoff, sky130 integrator (both cells drawn, 33 runs of each bench with samples, six faults) | 3101 s (integrator on its schematic) | 825 s | 20 min |
| signoff, sky130 integrator layout | 161 s | merged into the line above | |
| signoff, sky130 crossings | 423 s | 165 s | |
| signoff, sg13g2 integrator | not built | not built | 10 min |
| schematic check, four benches on sky130 | 318 s | 380 s | 8 min with both kits |
| whole run | 4488 s | 2153 s | 60 min limit |

The integrator configuration fell from 52 to 14 minutes: the op-amp's loop
runs take 2.4 s on its "c" netlist against about 62 s on "rc", the
integrator runs on the merged netlist as fast as on the schematic, and its
30 samples leave out the full-scale transient. pytest grew by 4 minutes.
It now runs the full integrator bench a second time, on the schematic
written flat and renumbered, in the worker that holds the first run
(--dist loadgroup), and the new tests of the merge and the device lookup
add the rest. With the antenna check the
run comes to about 42 minutes on two cores, which leaves about 18 minutes
for the sg13g2 integrator, against the 10 of the plan.

The table below is from one whole `taskset -c 0,1 bash .ci/run` on a clean
clone of 311b24f (the neutralized op-amp and the schematic check at the six
crossings) with an empty HOME, on 2026-12-25. It passed in 42.4 minutes on
two cores, with 69 minutes of CPU time.

| step | two cores, 311b24f |
|---|---|
| install | 17 s |
| pytest | 434 s (632 tests) |
| build every GDS and netlist, the layout checks, the antenna check, the merged netlist | 556 s |
| signoff, sky130 primitive grid | 149 s |
| signoff, sky130 integrator | 729 s |
| signoff, sky130 crossings | 319 s |
| schematic check, five benches at the three corners | 325 s |
| schematic check, loop and block loop at the six crossings | 12 s |
| whole run | 2542 s |

The schematic check at the crossings adds 12 s. About 18 minutes are left
for the sg13g2 integrator.

## DAC and loop repair

The current design differs from the one in the tables above in its DAC sink
switches and in the op-amp's compensation. The sink switches are four fingers
of low-Vt PMOS on the inverted drives upb, dnb and rzb. The class-AB coupling
capacitor has twelve 4 x 4 um units a side, the Miller capacitors are four
19 x 19 um units a side, the nulling resistor is two 2.85 x 46 um segments in
parallel, and the input pair is neutralized by XCNP and XCNN (see "Op-amp").
The loop is judged on the op-amp alone (benches/loop.sp) and inside the
integrator, broken at the bottom plates of C_o, in return to zero and in the
static up state of a pulse (benches/block_loop.py).

The figures come from these runs, all of 2026-12-25 on the same layout:

| run | command | result |
|---|---|---|
| AA | `signoff run signoff/integrator_sky130.toml` | SIGNOFF PASS, 5 min 7 s on eight cores, every fault caught |
| AB | `signoff run signoff/integrator_crossings_sky130.toml` | SIGNOFF PASS, 2 min 33 s |
| AC | the two schematic checks of .ci/run, and `signoff sim signoff/integrator_sky130.toml loop block_loop --schematic --samples 30 --corner tt` | every binding row met, the stretch row tau_error_pct missed |
| AD | `signoff sim signoff/integrator_crossings_sky130.toml loop block_loop --samples 30 --corner fast_cold_high,slow_cold_high,slow_cold_low`, extracted and with --schematic | no row holds these samples |
| AE | `benches/review/crossings integrator_schematic integrator_extracted` | the integrator bench at the six crossings |

### Loop

Every loop falls through unity once. The extracted figures are runs AA and
AB and the schematic ones run AC. The gain margin is printed by both benches
and no row holds it.

| figure | view | tt | slow_hot | fast_cold | slow_cold_high | slow_cold_low | fast_hot_low_low | fast_hot_low_high | slow_hot_low | fast_cold_high |
|---|---|---|---|---|---|---|---|---|---|---|
| op-amp alone, UGBW (MHz) | schematic | 20.32 | 13.95 | 26.97 | 36.01 | 26.18 | 14.49 | 14.02 | 14.44 | 37.95 |
|  | extracted | 16.60 | 11.90 | 21.59 | 24.71 | 20.82 | 12.34 | 12.02 | 12.22 | 26.23 |
| op-amp alone, phase margin (deg) | schematic | 75.1 | 78.3 | 71.9 | 65.2 | 70.3 | 73.9 | 77.8 | 74.1 | 64.5 |
|  | extracted | 70.5 | 74.2 | 62.5 | 64.8 | 60.4 | 68.4 | 73.9 | 66.7 | 65.3 |
| op-amp alone, gain margin (dB) | schematic | 10.8 | 10.2 | 11.8 | 10.5 | 11.9 | 11.7 | 10.5 | 11.4 | 10.5 |
|  | extracted | 14.6 | 14.4 | 15.0 | 13.6 | 15.2 | 16.1 | 14.5 | 16.1 | 13.4 |
| block, return to zero, UGBW (MHz) | schematic | 20.02 | 14.29 | 25.91 | 35.65 | 25.21 | 14.12 | 14.38 | 14.07 | 37.58 |
|  | extracted | 15.48 | 11.55 | 19.69 | 22.34 | 19.05 | 11.56 | 11.69 | 11.45 | 23.57 |
| block, return to zero, phase margin (deg) | schematic | 74.5 | 78.1 | 70.9 | 64.9 | 72.6 | 72.4 | 77.7 | 72.6 | 64.2 |
|  | extracted | 68.8 | 73.5 | 61.5 | 63.7 | 59.6 | 66.4 | 73.3 | 65.0 | 64.6 |
| block, return to zero, gain margin (dB) | schematic | 12.6 | 13.2 | 11.9 | 11.1 | 12.0 | 14.4 | 13.3 | 14.3 | 11.1 |
|  | extracted | 16.0 | 18.0 | 14.2 | 14.3 | 14.2 | 17.9 | 18.0 | 18.0 | 14.3 |
| block, pulse, UGBW (MHz) | schematic | 18.06 | 13.37 | 22.47 | 29.75 | 21.37 | 13.17 | 13.55 | 13.01 | 32.24 |
|  | extracted | 13.79 | 10.63 | 16.88 | 19.05 | 15.93 | 10.51 | 10.84 | 10.29 | 20.47 |
| block, pulse, phase margin (deg) | schematic | 74.2 | 77.9 | 70.5 | 71.5 | 68.9 | 72.2 | 77.5 | 72.4 | 70.3 |
|  | extracted | 66.2 | 73.2 | 59.2 | 65.3 | 56.9 | 63.2 | 73.0 | 61.8 | 66.5 |
| block, pulse, gain margin (dB) | schematic | 12.7 | 13.1 | 12.4 | 11.3 | 12.4 | 14.5 | 13.3 | 14.4 | 11.3 |
|  | extracted | 16.2 | 17.6 | 15.0 | 14.6 | 14.9 | 17.8 | 17.6 | 17.8 | 14.6 |

The least figures are the phase margin during a pulse at ss, -40 C, 1.62 V
with the passives low (56.9 degrees extracted) and the bandwidth during a
pulse at slow_hot and at the hot crossings (10.29 to 10.84 MHz extracted,
least at ss, 125 C, 1.62 V with the passives low). Both move with the nulling resistor in
opposite directions on the extracted layout, and 46 um gives the most of
both. With the segments edited in the extracted netlists, 40, 42 and 44 um
read 55.4, 56.0 and 56.5 degrees against 57.0 degrees, and 10.06, 10.16 and
10.22 MHz against 10.29 MHz. The edited netlists were checked against whole
runs twice. Unedited, they give the figures of runs AA and AB (10.63 MHz
during a pulse at slow_hot, 57.0 against 56.95 degrees at ss, -40 C, 1.62 V,
passives low), and the edit that moved the layout of 38 um segments to 46 um with
the new array predicted 10.66 MHz during a pulse at slow_hot, where the
drawn layout then read 10.63 MHz. At the two cold crossings with the passives high
the schematic keeps 64.2 degrees at least, and the extracted layout 63.7.

Over 30 mismatch samples at tt (runs AA and AC) the least figures are:

| figure | schematic | extracted |
|---|---|---|
| op-amp alone, phase margin (deg) | 74.8 | 70.1 |
| op-amp alone, UGBW (MHz) | 19.51 | 15.74 |
| block, return to zero, phase margin (deg) | 74.2 | 67.6 |
| block, pulse, phase margin (deg) | 73.9 | 65.1 |
| block, pulse, UGBW (MHz) | 17.10 | 13.17 |

Run AD puts 30 samples at the three cold crossings, which the specification
does not ask for. The least phase margin is 60.5 degrees on the schematic
(block, return to zero, at ff, -40 C, 1.98 V, passives high) and 55.9
degrees extracted (block, pulse, at ss, -40 C, 1.62 V, passives low), with
at least 10.4 and 13.3 dB of gain margin.

The cancellation rests on the kit's charge partition. With copies of the
nfet models at xpart = 0.5 the op-amp alone reads 55.2 degrees on the
schematic at ff, -40 C, 1.98 V with the passives high, and with half of
XCNP and XCNN it reads 50.6 degrees there (design review N1). No row runs
these copies.

### Figures

Every row at the three corners and over the 30 samples at tt, from run AA
(extracted) and run AC (schematic, three corners only).

| row | limit | view | tt | slow_hot | fast_cold | worst of 30 samples |
|---|---|---|---|---|---|---|
| noise_uvrms | <= 8 uVrms | schematic | 6.19 | 7.49 | 5.29 | |
| | | extracted | 6.19 | 7.49 | 5.29 | 6.21 |
| dc_gain_db | >= 60 dB | schematic | 65.6 | 64.0 | 66.7 | 65.2 |
| | | extracted | 65.6 | 64.0 | 66.7 | 65.2 |
| supply_ua | <= 300 uA | schematic | 273.3 | 264.6 | 284.7 | |
| | | extracted | 273.5 | 264.9 | 284.8 | 284.8 |
| psrr_db | >= 50 dB | schematic | 58.6 | 57.2 | 59.1 | |
| | | extracted | 60.3 | 58.7 | 60.7 | 58.9 |
| cm_error_mv | <= 50 mV | schematic | 15.9 | 15.5 | 17.6 | |
| | | extracted | 20.6 | 19.2 | 23.5 | |
| fs_error_pct | <= 5 % | schematic | 0.20 | 0.21 | 0.24 | |
| | | extracted | 0.18 | 0.22 | 0.21 | |
| rt_error_pct | <= 20 %, tt | schematic | 15.6 | | | |
| | | extracted | 15.8 | | | |
| jitter_error_pct | <= 15 %, tt | schematic | 1.13 | | | |
| | | extracted | 1.09 | | | |
| hd3_dbc (stretch) | <= -70 dBc | schematic | -112.0 | -114.1 | -109.8 | |
| | | extracted | -112.0 | -114.1 | -109.8 | |
| tau_error_pct (stretch) | <= 10 % | schematic | 2.1 | **37.3** | **24.5** | |
| | | extracted | 6.5 | **42.5** | **20.9** | |

The loop rows are in the table above. At the six crossings (run AE, and
run AB for the five held in CI) the integrator bench reads at worst
7.53 uVrms, 281.4 uA, 54.2 dB of PSRR on the schematic (55.7 dB extracted),
33.0 mV of common-mode error and 1.35 % of full-scale error. rt_error_pct,
a row at tt only, reads 20.3 % on the schematic and 20.6 % extracted at ss,
125 C, 1.62 V with the passives low (design review R21), and tau_error_pct
44.8 % extracted at ff, 125 C, 1.62 V with the passives high.

Every fault of the configuration is caught in run AA. halved_tail reads
5.19 MHz at slow_hot and misses at two of the three corners, and
no_compensation_cap misses at all three, with -8.8 degrees at fast_cold. The
four ring faults fail the ring check.

### Runs U to Z

The design review of the repair (S1 to S5, D1 to D8) cites runs U to Z. They
are of the repair with 40 um nulling segments and 20 um Miller units, before
the neutralization, on 2026-12-24. Their records were not kept apart from the
figures below, which the design review gives.

| run | what was run | figures |
|---|---|---|
| U | `signoff run signoff/integrator_sky130.toml` | PSRR at least 55.1 dB over the three corners and, with V and W, the six crossings, and 56.9 dB over the 30 samples, jitter_error_pct 1.16 % and hd3_dbc -109.8 dBc at worst, tau_error_pct 43.1 % at slow_hot |
| V | `signoff run signoff/integrator_crossings_sky130.toml` | fs_error_pct 1.34 % at ss, -40 C, 1.62 V, passives low |
| W | the six crossings explored (benches/review/crossings) | PSRR 64.5 and 61.3 dB at ss, -40 C, 1.98 V with the passives low and high |
| X | schematic samples with and without mult= | the basis of S5 |
| Y | the netlist of 3a039f8 and edited copies of it | loop in the block during a pulse 9.34 MHz at slow_hot and 9.46 MHz at ff, 125 C, 1.62 V, passives high, 55.3 deg at ss, -40 C, 1.62 V, passives low |
| Z | edited copies of the repaired netlist and bench | the returns of the pin table, 36 um segments at 9.96 MHz during a pulse at slow_hot, outputs held 0.25 V apart at 10.18 and 10.44 MHz (slow_hot) and 57.2 and 57.3 deg |

In those runs the loop inside the block read at least 10.35 MHz and 57.2 deg
during a pulse and 11.15 MHz and 58.6 deg in return to zero at the three
corners and six crossings, and the op-amp alone 11.19 MHz at slow_hot.
