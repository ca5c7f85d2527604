* review3 power-up and supply-droop deck: proposed class-AB output stage, corner ss_cold, variant ab
.include models_ss_cold.spice
.temp -40.0
.param rg=443k
.subckt opamp vdd vss s1 s2 o1 o2 vcm ibias
XNB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XNB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPB0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XNT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
XM1 a1 s1 tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100
XM2 a2 s2 tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100
XPLA1 a1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XPLB1 a1 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XPLA2 a2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XPLB2 a2 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XNTC tc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XC1 cmfb cms tc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XC2 cmd vcm tc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XPC1 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XPC2 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XRS1 o1 cms vss sky130_fd_pr__res_high_po_0p35 l=88.8
XCS1 o1 cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
VI6_1 vdd s6_1 0
XM6_1 o1 a1 s6_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
VI7_1 s7_1 vss 0
XM7_1 o1 g71 s7_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPB7_1 b71 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
XN7D_1 b71 b71 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XRG1 g71 b71 vss sky130_fd_pr__res_high_po_0p35 l=400
XCG1 a1 g71 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ1 a1 z1 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC1 z1 o1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRS2 o2 cms vss sky130_fd_pr__res_high_po_0p35 l=88.8
XCS2 o2 cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
VI6_2 vdd s6_2 0
XM6_2 o2 a2 s6_2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
VI7_2 s7_2 vss 0
XM7_2 o2 g72 s7_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPB7_2 b72 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
XN7D_2 b72 b72 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XRG2 g72 b72 vss sky130_fd_pr__res_high_po_0p35 l=400
XCG2 a2 g72 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ2 a2 z2 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC2 z2 o2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends
.subckt opamp_q vdd vss s1 s2 o1 o2 vcm ibias vb71 vb72
XNB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XNB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPB0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XNT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
XM1 a1 s1 tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100
XM2 a2 s2 tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100
XPLA1 a1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XPLB1 a1 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XPLA2 a2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XPLB2 a2 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XNTC tc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XC1 cmfb cms tc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XC2 cmd vcm tc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XPC1 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XPC2 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XRS1 o1 cms vss sky130_fd_pr__res_high_po_0p35 l=88.8
XCS1 o1 cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
VI6_1 vdd s6_1 0
XM6_1 o1 a1 s6_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
VI7_1 s7_1 vss 0
XM7_1 o1 g71 s7_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
RG1 g71 vb71 {rg} noisy=0
XCG1 a1 g71 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ1 a1 z1 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC1 z1 o1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRS2 o2 cms vss sky130_fd_pr__res_high_po_0p35 l=88.8
XCS2 o2 cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
VI6_2 vdd s6_2 0
XM6_2 o2 a2 s6_2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
VI7_2 s7_2 vss 0
XM7_2 o2 g72 s7_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
RG2 g72 vb72 {rg} noisy=0
XCG2 a2 g72 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ2 a2 z2 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC2 z2 o2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends
.subckt opamp_cb vdd vss s1 s2 o1 o2 vcm ibias
XNB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XNB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPB0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XNT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
XM1 a1 s1 tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100
XM2 a2 s2 tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=100
XPLA1 a1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XPLB1 a1 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XPLA2 a2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XPLB2 a2 cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XNTC tc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XC1 cmfb cmsg tc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
VCMB cmsg cms dc 0 ac 1
XC2 cmd vcm tc vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XPC1 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XPC2 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
XRS1 o1 cms vss sky130_fd_pr__res_high_po_0p35 l=88.8
XCS1 o1 cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
VI6_1 vdd s6_1 0
XM6_1 o1 a1 s6_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
VI7_1 s7_1 vss 0
XM7_1 o1 g71 s7_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPB7_1 b71 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
XN7D_1 b71 b71 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XRG1 g71 b71 vss sky130_fd_pr__res_high_po_0p35 l=400
XCG1 a1 g71 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ1 a1 z1 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC1 z1 o1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRS2 o2 cms vss sky130_fd_pr__res_high_po_0p35 l=88.8
XCS2 o2 cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
VI6_2 vdd s6_2 0
XM6_2 o2 a2 s6_2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
VI7_2 s7_2 vss 0
XM7_2 o2 g72 s7_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XPB7_2 b72 pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
XN7D_2 b72 b72 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XRG2 g72 b72 vss sky130_fd_pr__res_high_po_0p35 l=400
XCG2 a2 g72 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ2 a2 z2 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC2 z2 o2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends

