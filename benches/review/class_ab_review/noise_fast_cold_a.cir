* review3: proposed class-AB output stage, corner fast_cold, variant a
.include models_fast_cold.spice
.temp -40.0
.param rg=443k
.subckt opamp vdd vss s1 s2 o1 o2 vcm ibias
XNB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XNB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XPB0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XNT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
XM1 a1 s1 tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=100 m=100
XM2 a2 s2 tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=100 m=100
XPLA1 a1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XPLB1 a1 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XPLA2 a2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XPLB2 a2 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XNTC tc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XC1 cmfb cms tc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
XC2 cmd vcm tc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
XPC1 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XPC2 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XRS1 o1 cms vss sky130_fd_pr__res_high_po_0p35 l=88.8
XCS1 o1 cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
VI6_1 vdd s6_1 0
XM6_1 o1 a1 s6_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=16 m=16
VI7_1 s7_1 vss 0
XM7_1 o1 g71 s7_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XPB7_1 b71 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2
XN7D_1 b71 b71 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XRG1 g71 b71 vss sky130_fd_pr__res_high_po_0p35 l=400
XCG1 vss g71 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ1 a1 z1 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC1 z1 o1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRS2 o2 cms vss sky130_fd_pr__res_high_po_0p35 l=88.8
XCS2 o2 cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
VI6_2 vdd s6_2 0
XM6_2 o2 a2 s6_2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=16 m=16
VI7_2 s7_2 vss 0
XM7_2 o2 g72 s7_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XPB7_2 b72 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2
XN7D_2 b72 b72 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XRG2 g72 b72 vss sky130_fd_pr__res_high_po_0p35 l=400
XCG2 vss g72 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ2 a2 z2 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC2 z2 o2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends
.subckt opamp_q vdd vss s1 s2 o1 o2 vcm ibias vb71 vb72
XNB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XNB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XPB0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XNT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
XM1 a1 s1 tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=100 m=100
XM2 a2 s2 tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=100 m=100
XPLA1 a1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XPLB1 a1 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XPLA2 a2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XPLB2 a2 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XNTC tc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XC1 cmfb cms tc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
XC2 cmd vcm tc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
XPC1 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XPC2 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XRS1 o1 cms vss sky130_fd_pr__res_high_po_0p35 l=88.8
XCS1 o1 cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
VI6_1 vdd s6_1 0
XM6_1 o1 a1 s6_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=16 m=16
VI7_1 s7_1 vss 0
XM7_1 o1 g71 s7_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
RG1 g71 vb71 {rg} noisy=0
XCG1 vss g71 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ1 a1 z1 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC1 z1 o1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRS2 o2 cms vss sky130_fd_pr__res_high_po_0p35 l=88.8
XCS2 o2 cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
VI6_2 vdd s6_2 0
XM6_2 o2 a2 s6_2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=16 m=16
VI7_2 s7_2 vss 0
XM7_2 o2 g72 s7_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
RG2 g72 vb72 {rg} noisy=0
XCG2 vss g72 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ2 a2 z2 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC2 z2 o2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends
.subckt opamp_cb vdd vss s1 s2 o1 o2 vcm ibias
XNB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XNB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XPB0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XNT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
XM1 a1 s1 tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=100 m=100
XM2 a2 s2 tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=100 m=100
XPLA1 a1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XPLB1 a1 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XPLA2 a2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XPLB2 a2 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
XNTC tc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XC1 cmfb cmsg tc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
VCMB cmsg cms dc 0 ac 1
XC2 cmd vcm tc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
XPC1 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XPC2 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XRS1 o1 cms vss sky130_fd_pr__res_high_po_0p35 l=88.8
XCS1 o1 cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
VI6_1 vdd s6_1 0
XM6_1 o1 a1 s6_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=16 m=16
VI7_1 s7_1 vss 0
XM7_1 o1 g71 s7_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XPB7_1 b71 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2
XN7D_1 b71 b71 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XRG1 g71 b71 vss sky130_fd_pr__res_high_po_0p35 l=400
XCG1 vss g71 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ1 a1 z1 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC1 z1 o1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRS2 o2 cms vss sky130_fd_pr__res_high_po_0p35 l=88.8
XCS2 o2 cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
VI6_2 vdd s6_2 0
XM6_2 o2 a2 s6_2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=16 m=16
VI7_2 s7_2 vss 0
XM7_2 o2 g72 s7_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
XPB7_2 b72 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2
XN7D_2 b72 b72 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XRG2 g72 b72 vss sky130_fd_pr__res_high_po_0p35 l=400
XCG2 vss g72 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ2 a2 z2 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC2 z2 o2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends

