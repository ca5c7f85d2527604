* Two-stage Miller op-amp with resistive common-mode sense, sky130
.subckt motlay_opamp vdd vss inp inn outp outn vcm ibias

* BIAS
* One nfet unit (4/4) carries 1.25 uA and one pfet unit (5/10) 1.25 uA.
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4
XMBP pb ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 mult=2
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=10 m=2 mult=2

* INPUT PAIR AND TAIL
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=24 mult=24
XM1 a inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=100 mult=100
XM2 b inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=100 mult=100

* LOADS
* Half of each load is fixed and half follows the common-mode feedback.
XM3 a pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=10 m=6 mult=6
XM4 b pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=10 m=6 mult=6
XM3C a cmc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=6 mult=6
XM4C b cmc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=6 mult=6

* SECOND STAGES
* Class AB. Each NMOS sink takes its first-stage node through a MiM capacitor
* above about 0.8 MHz and sits at the b7 bias below it, so a DAC pulse turns one
* device up as the other turns down and neither output stage starves. During a
* pulse the PMOS device of the side that sinks I_fb carries about half its idle
* current, so the capacitor is about three times the sink's gate capacitance and
* the NMOS device brings nearly its whole g_m to the loop crossing. The PMOS
* devices are short and wide, so their V_sg leaves the input pair some V_ds at
* ss, -40 C and 1.62 V. With a static DAC current the two devices carry unequal
* currents, and the pair's unequal g_ds there turned supply ripple into a
* differential output.
XM6P outp a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=24 mult=24
XM6N outn b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=24 mult=24
XM7P outp g7p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16
XM7N outn g7n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16
XCAP a g7p sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=12 mult=12
XCAN b g7n sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=12 mult=12
XRBP1 b7 rbp1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBP2 rbp1 rbp2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBP3 rbp2 rbp3 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBP4 rbp3 rbp4 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBP5 rbp4 rbp5 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBP6 rbp5 rbp6 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBP7 rbp6 rbp7 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBP8 rbp7 g7p vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBN1 b7 rbn1 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBN2 rbn1 rbn2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBN3 rbn2 rbn3 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBN4 rbn3 rbn4 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBN5 rbn4 rbn5 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBN6 rbn5 rbn6 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBN7 rbn6 rbn7 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRBN8 rbn7 g7n vss sky130_fd_pr__res_high_po w=0.35 l=50
XMP7 b7 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=10 m=8 mult=8
XMB7 b7 b7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2

* MILLER COMPENSATION
XRZP a za vss sky130_fd_pr__res_high_po w=2.85 l=46 m=2 mult=2
XCCP za outp sky130_fd_pr__cap_mim_m3_1 w=19 l=19 m=4 mult=4
XRZN b zb vss sky130_fd_pr__res_high_po w=2.85 l=46 m=2 mult=2
XCCN zb outn sky130_fd_pr__cap_mim_m3_1 w=19 l=19 m=4 mult=4

* INPUT-PAIR NEUTRALIZATION
* The kit's charge model gives each input device about 1.1 pF of gate-to-drain
* transcapacitance. Its feedforward into a and b sets a right-half-plane zero near
* 65 MHz, which held the loop gain near unity above the nulling zero at -40 C. A
* capacitor from each input to the opposite first-stage node cancels it.
XCNP a inn sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 m=4 mult=4
XCNN b inp sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 m=4 mult=4

* COMMON-MODE SENSE AND FEEDBACK
XRSP1 outp rsp vss sky130_fd_pr__res_high_po w=0.35 l=50
XRSP2 rsp cms vss sky130_fd_pr__res_high_po w=0.35 l=50
XRSN1 outn rsn vss sky130_fd_pr__res_high_po w=0.35 l=50
XRSN2 rsn cms vss sky130_fd_pr__res_high_po w=0.35 l=50
XCSP outp cms sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4 mult=4
XCSN outn cms sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4 mult=4
XMCT ctail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 mult=8
XM8 cmc cms ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
XM9 cmr vcm ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
XMCD cmc cmc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=4 mult=4
XMCR cmr cmr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=4 mult=4

* START-UP
* With resistive feedback around the op-amp the input common mode follows the
* outputs, and a state with both outputs low starves the input pair. kick rises
* only when the sensed common mode falls far below vcm, and pulls a and b down.
XMSU kick pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
XMSD kick cms vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMKA a kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=2 mult=2
XMKB b kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=2 mult=2

* DUMMIES
* The dummy gates that close each diffusion island of the drawn parts, tied off to the rail.
* Written by `motlay dummies motlay_opamp --kit sky130`, and held equal to it by a test.
XD1_pair_in a vss a vss sky130_fd_pr__nfet_01v8 w=10 l=1
XD2_pair_in b vss b vss sky130_fd_pr__nfet_01v8 w=10 l=1
XD3_pair_in b vss b vss sky130_fd_pr__nfet_01v8 w=10 l=1
XD4_pair_in a vss a vss sky130_fd_pr__nfet_01v8 w=10 l=1
XD5_pair_in b vss b vss sky130_fd_pr__nfet_01v8 w=10 l=1
XD6_pair_in a vss a vss sky130_fd_pr__nfet_01v8 w=10 l=1
XD7_pair_in a vss a vss sky130_fd_pr__nfet_01v8 w=10 l=1
XD8_pair_in b vss b vss sky130_fd_pr__nfet_01v8 w=10 l=1
XD1_bank_pfet_bias a vdd a vdd sky130_fd_pr__pfet_01v8 w=5 l=10
XD2_bank_pfet_bias b vdd b vdd sky130_fd_pr__pfet_01v8 w=5 l=10
XD5_bank_pfet_bias b vdd b vdd sky130_fd_pr__pfet_01v8 w=5 l=10
XD6_bank_pfet_bias a vdd a vdd sky130_fd_pr__pfet_01v8 w=5 l=10
XD1_bank_pfet_cmfb a vdd a vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XD2_bank_pfet_cmfb a vdd a vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XD1_pair_cm cmc vss cmc vss sky130_fd_pr__nfet_01v8 w=2 l=1
XD2_pair_cm cmr vss cmr vss sky130_fd_pr__nfet_01v8 w=2 l=1
XD3_pair_cm cmr vss cmr vss sky130_fd_pr__nfet_01v8 w=2 l=1
XD4_pair_cm cmc vss cmc vss sky130_fd_pr__nfet_01v8 w=2 l=1
XD1_pair_kick a vss a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XD2_pair_kick b vss b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XD3_pair_kick b vss b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XD4_pair_kick a vss a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XD2_start_up kick vdd kick vdd sky130_fd_pr__pfet_01v8 w=1 l=4
XD2_start_down kick vss kick vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends motlay_opamp
