* review3: proposed class-AB output stage, corner tt, variant ab
.include models_tt.spice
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
* integrator copy T with 1e12 H DC paths, ideal RZ DAC, input stepped to 0.75 FS after two idle periods
VddT vdd vddT 0
IbT vddT ibT 5u
XT vddT 0 t1 t2 to1 to2 vcm ibT opamp
CT1 to1 0 1p
CT2 to2 0 1p
XRiT2 inA t2 0 sky130_fd_pr__res_high_po_1p41 l=51
XRiT1 inB t1 0 sky130_fd_pr__res_high_po_1p41 l=51
XCoT1 to1 t2 sky130_fd_pr__cap_mim_m3_1 w=121.45 l=121.45
XCoT2 to2 t1 sky130_fd_pr__cap_mim_m3_1 w=121.45 l=121.45
LT1 to1 t2 1e12
LT2 to2 t1 1e12
VinA inA 0 pwl(0 0.9 7.10227e-07 0.9 7.11227e-07 {0.9+0.25*0.75})
VinB inB 0 pwl(0 0.9 7.10227e-07 0.9 7.11227e-07 {0.9-0.25*0.75})
Vup up 0 pwl(0.00000e+00 0 7.10227e-07 0 7.11227e-07 1 8.87784e-07 1 8.88784e-07 0 1.06534e-06 0 1.06634e-06 1 1.24290e-06 1 1.24390e-06 0 1.42045e-06 0 1.42145e-06 1 1.59801e-06 1 1.59901e-06 0 1.77557e-06 0 1.77657e-06 0 1.95313e-06 0 1.95413e-06 0 2.13068e-06 0 2.13168e-06 1 2.30824e-06 1 2.30924e-06 0 2.48580e-06 0 2.48680e-06 1 2.66335e-06 1 2.66435e-06 0 2.84091e-06 0 2.84191e-06 1 3.01847e-06 1 3.01947e-06 0 3.19602e-06 0 3.19702e-06 1 3.37358e-06 1 3.37458e-06 0 3.55114e-06 0 3.55214e-06 1 3.72869e-06 1 3.72969e-06 0 3.90625e-06 0 3.90725e-06 1 4.08381e-06 1 4.08481e-06 0 4.26136e-06 0 4.26236e-06 1 4.43892e-06 1 4.43992e-06 0 4.61648e-06 0 4.61748e-06 0 4.79403e-06 0 4.79503e-06 0 4.97159e-06 0 4.97259e-06 1 5.14915e-06 1 5.15015e-06 0 5.32670e-06 0 5.32770e-06 1 5.50426e-06 1 5.50526e-06 0 5.68182e-06 0 5.68282e-06 1 5.85937e-06 1 5.86037e-06 0 6.03693e-06 0 6.03793e-06 1 6.21449e-06 1 6.21549e-06 0 6.39205e-06 0 6.39305e-06 1 6.56960e-06 1 6.57060e-06 0 6.74716e-06 0 6.74816e-06 1 6.92472e-06 1 6.92572e-06 0 7.10227e-06 0 7.10327e-06 1 7.27983e-06 1 7.28083e-06 0 7.45739e-06 0 7.45839e-06 0 7.63494e-06 0 7.63594e-06 0 7.81250e-06 0 7.81350e-06 1 7.99006e-06 1 7.99106e-06 0 8.16761e-06 0 8.16861e-06 1 8.34517e-06 1 8.34617e-06 0 8.52273e-06 0 8.52373e-06 1 8.70028e-06 1 8.70128e-06 0 8.87784e-06 0 8.87884e-06 1 9.05540e-06 1 9.05640e-06 0 9.23295e-06 0 9.23395e-06 1 9.41051e-06 1 9.41151e-06 0 9.58807e-06 0 9.58907e-06 1 9.76563e-06 1 9.76663e-06 0 9.94318e-06 0 9.94418e-06 1 1.01207e-05 1 1.01217e-05 0 1.02983e-05 0 1.02993e-05 0 1.04759e-05 0 1.04769e-05 0 1.06534e-05 0 1.06544e-05 1 1.08310e-05 1 1.08320e-05 0 1.10085e-05 0 1.10095e-05 1 1.11861e-05 1 1.11871e-05 0 1.13636e-05 0 1.13646e-05 1 1.15412e-05 1 1.15422e-05 0 1.17187e-05 0 1.17197e-05 1 1.18963e-05 1 1.18973e-05 0)
Vdn dn 0 pwl(0.00000e+00 0 7.10227e-07 0 7.11227e-07 0 8.87784e-07 0 8.88784e-07 0 1.06534e-06 0 1.06634e-06 0 1.24290e-06 0 1.24390e-06 0 1.42045e-06 0 1.42145e-06 0 1.59801e-06 0 1.59901e-06 0 1.77557e-06 0 1.77657e-06 1 1.95313e-06 1 1.95413e-06 0 2.13068e-06 0 2.13168e-06 0 2.30824e-06 0 2.30924e-06 0 2.48580e-06 0 2.48680e-06 0 2.66335e-06 0 2.66435e-06 0 2.84091e-06 0 2.84191e-06 0 3.01847e-06 0 3.01947e-06 0 3.19602e-06 0 3.19702e-06 0 3.37358e-06 0 3.37458e-06 0 3.55114e-06 0 3.55214e-06 0 3.72869e-06 0 3.72969e-06 0 3.90625e-06 0 3.90725e-06 0 4.08381e-06 0 4.08481e-06 0 4.26136e-06 0 4.26236e-06 0 4.43892e-06 0 4.43992e-06 0 4.61648e-06 0 4.61748e-06 1 4.79403e-06 1 4.79503e-06 0 4.97159e-06 0 4.97259e-06 0 5.14915e-06 0 5.15015e-06 0 5.32670e-06 0 5.32770e-06 0 5.50426e-06 0 5.50526e-06 0 5.68182e-06 0 5.68282e-06 0 5.85937e-06 0 5.86037e-06 0 6.03693e-06 0 6.03793e-06 0 6.21449e-06 0 6.21549e-06 0 6.39205e-06 0 6.39305e-06 0 6.56960e-06 0 6.57060e-06 0 6.74716e-06 0 6.74816e-06 0 6.92472e-06 0 6.92572e-06 0 7.10227e-06 0 7.10327e-06 0 7.27983e-06 0 7.28083e-06 0 7.45739e-06 0 7.45839e-06 1 7.63494e-06 1 7.63594e-06 0 7.81250e-06 0 7.81350e-06 0 7.99006e-06 0 7.99106e-06 0 8.16761e-06 0 8.16861e-06 0 8.34517e-06 0 8.34617e-06 0 8.52273e-06 0 8.52373e-06 0 8.70028e-06 0 8.70128e-06 0 8.87784e-06 0 8.87884e-06 0 9.05540e-06 0 9.05640e-06 0 9.23295e-06 0 9.23395e-06 0 9.41051e-06 0 9.41151e-06 0 9.58807e-06 0 9.58907e-06 0 9.76563e-06 0 9.76663e-06 0 9.94318e-06 0 9.94418e-06 0 1.01207e-05 0 1.01217e-05 0 1.02983e-05 0 1.02993e-05 1 1.04759e-05 1 1.04769e-05 0 1.06534e-05 0 1.06544e-05 0 1.08310e-05 0 1.08320e-05 0 1.10085e-05 0 1.10095e-05 0 1.11861e-05 0 1.11871e-05 0 1.13636e-05 0 1.13646e-05 0 1.15412e-05 0 1.15422e-05 0 1.17187e-05 0 1.17197e-05 0 1.18963e-05 0 1.18973e-05 0)
BPs1 vddT t1 I=-i(Vref)*v(up)
BPs2 vddT t2 I=-i(Vref)*v(dn)
BPd vddT vcm I=-i(Vref)*(1-v(up)-v(dn))
BNs2 t2 0 I=-i(Vref)*v(up)
BNs1 t1 0 I=-i(Vref)*v(dn)
BNd vcm 0 I=-i(Vref)*(1-v(up)-v(dn))
.nodeset v(to1)=0.9 v(to2)=0.9 v(t1)=0.9 v(t2)=0.9 v(xt.a1)=0.80 v(xt.a2)=0.80 v(xt.tail)=0.35 v(xt.cms)=0.9
.control
set num_threads=1
op
print v(xt.a1) v(xt.b71) v(to1) v(to2) v(t1) v(xt.cms) v(xt.tail) i(VddT) -i(Vref)
tran 0.5n 1.207386e-05 0 1n
let cm = (v(to1)+v(to2))/2-0.9
let isup = -i(VddT)
wrdata tran_tt_ab.txt cm isup v(to1) v(to2) i(v.xt.vi7_1) i(v.xt.vi6_1) v(xt.g71) v(xt.a1) i(v.xt.vi7_2) i(v.xt.vi6_2)
meas tran supply_ua AVG isup from=7.102273e-07 to=1.207386e-05
meas tran cm_max MAX cm from=0 to=1.207386e-05
meas tran cm_min MIN cm from=0 to=1.207386e-05
.endc
.end
