* Third harmonic of the sky130 integrator closed as an inverting amplifier

.param vcm=0.9 rf=12k points=4000

* SUPPLY, BIAS AND REFERENCE
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 5u

* BENCH PARAMETERS AS NODES
Vpar1 par_ftone 0 {ftone}
Vpar2 par_points 0 {points}

* INPUT TONE
* Half full scale is vfs/2 peak between inp and inn.
Vd d 0 sin(0 {vfs/2} {ftone})
Eip inp vcm d 0 0.5
Ein inn vcm d 0 -0.5

* INTEGRATOR
* R_f across C_o gives a gain of -1 with its pole at 448 kHz.
Xdut vdd 0 inp inn outp outn sump sumn vcm ibias up dn rz dacp dacn motlay_integrator
Rfp outn sump {rf}
Rfn outp sumn {rf}
Clp outp 0 {cload}
Cln outn 0 {cload}
Cbp dacp vdd 1u
Cbn dacn 0 1u

* DAC HELD IN RZ
Vup up 0 0
Vdn dn 0 0
Vrz rz 0 {vdd}

.nodeset v(sump)={vcm} v(sumn)={vcm} v(outp)={vcm} v(outn)={vcm}

* The run uses Gear integration, because trapezoidal steps ring on the idle DAC
* nodes and shrink to a few ns. With the tight tolerance and the step fixed at
* the record's spacing, the floor sits below -200 dBc.
.options reltol=1e-6 method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let tstep = 1/(v(par_ftone)*v(par_points))
let tstop = 4/v(par_ftone)
set tstep = $&tstep
set tstop = $&tstop

tran $tstep $tstop 0 $tstep
linearize v(outp) v(outn) v(par_ftone)
let diff = v(outp) - v(outn)
let ftone = v(par_ftone)
wrdata hd3_run.txt diff ftone
.endc

.end
