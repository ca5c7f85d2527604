#!/usr/bin/env python3
"""Generate review decks: a reconstruction of the proposed op-amp (class-AB
output as in plan_change.md) with loop-gain probes, an integrator transient
with an ideal RZ DAC, and a noise comparison. Usage: gen.py corner vdd temp"""
import sys
corner, vdd, temp = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
variant = sys.argv[4] if len(sys.argv) > 4 else "ab"
fsc = float(sys.argv[5]) if len(sys.argv) > 5 else 0.75   # ab | a (g7 tied to b7 at DC and AC)
fs = 2.816e6; Ts = 1/fs
N = 32                      # periods of transient
pat = ([1]*3 + [-1] + [1]*4) if fsc == 0.75 else ([1]*7 + [-1] + [1]*8)  # 7:1 for 0.75 FS, 15:1 for 0.875 FS
data = (pat*((N//len(pat))+1))[:N]
tr = 1e-9

def pwl(sel):
    pts = [(0, 0)]
    for k, d in enumerate(data):
        t0 = (k+2)*Ts          # two idle periods first
        v = 1 if d == sel else 0
        pts += [(t0, 0), (t0+tr, v), (t0+Ts/2, v), (t0+Ts/2+tr, 0)]
    return " ".join(f"{t:.5e} {v}" for t, v in pts)

KP = 4
N_ = "sky130_fd_pr__nfet_01v8"; P_ = "sky130_fd_pr__pfet_01v8"
def mos(name, d, g, s, b, typ, w, l, m=1):
    a = w*0.29; p = 2*(w+0.29)
    return f"X{name} {d} {g} {s} {b} {typ} w={w} l={l} ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g} mult={m} m={m}\n"

def opamp(nm, quiet=False, cmb=False):
    t = f".subckt {nm} vdd vss s1 s2 o1 o2 vcm ibias" + (" vb71 vb72" if quiet else "") + "\n"
    t += mos("NB0", "ibias", "ibias", "vss", "vss", N_, 2, 2)
    t += mos("NB1", "pb", "ibias", "vss", "vss", N_, 2, 2)
    t += mos("PB0", "pb", "pb", "vdd", "vdd", P_, 4*KP, 2)
    t += mos("NT", "tail", "ibias", "vss", "vss", N_, 2, 2, 6)
    t += mos("M1", "a1", "s1", "tail", "vss", N_, 10, 1, 100)
    t += mos("M2", "a2", "s2", "tail", "vss", N_, 10, 1, 100)
    for k in "12":
        t += mos(f"PLA{k}", f"a{k}", "pb", "vdd", "vdd", P_, 6*KP, 2)
        t += mos(f"PLB{k}", f"a{k}", "cmfb", "vdd", "vdd", P_, 6*KP, 2)
    t += mos("NTC", "tc", "ibias", "vss", "vss", N_, 2, 2, 2)
    t += mos("C1", "cmfb", "cmsg" if cmb else "cms", "tc", "vss", N_, 5, 1, 2)
    if cmb: t += "VCMB cmsg cms dc 0 ac 1\n"
    t += mos("C2", "cmd", "vcm", "tc", "vss", N_, 5, 1, 2)
    t += mos("PC1", "cmfb", "cmfb", "vdd", "vdd", P_, 4*KP, 2)
    t += mos("PC2", "cmd", "cmd", "vdd", "vdd", P_, 4*KP, 2)
    for k in "12":
        t += f"XRS{k} o{k} cms vss sky130_fd_pr__res_high_po_0p35 l=88.8\n"
        t += f"XCS{k} o{k} cms sky130_fd_pr__cap_mim_m3_1 w=15 l=15\n"
        t += f"VI6_{k} vdd s6_{k} 0\n"
        t += mos(f"M6_{k}", f"o{k}", f"a{k}", f"s6_{k}", "vdd", P_, 10, 0.5, 16)
        t += f"VI7_{k} s7_{k} vss 0\n"
        t += mos(f"M7_{k}", f"o{k}", f"g7{k}", f"s7_{k}", "vss", N_, 1, 1, 16)
        if quiet:
            t += f"RG{k} g7{k} vb7{k} {{rg}} noisy=0\n"
        else:
            t += mos(f"PB7_{k}", f"b7{k}", "pb", "vdd", "vdd", P_, 4*KP, 2, 2)
            t += mos(f"N7D_{k}", f"b7{k}", f"b7{k}", "vss", "vss", N_, 1, 1, 2)
            t += f"XRG{k} g7{k} b7{k} vss sky130_fd_pr__res_high_po_0p35 l=400\n"
        if variant == "ab":
            t += f"XCG{k} a{k} g7{k} sky130_fd_pr__cap_mim_m3_1 w=8 l=8\n"
        else:  # class-A reference: same g7 load, cap to ground instead of node a
            t += f"XCG{k} vss g7{k} sky130_fd_pr__cap_mim_m3_1 w=8 l=8\n"
        t += f"XRZ{k} a{k} z{k} vss sky130_fd_pr__res_high_po_2p85 l=13\n"
        t += f"XCC{k} z{k} o{k} sky130_fd_pr__cap_mim_m3_1 w=40 l=40\n"
    t += ".ends\n"
    return t

RIN = "sky130_fd_pr__res_high_po_1p41 l=51"
CO = "sky130_fd_pr__cap_mim_m3_1 w=121.45 l=121.45"


import os, ast
NSD = ast.literal_eval(open(f"ns_{corner}.txt").read()) if os.path.exists(f"ns_{corner}.txt") else None
INNER = ("pb","tail","a1","a2","cmfb","tc","cmd","cms","s6_1","s6_2","b71","b72","g71","g72","z1","z2")
def ns(items):
    s = ".nodeset"
    for inner, o, sm, skipb7 in items:
        if NSD is not None:
            for n in INNER:
                if skipb7 and n.startswith("b7"): continue
                s += f" v({inner}.{n})={NSD[n]:.4f}"
            s += f" v({o}1)={NSD['o1']:.4f} v({o}2)={NSD['o2']:.4f} v({sm}1)={NSD['s1']:.4f} v({sm}2)={NSD['s2']:.4f}"
        else:
            s += f" v({o}1)=0.9 v({o}2)=0.9 v({sm}1)=0.9 v({sm}2)=0.9 v({inner}.a1)={vdd-1.0:.2f} v({inner}.a2)={vdd-1.0:.2f} v({inner}.tail)=0.35 v({inner}.cms)=0.9"
    return s
ns_loop = ns([(f"x{c}.xo", f"o{c}", f"x{c}.s", False) for c in "abcde"])
ns_int = ns([("xt", "to", "t", False)])
ns_noise = ns([("xq.xo", "qo", "xq.q", False), ("xr.xo", "ro", "xr.q", True)])

common = f"""* review3: proposed class-AB output stage, corner {corner}, variant {variant}
.include models_{corner}.spice
.temp {temp}
.param rg=443k
{opamp('opamp')}{opamp('opamp_q', quiet=True)}{opamp('opamp_cb', cmb=True)}
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vref rr 0 0.5
XRref rr 0 0 {RIN}
"""
loop = common + f"""* loop copies: closed by R_in, C_o, R_f=R_in, 1 pF loads, probe at both outputs
.subckt loopc vdd vcm o1 o2 l1 l2
Ib vdd ib 5u
XO vdd 0 s1 s2 o1 o2 vcm ib opamp
CL1 o1 0 1p
CL2 o2 0 1p
XRi1 s1 vcm 0 {RIN}
XRi2 s2 vcm 0 {RIN}
XCo1 l1 s2 {CO}
XCo2 l2 s1 {CO}
XRf1 l1 s2 0 {RIN}
XRf2 l2 s1 0 {RIN}
.ends
.subckt loope vdd vcm o1 o2
Ib vdd ib 5u
XO vdd 0 s1 s2 o1 o2 vcm ib opamp_cb
CL1 o1 0 1p
CL2 o2 0 1p
XRi1 s1 vcm 0 {RIN}
XRi2 s2 vcm 0 {RIN}
XCo1 o1 s2 {CO}
XCo2 o2 s1 {CO}
XRf1 o1 s2 0 {RIN}
XRf2 o2 s1 0 {RIN}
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
{ns_loop}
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
wrdata ac_{corner}_{variant}.txt td tc
.endc
.end
"""
integ = common + f"""* integrator copy T with 1e12 H DC paths, ideal RZ DAC, input stepped to 0.75 FS after two idle periods
VddT vdd vddT 0
IbT vddT ibT 5u
XT vddT 0 t1 t2 to1 to2 vcm ibT opamp
CT1 to1 0 1p
CT2 to2 0 1p
XRiT2 inA t2 0 {RIN}
XRiT1 inB t1 0 {RIN}
XCoT1 to1 t2 {CO}
XCoT2 to2 t1 {CO}
LT1 to1 t2 1e12
LT2 to2 t1 1e12
VinA inA 0 pwl(0 0.9 {2*Ts:.5e} 0.9 {2*Ts+tr:.5e} {{0.9+0.25*{fsc}}})
VinB inB 0 pwl(0 0.9 {2*Ts:.5e} 0.9 {2*Ts+tr:.5e} {{0.9-0.25*{fsc}}})
Vup up 0 pwl({pwl(1)})
Vdn dn 0 pwl({pwl(-1)})
BPs1 vddT t1 I=-i(Vref)*v(up)
BPs2 vddT t2 I=-i(Vref)*v(dn)
BPd vddT vcm I=-i(Vref)*(1-v(up)-v(dn))
BNs2 t2 0 I=-i(Vref)*v(up)
BNs1 t1 0 I=-i(Vref)*v(dn)
BNd vcm 0 I=-i(Vref)*(1-v(up)-v(dn))
{ns_int}
.control
set num_threads=1
op
print v(xt.a1) v(xt.b71) v(to1) v(to2) v(t1) v(xt.cms) v(xt.tail) i(VddT) -i(Vref)
tran 0.5n {(N+2)*Ts:.6e} 0 1n
let cm = (v(to1)+v(to2))/2-0.9
let isup = -i(VddT)
wrdata tran_{corner}_{variant}{"" if fsc == 0.75 else "_fs"}.txt cm isup v(to1) v(to2) i(v.xt.vi7_1) i(v.xt.vi6_1) v(xt.g71) v(xt.a1) i(v.xt.vi7_2) i(v.xt.vi6_2)
meas tran supply_ua AVG isup from={2*Ts:.6e} to={(N+2)*Ts:.6e}
meas tran cm_max MAX cm from=0 to={(N+2)*Ts:.6e}
meas tran cm_min MIN cm from=0 to={(N+2)*Ts:.6e}
.endc
.end
"""
open(f"loop_{corner}_{variant}.cir", "w").write(loop)
open(f"int_{corner}_{variant}.cir", "w").write(integ)
noise = common + f"""* noise copies with the DAC held in one state (ideal, noiseless): Q full, R with a noiseless XM7 gate bias
.subckt noisec vdd vcm o1 o2 vb1 vb2 ia q1 q2
Ib vdd ib 5u
XO vdd 0 q1 q2 o1 o2 vcm ib opamp
C1 o1 0 1p
C2 o2 0 1p
XRi2 ia q2 0 {RIN}
XRi1 ib2 q1 0 {RIN}
Vib2 ib2 0 0.9
XCo1 o1 q2 {CO}
XCo2 o2 q1 {CO}
L1 o1 q2 1e12
L2 o2 q1 1e12
.ends
.subckt noisecq vdd vcm o1 o2 vb1 vb2 ia q1 q2
Ib vdd ib 5u
XO vdd 0 q1 q2 o1 o2 vcm ib vb1 vb2 opamp_q
C1 o1 0 1p
C2 o2 0 1p
XRi2 ia q2 0 {RIN}
XRi1 ib2 q1 0 {RIN}
Vib2 ib2 0 0.9
XCo1 o1 q2 {CO}
XCo2 o2 q1 {CO}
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
{ns_noise}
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
"""
open(f"noise_{corner}_{variant}.cir", "w").write(noise)
