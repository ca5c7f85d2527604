* review3 mismatch deck (30 copies, tt, per-instance agauss): proposed class-AB output stage, corner tt, variant ab
.include models_tt_mm.spice
.temp 27.0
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
XCG1 a1 g71 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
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
XCG2 a2 g72 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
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
XCG1 a1 g71 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ1 a1 z1 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC1 z1 o1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRS2 o2 cms vss sky130_fd_pr__res_high_po_0p35 l=88.8
XCS2 o2 cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15
VI6_2 vdd s6_2 0
XM6_2 o2 a2 s6_2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=16 m=16
VI7_2 s7_2 vss 0
XM7_2 o2 g72 s7_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16
RG2 g72 vb72 {rg} noisy=0
XCG2 a2 g72 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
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
XCG1 a1 g71 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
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
XCG2 a2 g72 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ2 a2 z2 vss sky130_fd_pr__res_high_po_2p85 l=13
XCC2 z2 o2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends

Vdd vdd 0 1.8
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
Vs0 vdd vs0 0
XM0 vs0 vcm m0o1 m0o2 m0o1 m0o2 loopc
Vs1 vdd vs1 0
XM1 vs1 vcm m1o1 m1o2 m1o1 m1o2 loopc
Vs2 vdd vs2 0
XM2 vs2 vcm m2o1 m2o2 m2o1 m2o2 loopc
Vs3 vdd vs3 0
XM3 vs3 vcm m3o1 m3o2 m3o1 m3o2 loopc
Vs4 vdd vs4 0
XM4 vs4 vcm m4o1 m4o2 m4o1 m4o2 loopc
Vs5 vdd vs5 0
XM5 vs5 vcm m5o1 m5o2 m5o1 m5o2 loopc
Vs6 vdd vs6 0
XM6 vs6 vcm m6o1 m6o2 m6o1 m6o2 loopc
Vs7 vdd vs7 0
XM7 vs7 vcm m7o1 m7o2 m7o1 m7o2 loopc
Vs8 vdd vs8 0
XM8 vs8 vcm m8o1 m8o2 m8o1 m8o2 loopc
Vs9 vdd vs9 0
XM9 vs9 vcm m9o1 m9o2 m9o1 m9o2 loopc
Vs10 vdd vs10 0
XM10 vs10 vcm m10o1 m10o2 m10o1 m10o2 loopc
Vs11 vdd vs11 0
XM11 vs11 vcm m11o1 m11o2 m11o1 m11o2 loopc
Vs12 vdd vs12 0
XM12 vs12 vcm m12o1 m12o2 m12o1 m12o2 loopc
Vs13 vdd vs13 0
XM13 vs13 vcm m13o1 m13o2 m13o1 m13o2 loopc
Vs14 vdd vs14 0
XM14 vs14 vcm m14o1 m14o2 m14o1 m14o2 loopc
Vs15 vdd vs15 0
XM15 vs15 vcm m15o1 m15o2 m15o1 m15o2 loopc
Vs16 vdd vs16 0
XM16 vs16 vcm m16o1 m16o2 m16o1 m16o2 loopc
Vs17 vdd vs17 0
XM17 vs17 vcm m17o1 m17o2 m17o1 m17o2 loopc
Vs18 vdd vs18 0
XM18 vs18 vcm m18o1 m18o2 m18o1 m18o2 loopc
Vs19 vdd vs19 0
XM19 vs19 vcm m19o1 m19o2 m19o1 m19o2 loopc
Vs20 vdd vs20 0
XM20 vs20 vcm m20o1 m20o2 m20o1 m20o2 loopc
Vs21 vdd vs21 0
XM21 vs21 vcm m21o1 m21o2 m21o1 m21o2 loopc
Vs22 vdd vs22 0
XM22 vs22 vcm m22o1 m22o2 m22o1 m22o2 loopc
Vs23 vdd vs23 0
XM23 vs23 vcm m23o1 m23o2 m23o1 m23o2 loopc
Vs24 vdd vs24 0
XM24 vs24 vcm m24o1 m24o2 m24o1 m24o2 loopc
Vs25 vdd vs25 0
XM25 vs25 vcm m25o1 m25o2 m25o1 m25o2 loopc
Vs26 vdd vs26 0
XM26 vs26 vcm m26o1 m26o2 m26o1 m26o2 loopc
Vs27 vdd vs27 0
XM27 vs27 vcm m27o1 m27o2 m27o1 m27o2 loopc
Vs28 vdd vs28 0
XM28 vs28 vcm m28o1 m28o2 m28o1 m28o2 loopc
Vs29 vdd vs29 0
XM29 vs29 vcm m29o1 m29o2 m29o1 m29o2 loopc
.nodeset v(m0o1)=0.9 v(m0o2)=0.9 v(xm0.s1)=0.9 v(xm0.s2)=0.9 v(xm0.xo.a1)=0.78 v(xm0.xo.a2)=0.78 v(xm0.xo.tail)=0.37 v(xm0.xo.cms)=0.9 v(m1o1)=0.9 v(m1o2)=0.9 v(xm1.s1)=0.9 v(xm1.s2)=0.9 v(xm1.xo.a1)=0.78 v(xm1.xo.a2)=0.78 v(xm1.xo.tail)=0.37 v(xm1.xo.cms)=0.9 v(m2o1)=0.9 v(m2o2)=0.9 v(xm2.s1)=0.9 v(xm2.s2)=0.9 v(xm2.xo.a1)=0.78 v(xm2.xo.a2)=0.78 v(xm2.xo.tail)=0.37 v(xm2.xo.cms)=0.9 v(m3o1)=0.9 v(m3o2)=0.9 v(xm3.s1)=0.9 v(xm3.s2)=0.9 v(xm3.xo.a1)=0.78 v(xm3.xo.a2)=0.78 v(xm3.xo.tail)=0.37 v(xm3.xo.cms)=0.9 v(m4o1)=0.9 v(m4o2)=0.9 v(xm4.s1)=0.9 v(xm4.s2)=0.9 v(xm4.xo.a1)=0.78 v(xm4.xo.a2)=0.78 v(xm4.xo.tail)=0.37 v(xm4.xo.cms)=0.9 v(m5o1)=0.9 v(m5o2)=0.9 v(xm5.s1)=0.9 v(xm5.s2)=0.9 v(xm5.xo.a1)=0.78 v(xm5.xo.a2)=0.78 v(xm5.xo.tail)=0.37 v(xm5.xo.cms)=0.9 v(m6o1)=0.9 v(m6o2)=0.9 v(xm6.s1)=0.9 v(xm6.s2)=0.9 v(xm6.xo.a1)=0.78 v(xm6.xo.a2)=0.78 v(xm6.xo.tail)=0.37 v(xm6.xo.cms)=0.9 v(m7o1)=0.9 v(m7o2)=0.9 v(xm7.s1)=0.9 v(xm7.s2)=0.9 v(xm7.xo.a1)=0.78 v(xm7.xo.a2)=0.78 v(xm7.xo.tail)=0.37 v(xm7.xo.cms)=0.9 v(m8o1)=0.9 v(m8o2)=0.9 v(xm8.s1)=0.9 v(xm8.s2)=0.9 v(xm8.xo.a1)=0.78 v(xm8.xo.a2)=0.78 v(xm8.xo.tail)=0.37 v(xm8.xo.cms)=0.9 v(m9o1)=0.9 v(m9o2)=0.9 v(xm9.s1)=0.9 v(xm9.s2)=0.9 v(xm9.xo.a1)=0.78 v(xm9.xo.a2)=0.78 v(xm9.xo.tail)=0.37 v(xm9.xo.cms)=0.9 v(m10o1)=0.9 v(m10o2)=0.9 v(xm10.s1)=0.9 v(xm10.s2)=0.9 v(xm10.xo.a1)=0.78 v(xm10.xo.a2)=0.78 v(xm10.xo.tail)=0.37 v(xm10.xo.cms)=0.9 v(m11o1)=0.9 v(m11o2)=0.9 v(xm11.s1)=0.9 v(xm11.s2)=0.9 v(xm11.xo.a1)=0.78 v(xm11.xo.a2)=0.78 v(xm11.xo.tail)=0.37 v(xm11.xo.cms)=0.9 v(m12o1)=0.9 v(m12o2)=0.9 v(xm12.s1)=0.9 v(xm12.s2)=0.9 v(xm12.xo.a1)=0.78 v(xm12.xo.a2)=0.78 v(xm12.xo.tail)=0.37 v(xm12.xo.cms)=0.9 v(m13o1)=0.9 v(m13o2)=0.9 v(xm13.s1)=0.9 v(xm13.s2)=0.9 v(xm13.xo.a1)=0.78 v(xm13.xo.a2)=0.78 v(xm13.xo.tail)=0.37 v(xm13.xo.cms)=0.9 v(m14o1)=0.9 v(m14o2)=0.9 v(xm14.s1)=0.9 v(xm14.s2)=0.9 v(xm14.xo.a1)=0.78 v(xm14.xo.a2)=0.78 v(xm14.xo.tail)=0.37 v(xm14.xo.cms)=0.9 v(m15o1)=0.9 v(m15o2)=0.9 v(xm15.s1)=0.9 v(xm15.s2)=0.9 v(xm15.xo.a1)=0.78 v(xm15.xo.a2)=0.78 v(xm15.xo.tail)=0.37 v(xm15.xo.cms)=0.9 v(m16o1)=0.9 v(m16o2)=0.9 v(xm16.s1)=0.9 v(xm16.s2)=0.9 v(xm16.xo.a1)=0.78 v(xm16.xo.a2)=0.78 v(xm16.xo.tail)=0.37 v(xm16.xo.cms)=0.9 v(m17o1)=0.9 v(m17o2)=0.9 v(xm17.s1)=0.9 v(xm17.s2)=0.9 v(xm17.xo.a1)=0.78 v(xm17.xo.a2)=0.78 v(xm17.xo.tail)=0.37 v(xm17.xo.cms)=0.9 v(m18o1)=0.9 v(m18o2)=0.9 v(xm18.s1)=0.9 v(xm18.s2)=0.9 v(xm18.xo.a1)=0.78 v(xm18.xo.a2)=0.78 v(xm18.xo.tail)=0.37 v(xm18.xo.cms)=0.9 v(m19o1)=0.9 v(m19o2)=0.9 v(xm19.s1)=0.9 v(xm19.s2)=0.9 v(xm19.xo.a1)=0.78 v(xm19.xo.a2)=0.78 v(xm19.xo.tail)=0.37 v(xm19.xo.cms)=0.9 v(m20o1)=0.9 v(m20o2)=0.9 v(xm20.s1)=0.9 v(xm20.s2)=0.9 v(xm20.xo.a1)=0.78 v(xm20.xo.a2)=0.78 v(xm20.xo.tail)=0.37 v(xm20.xo.cms)=0.9 v(m21o1)=0.9 v(m21o2)=0.9 v(xm21.s1)=0.9 v(xm21.s2)=0.9 v(xm21.xo.a1)=0.78 v(xm21.xo.a2)=0.78 v(xm21.xo.tail)=0.37 v(xm21.xo.cms)=0.9 v(m22o1)=0.9 v(m22o2)=0.9 v(xm22.s1)=0.9 v(xm22.s2)=0.9 v(xm22.xo.a1)=0.78 v(xm22.xo.a2)=0.78 v(xm22.xo.tail)=0.37 v(xm22.xo.cms)=0.9 v(m23o1)=0.9 v(m23o2)=0.9 v(xm23.s1)=0.9 v(xm23.s2)=0.9 v(xm23.xo.a1)=0.78 v(xm23.xo.a2)=0.78 v(xm23.xo.tail)=0.37 v(xm23.xo.cms)=0.9 v(m24o1)=0.9 v(m24o2)=0.9 v(xm24.s1)=0.9 v(xm24.s2)=0.9 v(xm24.xo.a1)=0.78 v(xm24.xo.a2)=0.78 v(xm24.xo.tail)=0.37 v(xm24.xo.cms)=0.9 v(m25o1)=0.9 v(m25o2)=0.9 v(xm25.s1)=0.9 v(xm25.s2)=0.9 v(xm25.xo.a1)=0.78 v(xm25.xo.a2)=0.78 v(xm25.xo.tail)=0.37 v(xm25.xo.cms)=0.9 v(m26o1)=0.9 v(m26o2)=0.9 v(xm26.s1)=0.9 v(xm26.s2)=0.9 v(xm26.xo.a1)=0.78 v(xm26.xo.a2)=0.78 v(xm26.xo.tail)=0.37 v(xm26.xo.cms)=0.9 v(m27o1)=0.9 v(m27o2)=0.9 v(xm27.s1)=0.9 v(xm27.s2)=0.9 v(xm27.xo.a1)=0.78 v(xm27.xo.a2)=0.78 v(xm27.xo.tail)=0.37 v(xm27.xo.cms)=0.9 v(m28o1)=0.9 v(m28o2)=0.9 v(xm28.s1)=0.9 v(xm28.s2)=0.9 v(xm28.xo.a1)=0.78 v(xm28.xo.a2)=0.78 v(xm28.xo.tail)=0.37 v(xm28.xo.cms)=0.9 v(m29o1)=0.9 v(m29o2)=0.9 v(xm29.s1)=0.9 v(xm29.s2)=0.9 v(xm29.xo.a1)=0.78 v(xm29.xo.a2)=0.78 v(xm29.xo.tail)=0.37 v(xm29.xo.cms)=0.9
.control
set num_threads=1
op
print i(Vs0) i(v.xm0.xo.vi7_1) i(v.xm0.xo.vi7_2) v(m0o1) v(m0o2)
print i(Vs1) i(v.xm1.xo.vi7_1) i(v.xm1.xo.vi7_2) v(m1o1) v(m1o2)
print i(Vs2) i(v.xm2.xo.vi7_1) i(v.xm2.xo.vi7_2) v(m2o1) v(m2o2)
print i(Vs3) i(v.xm3.xo.vi7_1) i(v.xm3.xo.vi7_2) v(m3o1) v(m3o2)
print i(Vs4) i(v.xm4.xo.vi7_1) i(v.xm4.xo.vi7_2) v(m4o1) v(m4o2)
print i(Vs5) i(v.xm5.xo.vi7_1) i(v.xm5.xo.vi7_2) v(m5o1) v(m5o2)
print i(Vs6) i(v.xm6.xo.vi7_1) i(v.xm6.xo.vi7_2) v(m6o1) v(m6o2)
print i(Vs7) i(v.xm7.xo.vi7_1) i(v.xm7.xo.vi7_2) v(m7o1) v(m7o2)
print i(Vs8) i(v.xm8.xo.vi7_1) i(v.xm8.xo.vi7_2) v(m8o1) v(m8o2)
print i(Vs9) i(v.xm9.xo.vi7_1) i(v.xm9.xo.vi7_2) v(m9o1) v(m9o2)
print i(Vs10) i(v.xm10.xo.vi7_1) i(v.xm10.xo.vi7_2) v(m10o1) v(m10o2)
print i(Vs11) i(v.xm11.xo.vi7_1) i(v.xm11.xo.vi7_2) v(m11o1) v(m11o2)
print i(Vs12) i(v.xm12.xo.vi7_1) i(v.xm12.xo.vi7_2) v(m12o1) v(m12o2)
print i(Vs13) i(v.xm13.xo.vi7_1) i(v.xm13.xo.vi7_2) v(m13o1) v(m13o2)
print i(Vs14) i(v.xm14.xo.vi7_1) i(v.xm14.xo.vi7_2) v(m14o1) v(m14o2)
print i(Vs15) i(v.xm15.xo.vi7_1) i(v.xm15.xo.vi7_2) v(m15o1) v(m15o2)
print i(Vs16) i(v.xm16.xo.vi7_1) i(v.xm16.xo.vi7_2) v(m16o1) v(m16o2)
print i(Vs17) i(v.xm17.xo.vi7_1) i(v.xm17.xo.vi7_2) v(m17o1) v(m17o2)
print i(Vs18) i(v.xm18.xo.vi7_1) i(v.xm18.xo.vi7_2) v(m18o1) v(m18o2)
print i(Vs19) i(v.xm19.xo.vi7_1) i(v.xm19.xo.vi7_2) v(m19o1) v(m19o2)
print i(Vs20) i(v.xm20.xo.vi7_1) i(v.xm20.xo.vi7_2) v(m20o1) v(m20o2)
print i(Vs21) i(v.xm21.xo.vi7_1) i(v.xm21.xo.vi7_2) v(m21o1) v(m21o2)
print i(Vs22) i(v.xm22.xo.vi7_1) i(v.xm22.xo.vi7_2) v(m22o1) v(m22o2)
print i(Vs23) i(v.xm23.xo.vi7_1) i(v.xm23.xo.vi7_2) v(m23o1) v(m23o2)
print i(Vs24) i(v.xm24.xo.vi7_1) i(v.xm24.xo.vi7_2) v(m24o1) v(m24o2)
print i(Vs25) i(v.xm25.xo.vi7_1) i(v.xm25.xo.vi7_2) v(m25o1) v(m25o2)
print i(Vs26) i(v.xm26.xo.vi7_1) i(v.xm26.xo.vi7_2) v(m26o1) v(m26o2)
print i(Vs27) i(v.xm27.xo.vi7_1) i(v.xm27.xo.vi7_2) v(m27o1) v(m27o2)
print i(Vs28) i(v.xm28.xo.vi7_1) i(v.xm28.xo.vi7_2) v(m28o1) v(m28o2)
print i(Vs29) i(v.xm29.xo.vi7_1) i(v.xm29.xo.vi7_2) v(m29o1) v(m29o2)
.endc
.end
