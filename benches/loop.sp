* Differential and common-mode loop gain of the sky130 op-amp

.param rin=12k co=29.59p vcm=0.9

* SUPPLY, BIAS AND REFERENCES
* The network's reference is a source of its own, so the common-mode run
* excites only the op-amp's vcm pin.
Vdd vdd 0 {vdd}
Vcm vcm 0 dc {vcm} ac 0
Vnet vnet 0 {vcm}
Ibias vdd ibias 5u

* OP-AMP AND FEEDBACK NETWORK
* The outputs drive the probes (o nodes); the network and loads sit on the far side (f nodes).
Xdut vdd 0 sump sumn op on vcm ibias motlay_opamp
Rinp vnet sump {rin}
Rinn vnet sumn {rin}
Cop sump fn {co}
Con sumn fp {co}
Rfp sump fn {rin}
Rfn sumn fp {rin}
Clp fp 0 {cload}
Cln fn 0 {cload}

* PROBES
* A voltage in series (v(f) - v(o)) and a current into f, on both outputs.
Vpp fp op dc 0 ac 0
Vpn fn on dc 0 ac 0
Ipp 0 fp dc 0 ac 0
Ipn 0 fn dc 0 ac 0

.nodeset v(sump)={vcm} v(sumn)={vcm} v(op)={vcm} v(on)={vcm}
* A start near the typical operating point of the op-amp's inner nets. The extracted op-amp
* has some 30,000 wire resistors, and from a cold start each operating point takes gmin and
* source stepping, which made one run of this deck ten times slower.
.nodeset v(xdut.a)={vdd-1.025} v(xdut.b)={vdd-1.025} v(xdut.za)={vdd-1.025} v(xdut.zb)={vdd-1.025}
.nodeset v(xdut.pb)={vdd-1.3} v(xdut.cmc)={vdd-1.26} v(xdut.cmr)={vdd-1.26}
.nodeset v(xdut.tail)=0.358 v(xdut.ctail)=0.187 v(xdut.cms)={vcm} v(xdut.kick)=0.04
.nodeset v(xdut.b7)=0.797 v(xdut.g7p)=0.797 v(xdut.g7n)=0.797

.control
set num_threads=1
op
let offset_mv = 1000*(v(op) - v(on))
print offset_mv

* DIFFERENTIAL LOOP
* Two runs of Middlebrook's double injection on the half circuit:
* T = (v1 - v1^2 - v2*i1)/(v1^2 + v2*i1), with v1 and i1 the voltage and current
* at f for a unit voltage step, and v2 the voltage at f for a unit current.
alter @vpp[acmag] = 1
alter @vpn[acmag] = -1
ac dec 20 1 1g
let v1 = (v(fp) - v(fn))/2
let i1 = (i(vpn) - i(vpp))/2
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = -1
ac dec 20 1 1g
let v2 = (v(fp) - v(fn))/2
let dm = (ac1.v1 - ac1.v1*ac1.v1 - v2*ac1.i1)/(ac1.v1*ac1.v1 + v2*ac1.i1)

* COMMON-MODE LOOP
* The sense node sits inside the op-amp, so no probe at the outputs opens this
* loop. The reference enters at the sense pair, and v(cms)/v(vcm) = T/(1 + T).
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @vcm[acmag] = 1
ac dec 20 1 1g
let ratio = v(xdut.cms)
let cm = ratio/(1 - ratio)
let dm = ac2.dm

* CROSSINGS
* Every fall of |T| through 1 is a crossing, and the margin is the least of them.
let f = real(frequency)
let n = length(f)
foreach loop dm cm
  let mag = db($loop)
  let ph = 180/pi*cph($loop)
  let margin = 1000
  let first = 0
  let count = 0
  let k = 1
  while k < n
    if mag[k-1] ge 0 and mag[k] lt 0
      let x = mag[k-1]/(mag[k-1] - mag[k])
      let fx = exp(ln(f[k-1]) + x*(ln(f[k]) - ln(f[k-1])))
      let px = 180 + ph[k-1] + x*(ph[k] - ph[k-1])
      if count eq 0
        let first = fx
      end
      if px lt margin
        let margin = px
      end
      let count = count + 1
    end
    let k = k + 1
  end
  let {$loop}_crossings = count
  let {$loop}_crossing = first
  let {$loop}_margin = margin
  let {$loop}_low = mag[0]
end

* GAIN MARGIN
* A figure that no row holds: the differential loop's gain below 0 dB where its phase first
* falls through -180 degrees above the unity-gain crossing. It is printed only where that
* happens below 1 GHz; dm_phase_crossovers counts the falls.
let dmag = db(dm)
let dph = 180/pi*cph(dm)
let dm_phase_crossovers = 0
let k = 1
while k < n
  if dmag[k-1] lt 0 and dph[k-1] ge -180 and dph[k] lt -180
    if dm_phase_crossovers eq 0
      let x = (dph[k-1] + 180)/(dph[k-1] - dph[k])
      let phase_crossover_mhz = exp(ln(f[k-1]) + x*(ln(f[k]) - ln(f[k-1])))/1e6
      let gain_margin_db = -(dmag[k-1] + x*(dmag[k] - dmag[k-1]))
    end
    let dm_phase_crossovers = dm_phase_crossovers + 1
  end
  let k = k + 1
end
print dm_phase_crossovers
if dm_phase_crossovers gt 0
  print gain_margin_db phase_crossover_mhz
end

* FIGURES
* The DC feedback factor of R_f against R_in is 1/2.
let dc_gain_db = dm_low + 20*log10(2)
let ugbw_mhz = dm_crossing/1e6
let dm_phase_margin_deg = dm_margin
let cm_phase_margin_deg = cm_margin
let cm_crossing_mhz = cm_crossing/1e6
let phase_margin_deg = min(dm_margin, cm_margin)
print dc_gain_db ugbw_mhz phase_margin_deg dm_phase_margin_deg cm_phase_margin_deg cm_crossing_mhz dm_crossings cm_crossings
.endc

.end