Vdd vdd 0 1.98
Vcm vcm 0 0.9
Vref rr 0 0.5
XRref rr 0 0 sky130_fd_pr__res_high_po_1p41 l=51
* noise copies with the DAC held in one state (ideal, noiseless): Q full, R with a noiseless XM7 gate bias
.subckt noisec vdd vcm o1 o2 vb1 vb2 ia q1 q2
Ib vdd ib 5u
XO vdd 0 q1 q2 o1 o2 vcm ib opamp
C1 o1 0 1p
C2 o2 0 1p
XRi2 ia q2 0 sky130_fd_pr__res_high_po_1p41 l=51
XRi1 ib2 q1 0 sky130_fd_pr__res_high_po_1p41 l=51
Vib2 ib2 0 0.9
XCo1 o1 q2 sky130_fd_pr__cap_mim_m3_1 w=121.45 l=121.45
XCo2 o2 q1 sky130_fd_pr__cap_mim_m3_1 w=121.45 l=121.45
L1 o1 q2 1e12
L2 o2 q1 1e12
.ends
.subckt noisecq vdd vcm o1 o2 vb1 vb2 ia q1 q2
Ib vdd ib 5u
XO vdd 0 q1 q2 o1 o2 vcm ib vb1 vb2 opamp_q
C1 o1 0 1p
C2 o2 0 1p
XRi2 ia q2 0 sky130_fd_pr__res_high_po_1p41 l=51
XRi1 ib2 q1 0 sky130_fd_pr__res_high_po_1p41 l=51
Vib2 ib2 0 0.9
XCo1 o1 q2 sky130_fd_pr__cap_mim_m3_1 w=121.45 l=121.45
XCo2 o2 q1 sky130_fd_pr__cap_mim_m3_1 w=121.45 l=121.45
L1 o1 q2 1e12
L2 o2 q1 1e12
.ends
VddQ vdd vddQ dc 0 ac 0
XQ vddQ vcm qo1 qo2 0 0 qia qs1 qs2 noisec
BQp vddQ qs1 I=-i(Vref)
BQn qs2 0 I=-i(Vref)
VqA qia 0 dc 0.9 ac 1
VddR vdd vddR 0
XR vddR vcm ro1 ro2 vr71 vr72 ria rs1 rs2 noisecq
BRp vddR rs1 I=-i(Vref)
BRn rs2 0 I=-i(Vref)
Vr71 vr71 0 0.6
Vr72 vr72 0 0.6
VrA ria 0 dc 0.9 ac 1
.nodeset v(qo1)=0.9 v(qo2)=0.9 v(xq.q1)=0.9 v(xq.q2)=0.9 v(xq.xo.a1)=0.98 v(xq.xo.a2)=0.98 v(xq.xo.tail)=0.35 v(xq.xo.cms)=0.9 v(ro1)=0.9 v(ro2)=0.9 v(xr.q1)=0.9 v(xr.q2)=0.9 v(xr.xo.a1)=0.98 v(xr.xo.a2)=0.98 v(xr.xo.tail)=0.35 v(xr.xo.cms)=0.9
.control
set num_threads=1
op
print v(qo1) v(qo2) v(xq.xo.a1) v(xq.xo.a2) i(v.xq.xo.vi6_1) i(v.xq.xo.vi6_2) i(v.xq.xo.vi7_1) i(VddQ) i(VddR)
let vb = v(xq.xo.b71)
alter Vr71 dc = vb
alter Vr72 dc = vb
op
print v(ro1) v(xr.xo.g71) i(v.xr.xo.vi7_1)
ac lin 1 100k 100k
let hin = mag(v(qo1)-v(qo2))
print hin
alter VqA acmag = 0
alter VddQ acmag = 1
ac lin 1 100k 100k
let hdd = mag(v(qo1)-v(qo2))
print hdd
noise v(qo1,qo2) VqA dec 20 20 22k
print inoise_total
noise v(ro1,ro2) VrA dec 20 20 22k
print inoise_total
.endc
.end
