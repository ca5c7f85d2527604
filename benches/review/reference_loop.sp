* Loop gain of the DAC reference, broken at the OTA input that reads rs
.include ../../reference_loop_cells/motlay_opamp.spice
.include ../../reference_loop_cells/motlay_integrator.spice
.param vcm=0.9

* BENCH
* The DC point of the integrator bench, with the DAC held in the up state.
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
let gm_ota = @m.xdut.xmob.msky130_fd_pr__nfet_01v8[gm]
let gm_mirror = @m.xdut.xmpa.msky130_fd_pr__pfet_01v8[gm]
let gmb_mirror = @m.xdut.xmpa.msky130_fd_pr__pfet_01v8[gmbs]
print gm_ota gm_mirror gmb_mirror

ac dec 50 1 1g
let loop = -v(xdut.rs)/v(xdut.rsb)
let mag = db(loop)
let ph = 180/pi*cph(loop)
let dc_gain_db = mag[0]

* CROSSINGS
* Every fall of |T| through 1 counts, and the margin is the least of them.
let f = real(frequency)
let n = length(f)
let crossings = 0
let phase_margin_deg = 1000
let k = 1
while k < n
  if mag[k-1] ge 0 and mag[k] lt 0
    let x = mag[k-1]/(mag[k-1] - mag[k])
    let fx = exp(ln(f[k-1]) + x*(ln(f[k]) - ln(f[k-1])))
    let px = 180 + ph[k-1] + x*(ph[k] - ph[k-1])
    if crossings eq 0
      let unity_mhz = fx/1e6
    end
    if px lt phase_margin_deg
      let phase_margin_deg = px
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
print dc_gain_db crossings
if crossings gt 0
  print unity_mhz phase_margin_deg
end
.endc

.end
