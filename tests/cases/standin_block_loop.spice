* Stand-in integrator around the stand-in op-amp, for the arithmetic of benches/block_loop.py
.subckt motlay_integrator vdd vss inp inn outp outn sump sumn vcm ibias up dn rz dacp dacn
+ params: rin=12k co=29.59p ifb=40u

XOA vdd vss sump sumn outp outn vcm ibias motlay_opamp

* INPUT RESISTORS AND INTEGRATING CAPACITORS
* A MiM unit of 1 um^2 stands for the drawn plates, and the capacitor beside it carries
* the value. The bench must move both to the break, whichever terminal comes first.
RIP inp sump {rin}
RIN inn sumn {rin}
XCOP sump outn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
XCON outp sumn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
COP outn sump {co}
CON sumn outp {co}

* DAC
* Ideal currents in the up state only.
BSINK sump vss i = {ifb}*v(up)/v(vdd)
BSOURCE vss sumn i = {ifb}*v(up)/v(vdd)

* PORTS THAT ONLY THE BENCH DRIVES
RDACP dacp vdd 1meg
RDACN dacn vss 1meg
RDN dn vss 1meg
RRZ rz vss 1meg
.ends motlay_integrator
