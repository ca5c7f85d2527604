* Pole of the CMFB mirror into two first-stage half-loads
* Corners: tt, slow_hot, fast_cold, with 20/2 um and 50/4 um half-loads

.param wload=20
.param lload=2
.param ratio=1.6

Vdd vdd 0 {vdd}

* CMFB DIODE AT 5 UA
* The AC current of 1 A makes v(diode) the node impedance in ohms.
Iref diode 0 dc 5u ac 1
Xdiode diode diode vdd vdd sky130_fd_pr__pfet_01v8 w={wload/ratio} l={lload}

* HALF-LOADS
* The drains are held at mid-supply, so the Miller gain of the second stage is left out.
Vdrain drain 0 {vdd/2}
Xloadp drain diode vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l={lload}
Xloadn drain diode vdd vdd sky130_fd_pr__pfet_01v8 w={wload} l={lload}

.control
set num_threads=1
op
let load_ua = i(vdrain)/2*1e6
let gate_pf = (@m.xdiode.msky130_fd_pr__pfet_01v8[cgg] + @m.xloadp.msky130_fd_pr__pfet_01v8[cgg] + @m.xloadn.msky130_fd_pr__pfet_01v8[cgg])*1e12
print load_ua gate_pf

ac dec 100 1k 1g
let zmag = mag(v(diode))
let zcorner = zmag[0]/sqrt(2)
meas ac pole_hz when zmag=zcorner fall=1
let z0_kohm = zmag[0]/1e3
print z0_kohm
.endc

.end
