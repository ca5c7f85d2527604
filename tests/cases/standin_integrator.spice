* Stand-in integrator with an ideal op-amp, for the arithmetic of benches/integrator.sp
.subckt motlay_integrator vdd vss inp inn outp outn sump sumn vcm ibias up dn rz dacp dacn
+ params: rin=12k co=29.59p cx=20f ifb=40u ifbsrc=40u cmo=0 rsup=1e15

* The outputs sit cmo above vcm.
VCMO cmref vcm {cmo}
XOA vss sump sumn outp outn cmref standin_core

* INPUT RESISTORS AND INTEGRATING CAPACITORS
* The resistors are the only noisy elements on the signal path.
RIP inp sump {rin}
RIN inn sumn {rin}
COP sump outn {co}
CON sumn outp {co}

* SUPPLY COUPLING
* The only path from vdd to the signal. The bench divides by the vdd transfer,
* which must not be exactly zero.
CX vdd sump {cx}

* SUPPLY CURRENT
RSUP vdd vss {rsup} noisy=0

* DAC
* Ideal sources in the up state, so the bench finds a sink and a source current.
ISINK sump vss {ifb}
ISOURCE vss sumn {ifbsrc}

* OPERATING-POINT PROBES
* The bench reads the voltages at dps and dns and lists gm of every transistor.
* Every terminal is held by an ideal source, so their noise never reaches the outputs.
VLOCAL local vss 1.8
VDPS local dps 0.25
VDACP dps dacp 0.8
VDPD dpd vss 0.6
XMDP dpd dacp dps local sky130_fd_pr__pfet_01v8 w=2 l=2
VDNS dns vss 0.5
VDACN dacn dns 0.8
VDND dnd vss 1.2
XMDN dnd dacn dns vss sky130_fd_pr__nfet_01v8 w=2 l=2

* BIAS PIN
RBIAS ibias vss 100k noisy=0
.ends motlay_integrator

.subckt standin_core vss inp inn outp outn vcm

* IDEAL OP-AMP
* Noiseless, with a differential gain of 1e6 and the output common mode at vcm
EOP outp vcm inp inn 5e5
EON outn vcm inn inp 5e5

* OPERATING-POINT PROBES
* Transistors for the bench's device list, isolated as in the integrator.
VLOCAL local vss 1.8
VG1 g1 vss 0.8
VD1 d1 vss 0.9
XM1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
VG3 local g3 0.8
VD3 d3 vss 0.9
XM3 d3 g3 local local sky130_fd_pr__pfet_01v8 w=2 l=2
XM3C d3 g3 local local sky130_fd_pr__pfet_01v8 w=2 l=2
.ends standin_core
