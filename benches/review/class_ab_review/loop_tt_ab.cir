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
VddE vdd vddE 0
XE vddE vcm oe1 oe2 loope
VddA vdd vddA 0
XA vddA vcm oa1 oa2 la1 la2 loopc
VA1 la1 oa1 dc 0 ac 0.5
VA2 la2 oa2 dc 0 ac 0.5 180
VddB vdd vddB 0
XB vddB vcm ob1 ob2 lb1 lb2 loopc
VB1 lb1 ob1 0
VB2 lb2 ob2 0
IB1 0 lb1 dc 0 ac 0.5
IB2 0 lb2 dc 0 ac 0.5 180
VddC vdd vddC 0
XC vddC vcm oc1 oc2 lc1 lc2 loopc
VC1 lc1 oc1 dc 0 ac 0.5
VC2 lc2 oc2 dc 0 ac 0.5
VddD vdd vddD 0
XD vddD vcm od1 od2 ld1 ld2 loopc
VD1 ld1 od1 0
VD2 ld2 od2 0
ID1 0 ld1 dc 0 ac 0.5
ID2 0 ld2 dc 0 ac 0.5
.nodeset v(oa1)=0.9 v(oa2)=0.9 v(xa.s1)=0.9 v(xa.s2)=0.9 v(xa.xo.a1)=0.80 v(xa.xo.a2)=0.80 v(xa.xo.tail)=0.35 v(xa.xo.cms)=0.9 v(ob1)=0.9 v(ob2)=0.9 v(xb.s1)=0.9 v(xb.s2)=0.9 v(xb.xo.a1)=0.80 v(xb.xo.a2)=0.80 v(xb.xo.tail)=0.35 v(xb.xo.cms)=0.9 v(oc1)=0.9 v(oc2)=0.9 v(xc.s1)=0.9 v(xc.s2)=0.9 v(xc.xo.a1)=0.80 v(xc.xo.a2)=0.80 v(xc.xo.tail)=0.35 v(xc.xo.cms)=0.9 v(od1)=0.9 v(od2)=0.9 v(xd.s1)=0.9 v(xd.s2)=0.9 v(xd.xo.a1)=0.80 v(xd.xo.a2)=0.80 v(xd.xo.tail)=0.35 v(xd.xo.cms)=0.9 v(oe1)=0.9 v(oe2)=0.9 v(xe.s1)=0.9 v(xe.s2)=0.9 v(xe.xo.a1)=0.80 v(xe.xo.a2)=0.80 v(xe.xo.tail)=0.35 v(xe.xo.cms)=0.9
.control
set num_threads=1
op
print v(oa1) v(oa2) v(xa.s1) v(xa.xo.a1) v(xa.xo.tail) v(xa.xo.cmfb) v(xa.xo.b71) i(VddA)
print i(v.xa.xo.vi6_1) i(v.xa.xo.vi7_1)
print @m.xa.xo.xm6_1.msky130_fd_pr__pfet_01v8[gm] @m.xa.xo.xm7_1.msky130_fd_pr__nfet_01v8[gm] @m.xa.xo.xm1.msky130_fd_pr__nfet_01v8[gm]
print @m.xa.xo.xm6_1.msky130_fd_pr__pfet_01v8[vdsat] @m.xa.xo.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xa.xo.xnt.msky130_fd_pr__nfet_01v8[vds]
ac dec 40 1 1e9
let tvd = -(v(oa1)-v(oa2))/(v(la1)-v(la2))
let iop = i(VB1)-i(VB2)
let tid = iop/(1-iop)
let td = (tvd*tid-1)/(tvd+tid+2)
let tvc = -(v(oc1)+v(oc2))/(v(lc1)+v(lc2))
let iopc = i(VD1)+i(VD2)
let tic = iopc/(1-iopc)
let tc = (tvc*tic-1)/(tvc+tic+2)
let tc = -v(xe.xo.cms)/v(xe.xo.cmsg)
wrdata ac_tt_ab.txt td tc
.endc
.end
