#!/bin/sh
L='$PDK_ROOT/sky130A/libs.tech/ngspice'
cat > psrr_$1.cir <<EOD
* psrr_$1: vdd to summing-node current of the PMOS DAC source at 100 kHz, with and without the cascode ($2, $3, $4 C, $5 V)
.param mc_mm_switch=0 mc_pr_switch=0
.include $L/corners/$2.spice
.include $L/r+c/$3.spice
.include $L/r+c/$3__lin.spice
.temp $4
.param vdd=$5 lu=24.6
.subckt u a b
XR a b 0 sky130_fd_pr__res_high_po_1p41 l={lu}
.ends
.subckt u10 a b
X1 a n1 u
X2 n1 n2 u
X3 n2 n3 u
X4 n3 n4 u
X5 n4 n5 u
X6 n5 n6 u
X7 n6 n7 u
X8 n7 n8 u
X9 n8 n9 u
X10 n9 b u
.ends
Vdd vdd 0 dc {vdd} ac 1
Vcm vcm 0 0.9
Eota g0 0 rs vcm 1e4
Rg g0 dacp 1e6
Cg dacp vdd 1u
XRs1 vdd s1 u10
XMP1 rs dacp s1 vdd sky130_fd_pr__pfet_01v8 W=10 L=5 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRrs1 rs r1 u10
XRrs2 r1 r2 u10
XRrs3 r2 r3 u10
XRrs4 r3 r4 u
XRrs5 r4 r5 u
XRrs6 r5 r6 u
XRrs7 r6 r7 u
XRrs8 r7 r8 u
XRrs9 r8 0 u
* A: change 2, source + cascode + switch
XRsa vdd sa u
XMPSa xa dacp sa vdd sky130_fd_pr__pfet_01v8 W=10 L=5 m=80 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPCa ya dacp xa vdd sky130_fd_pr__pfet_01v8 W=10 L=0.25 m=40 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSWa suma 0 ya vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vsuma suma 0 0.9
* B: plan without cascode, source + switch
XRsb vdd sb u
XMPSb yb dacp sb vdd sky130_fd_pr__pfet_01v8 W=10 L=5 m=80 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSWb sumb 0 yb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vsumb sumb 0 0.9
XRin1 t tm u
XRin2 tm 0 u
Vt t 0 0.1
.option num_threads=1
.control
set num_threads=1
op
let rin = 0.1/(-i(vt))
print rin i(vsuma) i(vsumb) v(xa) v(ya) v(yb)
ac lin 1 100k 100k
let ia = mag(i(vsuma))
let ib = mag(i(vsumb))
let psa = -20*log10(ia*op1.rin)
let psb = -20*log10(ib*op1.rin)
print ia ib psa psb
.endc
.end
EOD
