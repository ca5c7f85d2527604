* Untrimmed R_in*C_o of the sky130 first integrator against T_s, with three alternatives

.param vcm=0.9 fs=2.816e6 swing=0.25
.param lhigh=20.16 lxhigh=6.07 lgeneric=484.8 mcap=73

* Each string and array sits between two sources at vcm, and the far source carries the
* small-signal current, so the capacitance of a driven plate or end to the substrate is not counted.

* R_IN AND C_O
Vr0 r0 0 dc {vcm} ac 1
Xr0a r0 r0m 0 sky130_fd_pr__res_high_po w=1.41 l=24.85
Xr0b r0m r0s 0 sky130_fd_pr__res_high_po w=1.41 l=24.85
Vr0s r0s 0 dc {vcm}
Vc0 c0 0 dc {vcm} ac 1
Xc0 c0 c0s sky130_fd_pr__cap_mim_m3_1 w=30.25 l=30.25 m=16
Vc0s c0s 0 dc {vcm}

* ATTEMPT 1, MIXED TEMPERATURE COEFFICIENT
* res_xhigh_po falls with temperature and res_high_po rises, so the series pair is sized
* for the same resistance at -40 and 125 C and for R_in at tt.
Vr1 r1 0 dc {vcm} ac 1
Xr1a r1 r1m 0 sky130_fd_pr__res_high_po w=1.41 l={lhigh}
Xr1b r1m r1n 0 sky130_fd_pr__res_high_po w=1.41 l={lhigh}
Xr1c r1n r1s 0 sky130_fd_pr__res_xhigh_po w=5.73 l={lxhigh}
Vr1s r1s 0 dc {vcm}

* ATTEMPT 2, RES_GENERIC_PO
Vr2 r2 0 dc {vcm} ac 1
Xr2 r2 r2s sky130_fd_pr__res_generic_po w=2 l={lgeneric}
Vr2s r2s 0 dc {vcm}

* ATTEMPT 3, MIXED RESISTOR AND MOS VARACTOR
* Two cap_var_lvt in series, gates on the plates and the shared n-well held at ground
* through 1 GOhm, so each sits in accumulation at vcm whatever the supply.
Vc3 c3 0 dc {vcm} ac 1
Xc3a c3 c3w 0 sky130_fd_pr__cap_var_lvt w=10 l=9.94 vm={mcap}
Xc3b c3s c3w 0 sky130_fd_pr__cap_var_lvt w=10 l=9.94 vm={mcap}
Rc3w c3w 0 1g
Vc3s c3s 0 dc {vcm}

* VARACTOR AT THE SWING
Vc3h c3h 0 dc {vcm} ac 1
Xc3ha c3h c3hw 0 sky130_fd_pr__cap_var_lvt w=10 l=9.94 vm={mcap}
Xc3hb c3hs c3hw 0 sky130_fd_pr__cap_var_lvt w=10 l=9.94 vm={mcap}
Rc3hw c3hw 0 1g
Vc3hs c3hs 0 dc {vcm+swing}
Vc3l c3l 0 dc {vcm} ac 1
Xc3la c3l c3lw 0 sky130_fd_pr__cap_var_lvt w=10 l=9.94 vm={mcap}
Xc3lb c3ls c3lw 0 sky130_fd_pr__cap_var_lvt w=10 l=9.94 vm={mcap}
Rc3lw c3lw 0 1g
Vc3ls c3ls 0 dc {vcm-swing}

* BENCH PARAMETERS AS NODES
Vpar1 par_fs 0 {fs}
Vpar2 par_rsx 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
Bpar3 par_temp 0 v=temper

.control
set num_threads=1
op
set fs = $&v(par_fs)
set rsx = $&v(par_rsx)
set celsius = $&v(par_temp)

* Every vector is taken at the integrator's unity-gain frequency, 1/(2 pi T_s).
let funity = $fs/(2*pi)
set funity = $&funity
ac lin 1 $funity $funity
let omega = 2*pi*$funity

* FIGURES
let rin_kohm = 1/real(i(vr0s))/1k
let co_pf = abs(imag(i(vc0s)))/omega/1p
let tau_error_pct = 100*abs(rin_kohm*co_pf*1e-9*$fs - 1)
echo rin_co
print rin_kohm co_pf tau_error_pct

* ngspice drops the temperature coefficient of a resistor whose value depends on v(),
* which the body of res_xhigh_po does, so it is put back here from the model's resbody
* (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25). The heads take it too, and they
* are under 0.5 % of the string.
let dtemp = $celsius - 25
let xhigh_tc = 1 + (-1.47e-3 - 5e-7*$rsx)*dtemp + 2.7e-6*dtemp^2
let rxhigh = real((v(r1n) - v(r1s))/i(vr1s))
let rmixed = 1/real(i(vr1s)) + rxhigh*(xhigh_tc - 1)
let rin_kohm = rmixed/1k
let xhigh_kohm = rxhigh*xhigh_tc/1k
let tau_error_pct = 100*abs(rin_kohm*co_pf*1e-9*$fs - 1)
echo attempt1_mixed_resistor
print rin_kohm co_pf tau_error_pct xhigh_kohm

let rin_kohm = 1/real(i(vr2s))/1k
let tau_error_pct = 100*abs(rin_kohm*co_pf*1e-9*$fs - 1)
echo attempt2_generic_resistor
print rin_kohm co_pf tau_error_pct

let rin_kohm = rmixed/1k
let co_pf = abs(imag(i(vc3s)))/omega/1p
let tau_error_pct = 100*abs(rin_kohm*co_pf*1e-9*$fs - 1)
let co_high_pct = 100*(abs(imag(i(vc3hs)))/omega/1p/co_pf - 1)
let co_low_pct = 100*(abs(imag(i(vc3ls)))/omega/1p/co_pf - 1)
let tau_error_rin_pct = 100*abs(1/real(i(vr0s))*co_pf*1e-12*$fs - 1)
echo attempt3_mixed_resistor_varactor
print rin_kohm co_pf tau_error_pct co_high_pct co_low_pct tau_error_rin_pct
.endc

.end