Vdd vdd 0 1.62
Vcm vcm 0 0.9
Vref rr 0 0.5
XRref rr 0 0 sky130_fd_pr__res_high_po_1p41 l=51
* loop copies: closed by R_in, C_o, R_f=R_in, 1 pF loads, probe at both outputs
.subckt loopc vdd vcm o1 o2 l1 l2
Ib vdd ib 5u
XO vdd 0 s1 s2 o1 o2 vcm ib opamp
CL1 o1 0 1p
CL2 o2 0 1p
XRi1 s1 vcm 0 sky130_fd_pr__res_high_po_1p41 l=51
XRi2 s2 vcm 0 sky130_fd_pr__res_high_po_1p41 l=51
XCo1 l1 s2 sky130_fd_pr__cap_mim_m3_1 w=121.45 l=121.45
XCo2 l2 s1 sky130_fd_pr__cap_mim_m3_1 w=121.45 l=121.45
XRf1 l1 s2 0 sky130_fd_pr__res_high_po_1p41 l=51
XRf2 l2 s1 0 sky130_fd_pr__res_high_po_1p41 l=51
.ends
.subckt loope vdd vcm o1 o2
Ib vdd ib 5u
XO vdd 0 s1 s2 o1 o2 vcm ib opamp_cb
CL1 o1 0 1p
CL2 o2 0 1p
XRi1 s1 vcm 0 sky130_fd_pr__res_high_po_1p41 l=51
XRi2 s2 vcm 0 sky130_fd_pr__res_high_po_1p41 l=51
XCo1 o1 s2 sky130_fd_pr__cap_mim_m3_1 w=121.45 l=121.45
XCo2 o2 s1 sky130_fd_pr__cap_mim_m3_1 w=121.45 l=121.45
XRf1 o1 s2 0 sky130_fd_pr__res_high_po_1p41 l=51
XRf2 o2 s1 0 sky130_fd_pr__res_high_po_1p41 l=51
.ends
* P1: starts at 1.8 V in the intended state, supply ramps to 1.62 V; P2: power-up 0 to 1.62 V in 10 us
VP1 vp1 0 pwl(0 1.8 2u 1.8 22u 1.62)
XP1 vp1 vcm p1o1 p1o2 p1o1 p1o2 loopc
VP2 vp2 0 pwl(0 0 10u 1.62)
XP2 vp2 vcm p2o1 p2o2 p2o1 p2o2 loopc
.nodeset v(p1o1)=0.9 v(p1o2)=0.9 v(xp1.s1)=0.9 v(xp1.s2)=0.9 v(xp1.xo.a1)=0.8 v(xp1.xo.a2)=0.8 v(xp1.xo.tail)=0.35 v(xp1.xo.cms)=0.9
.control
set num_threads=1
op
print v(p1o1) v(xp1.xo.a1)
tran 5n 40u 0 20n
wrdata pwrnodes_ss_cold.txt v(xp2.xo.pb) v(xp2.xo.tail) v(xp2.xo.a1) v(xp2.xo.a2) v(xp2.xo.cmfb) v(xp2.xo.tc) v(xp2.xo.cmd) v(xp2.xo.cms) v(xp2.xo.s6_1) v(xp2.xo.s6_2) v(xp2.xo.b71) v(xp2.xo.b72) v(xp2.xo.g71) v(xp2.xo.g72) v(xp2.xo.z1) v(xp2.xo.z2) v(xp2.s1) v(xp2.s2) v(p2o1) v(p2o2)
wrdata pwr_ss_cold.txt v(vp1) v(p1o1) v(p1o2) v(xp1.xo.a1) v(vp2) v(p2o1) v(p2o2) v(xp2.xo.a1) v(xp2.xo.tail)
.endc
.end
