* Per-device input-referred noise of the sky130 integrator, 20 Hz to 22 kHz
* Corner: slow_hot. benches/review/noise_table.py groups the log into a table.

.include ../../../../cells/sky130/motlay_opamp.spice
.include ../../../../cells/sky130/motlay_integrator.spice
.param vcm=0.9

* BENCH
* The noise bench's circuit: inductor feedback, DAC held in the up state.
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 5u
Vd d 0 dc 0 ac 1
Eip inp vcm d 0 0.5
Ein inn vcm d 0 -0.5
Vup up 0 {vdd}
Vdn dn 0 0
Vrz rz 0 0
Xdut vdd 0 inp inn outp outn sump sumn vcm ibias up dn rz dacp dacn motlay_integrator
Lp outn sump 1e12
Ln outp sumn 1e12
Clp outp 0 1p
Cln outn 0 1p
Cbp dacp vdd 1u
Cbn dacn 0 1u

.nodeset v(sump)={vcm} v(sumn)={vcm} v(outp)={vcm} v(outn)={vcm}

.control
set num_threads=1
noise v(outp,outn) vd dec 20 20 22k 1
setplot noise2
print all
.endc

.end
