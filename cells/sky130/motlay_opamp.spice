* Two-stage Miller op-amp with resistive common-mode sense, sky130
.subckt motlay_opamp vdd vss inp inn outp outn vcm ibias

* BIAS
* One nfet unit (8/4) carries 2.5 uA and one pfet unit (10/10) 2.5 uA.
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2
XMBP pb ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 m=1

* INPUT PAIR AND TAIL
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=12
XM1 a inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=100
XM2 b inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=100

* LOADS
* Half of each load is fixed and half follows the common-mode feedback.
XM3 a pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 m=3
XM4 b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 m=3
XM3C a cmc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=3
XM4C b cmc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=3

* SECOND STAGES
* Class AB. Each NMOS sink takes its first-stage node through a small MiM
* capacitor above about 1.3 MHz and sits at the b7 bias below it, so a DAC pulse
* turns one device up as the other turns down and neither output stage starves.
* The first-stage nodes follow vdd, and the current that a larger capacitor
* draws from them costs PSRR.
XM6P outp a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=16
XM6N outn b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=16
XM7P outp g7p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16
XM7N outn g7n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16
XCAP a g7p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCAN b g7n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRBP b7 g7p vss sky130_fd_pr__res_high_po w=0.35 l=400
XRBN b7 g7n vss sky130_fd_pr__res_high_po w=0.35 l=400
XMP7 b7 pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 m=4
XMB7 b7 b7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2

* MILLER COMPENSATION
XRZP a za vss sky130_fd_pr__res_high_po w=2.85 l=13
XCCP za outp sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRZN b zb vss sky130_fd_pr__res_high_po w=2.85 l=13
XCCN zb outn sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* COMMON-MODE SENSE AND FEEDBACK
XRSP outp cms vss sky130_fd_pr__res_high_po w=0.35 l=100
XRSN outn cms vss sky130_fd_pr__res_high_po w=0.35 l=100
XCSP outp cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCSN outn cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMCT ctail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=4
XM8 cmc cms ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
XM9 cmr vcm ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
XMCD cmc cmc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=2
XMCR cmr cmr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=2

* START-UP
* With resistive feedback around the op-amp the input common mode follows the
* outputs, and a state with both outputs low starves the input pair. kick rises
* only when the sensed common mode falls far below vcm, and pulls a and b down.
XMSU kick pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
XMSD kick cms vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMKA a kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMKB b kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends motlay_opamp
