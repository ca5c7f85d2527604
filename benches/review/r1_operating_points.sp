* Operating points and saturation margins of the sky130 integrator (static up state)
* Corners: the three of the specification and the six crossings of benches/review/run.

.include ../../../../cells/sky130/motlay_opamp.spice
.include ../../../../cells/sky130/motlay_integrator.spice
.param vcm=0.9

* BENCH
* The same DC point as the noise bench: inductor feedback, DAC held in the up state.
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 5u
Vup up 0 {vdd}
Vdn dn 0 0
Vrz rz 0 0
Xdut vdd 0 vcm vcm outp outn sump sumn vcm ibias up dn rz dacp dacn motlay_integrator
Lp outn sump 1e12
Ln outp sumn 1e12
Cbp dacp vdd 1u
Cbn dacn 0 1u

.nodeset v(sump)={vcm} v(sumn)={vcm} v(outp)={vcm} v(outn)={vcm}

.control
set num_threads=1
op
print v(outp) v(outn) v(sump) v(sumn) v(dacp) v(dacn) i(vdd)

* DEVICES
* Each line gives I_d, V_gs, V_ds and V_dsat. The saturation margin is
* |V_ds| - |V_dsat|, and a negative margin is a device in triode.
echo device xoa.xm1 $&@m.xdut.xoa.xm1.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xoa.xm1.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xoa.xm1.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xoa.xm1.msky130_fd_pr__nfet_01v8[vdsat]
echo device xoa.xm2 $&@m.xdut.xoa.xm2.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xoa.xm2.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xoa.xm2.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xoa.xm2.msky130_fd_pr__nfet_01v8[vdsat]
echo device xoa.xmt $&@m.xdut.xoa.xmt.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xoa.xmt.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xoa.xmt.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xoa.xmt.msky130_fd_pr__nfet_01v8[vdsat]
echo device xoa.xm3 $&@m.xdut.xoa.xm3.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xoa.xm3.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xoa.xm3.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xoa.xm3.msky130_fd_pr__pfet_01v8[vdsat]
echo device xoa.xm4 $&@m.xdut.xoa.xm4.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xoa.xm4.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xoa.xm4.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xoa.xm4.msky130_fd_pr__pfet_01v8[vdsat]
echo device xoa.xm3c $&@m.xdut.xoa.xm3c.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xoa.xm3c.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xoa.xm3c.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xoa.xm3c.msky130_fd_pr__pfet_01v8[vdsat]
echo device xoa.xm4c $&@m.xdut.xoa.xm4c.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xoa.xm4c.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xoa.xm4c.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xoa.xm4c.msky130_fd_pr__pfet_01v8[vdsat]
echo device xoa.xm6p $&@m.xdut.xoa.xm6p.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xoa.xm6p.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xoa.xm6p.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xoa.xm6p.msky130_fd_pr__pfet_01v8[vdsat]
echo device xoa.xm6n $&@m.xdut.xoa.xm6n.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xoa.xm6n.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xoa.xm6n.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xoa.xm6n.msky130_fd_pr__pfet_01v8[vdsat]
echo device xoa.xm7p $&@m.xdut.xoa.xm7p.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xoa.xm7p.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xoa.xm7p.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xoa.xm7p.msky130_fd_pr__nfet_01v8[vdsat]
echo device xoa.xm7n $&@m.xdut.xoa.xm7n.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xoa.xm7n.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xoa.xm7n.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xoa.xm7n.msky130_fd_pr__nfet_01v8[vdsat]
echo device xoa.xmb7 $&@m.xdut.xoa.xmb7.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xoa.xmb7.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xoa.xmb7.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xoa.xmb7.msky130_fd_pr__nfet_01v8[vdsat]
echo device xoa.xmp7 $&@m.xdut.xoa.xmp7.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xoa.xmp7.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xoa.xmp7.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xoa.xmp7.msky130_fd_pr__pfet_01v8[vdsat]
echo device xoa.xmb0 $&@m.xdut.xoa.xmb0.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xoa.xmb0.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xoa.xmb0.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xoa.xmb0.msky130_fd_pr__nfet_01v8[vdsat]
echo device xoa.xmbp $&@m.xdut.xoa.xmbp.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xoa.xmbp.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xoa.xmbp.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xoa.xmbp.msky130_fd_pr__nfet_01v8[vdsat]
echo device xoa.xmpb $&@m.xdut.xoa.xmpb.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xoa.xmpb.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xoa.xmpb.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xoa.xmpb.msky130_fd_pr__pfet_01v8[vdsat]
echo device xoa.xmct $&@m.xdut.xoa.xmct.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xoa.xmct.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xoa.xmct.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xoa.xmct.msky130_fd_pr__nfet_01v8[vdsat]
echo device xoa.xm8 $&@m.xdut.xoa.xm8.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xoa.xm8.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xoa.xm8.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xoa.xm8.msky130_fd_pr__nfet_01v8[vdsat]
echo device xoa.xm9 $&@m.xdut.xoa.xm9.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xoa.xm9.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xoa.xm9.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xoa.xm9.msky130_fd_pr__nfet_01v8[vdsat]
echo device xoa.xmcd $&@m.xdut.xoa.xmcd.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xoa.xmcd.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xoa.xmcd.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xoa.xmcd.msky130_fd_pr__pfet_01v8[vdsat]
echo device xoa.xmcr $&@m.xdut.xoa.xmcr.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xoa.xmcr.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xoa.xmcr.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xoa.xmcr.msky130_fd_pr__pfet_01v8[vdsat]
echo device xoa.xmsu $&@m.xdut.xoa.xmsu.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xoa.xmsu.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xoa.xmsu.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xoa.xmsu.msky130_fd_pr__pfet_01v8[vdsat]
echo device xoa.xmsd $&@m.xdut.xoa.xmsd.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xoa.xmsd.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xoa.xmsd.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xoa.xmsd.msky130_fd_pr__nfet_01v8[vdsat]
echo device xoa.xmka $&@m.xdut.xoa.xmka.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xoa.xmka.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xoa.xmka.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xoa.xmka.msky130_fd_pr__nfet_01v8[vdsat]
echo device xmot $&@m.xdut.xmot.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xmot.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xmot.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xmot.msky130_fd_pr__nfet_01v8[vdsat]
echo device xmoa $&@m.xdut.xmoa.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xmoa.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xmoa.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xmoa.msky130_fd_pr__nfet_01v8[vdsat]
echo device xmob $&@m.xdut.xmob.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xmob.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xmob.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xmob.msky130_fd_pr__nfet_01v8[vdsat]
echo device xmoc $&@m.xdut.xmoc.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xmoc.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xmoc.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xmoc.msky130_fd_pr__pfet_01v8[vdsat]
echo device xmod $&@m.xdut.xmod.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xmod.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xmod.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xmod.msky130_fd_pr__pfet_01v8[vdsat]
echo device xmr $&@m.xdut.xmr.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xmr.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xmr.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xmr.msky130_fd_pr__nfet_01v8[vdsat]
echo device xmpd $&@m.xdut.xmpd.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xmpd.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xmpd.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xmpd.msky130_fd_pr__pfet_01v8[vdsat]
echo device xmpa $&@m.xdut.xmpa.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xmpa.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xmpa.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xmpa.msky130_fd_pr__pfet_01v8[vdsat]
echo device xmpb $&@m.xdut.xmpb.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xmpb.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xmpb.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xmpb.msky130_fd_pr__pfet_01v8[vdsat]
echo device xmnd $&@m.xdut.xmnd.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xmnd.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xmnd.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xmnd.msky130_fd_pr__nfet_01v8[vdsat]
echo device xmdp $&@m.xdut.xmdp.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xmdp.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xmdp.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xmdp.msky130_fd_pr__pfet_01v8[vdsat]
echo device xmdc $&@m.xdut.xmdc.msky130_fd_pr__pfet_01v8[id] $&@m.xdut.xmdc.msky130_fd_pr__pfet_01v8[vgs] $&@m.xdut.xmdc.msky130_fd_pr__pfet_01v8[vds] $&@m.xdut.xmdc.msky130_fd_pr__pfet_01v8[vdsat]
echo device xmdn $&@m.xdut.xmdn.msky130_fd_pr__nfet_01v8[id] $&@m.xdut.xmdn.msky130_fd_pr__nfet_01v8[vgs] $&@m.xdut.xmdn.msky130_fd_pr__nfet_01v8[vds] $&@m.xdut.xmdn.msky130_fd_pr__nfet_01v8[vdsat]
echo device xsnu $&@m.xdut.xsnu.msky130_fd_pr__nfet_01v8_lvt[id] $&@m.xdut.xsnu.msky130_fd_pr__nfet_01v8_lvt[vgs] $&@m.xdut.xsnu.msky130_fd_pr__nfet_01v8_lvt[vds] $&@m.xdut.xsnu.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo device xspu $&@m.xdut.xspu.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xdut.xspu.msky130_fd_pr__pfet_01v8_lvt[vgs] $&@m.xdut.xspu.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xdut.xspu.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.endc

.end
