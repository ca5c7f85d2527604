* dac_fast_cold: DAC reference, PMOS source stack, NMOS sink stack, start-up sense device (ff, res_low__cap_low, -40 C, 1.98 V)
.param mc_mm_switch=0 mc_pr_switch=0
.include $PDK_ROOT/sky130A/libs.tech/ngspice/corners/ff.spice
.include $PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_low__cap_low.spice
.include $PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_low__cap_low__lin.spice
.temp -40
.param vdd=1.98 lu=24.6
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
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
* reference: ideal OTA holds rs at vcm
Eota dacp 0 rs vcm 1e4
XRs1 vdd s1 u10
XMP1 rs dacp s1 vdd sky130_fd_pr__pfet_01v8 W=10 L=5 m=8
XRrs1 rs r1 u10
XRrs2 r1 r2 u10
XRrs3 r2 r3 u10
XRrs4 r3 r4 u
XRrs5 r4 r5 u
XRrs6 r5 r6 u
XRrs7 r6 r7 u
XRrs8 r7 r8 u
XRrs9 r8 0 u
* PMOS reference device feeding the NMOS reference diode
XRs2 vdd s2 u10
XMP2 nd dacp s2 vdd sky130_fd_pr__pfet_01v8 W=10 L=5 m=8
XMN1 nd nd s3 0 sky130_fd_pr__nfet_01v8 W=10 L=10 m=4
XRn1 s3 n1 u10
XRn2 n1 0 u10
* DAC PMOS source, cascode on the same gate, PMOS switch on, summing node at 0.9 V
XRs4 vdd s4 u
XMPS x dacp s4 vdd sky130_fd_pr__pfet_01v8 W=10 L=5 m=80
XMPC y dacp x vdd sky130_fd_pr__pfet_01v8 W=10 L=0.25 m=40
XMSW sump 0 y vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 m=1
Vsump sump 0 0.9
* DAC NMOS sink, NMOS switch on, summing node at 0.9 V
XRn5a vdd vdd u
XMNS z nd s5 0 sky130_fd_pr__nfet_01v8 W=10 L=10 m=40
XRn5 s5 n5 u
XRn6 n5 0 u
XMNSW sumn vdd z 0 sky130_fd_pr__nfet_01v8 W=16 L=0.15 m=4
Vsumn sumn 0 0.9
* R_in = two units, measured at 0.1 V
XRin1 t tm u
XRin2 tm 0 u
Vt t 0 0.1
* start-up sense device, gate at cms = 0.9 V, 1 uA pull-up
Ik vdd kick 1u
XMK kick vcm 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
XMK2 kd vcm 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
Vkd kd 0 0.9
* gate filter resistor 0.35 x 200 um
XRf f 0 0 sky130_fd_pr__res_high_po_0p35 l=200
Vf f 0 0.1
.option num_threads=1
.control
set num_threads=1
op
let rin = 0.1/(-i(vt))
let ip = i(vsump)
let in = -i(vsumn)
print rin ip in v(dacp) v(rs) v(nd)
print v(s4)-v(x) v(x)-v(y) v(y)-0.9 v(s4)
print v(s2)-v(nd) 
print v(z) v(s5) v(z)-v(s5)
let fsp = 100*(ip*rin/0.5-1)
let fsn = 100*(in*rin/0.5-1)
print fsp fsn
print v(kick)
print -i(vkd)
let rf = 0.1/(-i(vf))
print rf
print @m.xmps.msky130_fd_pr__pfet_01v8[vdsat] @m.xmpc.msky130_fd_pr__pfet_01v8[vdsat] @m.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
print @m.xmsw.msky130_fd_pr__pfet_01v8[vth] @m.xmsw.msky130_fd_pr__pfet_01v8[gm] @m.xmsw.msky130_fd_pr__pfet_01v8[gds]
print @m.xmps.msky130_fd_pr__pfet_01v8[vth] @m.xmpc.msky130_fd_pr__pfet_01v8[vth] @m.xmn1.msky130_fd_pr__nfet_01v8[vth]
print @m.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xmps.msky130_fd_pr__pfet_01v8[id] @m.xmpc.msky130_fd_pr__pfet_01v8[id] v(s1) v(s4) @m.xmp1.msky130_fd_pr__pfet_01v8[vgs] @m.xmps.msky130_fd_pr__pfet_01v8[vgs] @m.xmpc.msky130_fd_pr__pfet_01v8[vgs]
.endc
.end
