* PSRR of the sky130 integrator with the DAC drives following vdd or held quiet
* Run with quiet=0 (drives from vdd, as in the integrator bench) and quiet=1.

.include ../../../../cells/sky130/motlay_opamp.spice
.include ../../../../cells/sky130/motlay_integrator.spice
.param vcm=0.9
.param quiet=0

* BENCH
* The integrator bench's DC point: inductor feedback, DAC held in the up state.
Vdd vdd 0 dc {vdd} ac 0
Vcm vcm 0 {vcm}
Ibias vdd ibias 5u
Vd d 0 dc 0 ac 1
Eip xp vcm d 0 0.5
Ein xn vcm d 0 -0.5
Vip xp inp 0
Vin xn inn 0
Bup up 0 v = {quiet}*{vdd} + (1 - {quiet})*v(vdd)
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
ac lin 1 100k 100k
let adiff = mag(v(outp) - v(outn))
set adiff = $&adiff
alter @vd[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 100k 100k
let psrr_db = 20*log10($adiff/mag(v(outp) - v(outn)))
print psrr_db
.endc

.end
