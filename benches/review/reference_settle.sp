* Swing of rs in a transient from the DC point, which a stable DAC reference keeps at zero
.include ../../../../cells/sky130/motlay_opamp.spice
.include ../../../../cells/sky130/motlay_integrator.spice
.param vcm=0.9

* BENCH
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
let rs_op = v(xdut.rs)
print rs_op

* LIMIT CYCLE
* An unstable loop leaves its DC point on numerical noise alone and grows within
* about 10 us, so the swing is read over the last 2 us of 40 us.
tran 2n 40u
meas tran rs_high max v(xdut.rs) from=38u to=40u
meas tran rs_low min v(xdut.rs) from=38u to=40u
let rs_swing_mv = 1000*(rs_high - rs_low)
print rs_swing_mv
.endc

.end
