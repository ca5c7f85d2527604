* Integrator and op-amp cut down to the devices that benches/integrator_post.py looks up,
* with a dummy beside each, for tests/test_integrator_post.py
.subckt motlay_opamp vdd vss inp inn outp outn vcm ibias
XM1 a inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=100
XM2 b inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=100
XD1 a vss a vss sky130_fd_pr__nfet_01v8 w=10 l=1
XM3 a pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=10 m=6
XM3C a cmc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=6
XM4 b pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=10 m=6
XCA a g7p sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4
.ends motlay_opamp

.subckt motlay_integrator vdd vss inp inn outp outn sump sumn vcm ibias up dn rz dacp dacn
XOA vdd vss sump sumn outp outn vcm ibias motlay_opamp
XRDP vdd dps vss sky130_fd_pr__res_high_po w=1.41 l=24.85
XMDP dpc dacp dps vdd sky130_fd_pr__pfet_01v8 w=10 l=5 m=80
XDP dps dacp dps vdd sky130_fd_pr__pfet_01v8 w=10 l=5
XMDN dnd dacn dns vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=40
.ends motlay_integrator
