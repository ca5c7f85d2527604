* Noise, PSRR, supply, time constant and DAC figures of the sky130 integrator

.param vcm=0.9 ts={1/fs}
.param dyn=0 amp=0 fsig={fs/128}

* SUPPLY, BIAS AND REFERENCE
Vdd vdd 0 dc {vdd} ac 0
Vcm vcm 0 {vcm}

* BENCH PARAMETERS AS NODES
* The control section reads corner parameters from these.
Vpar1 par_flo 0 {flo}
Vpar2 par_fhi 0 {fhi}
Vpar3 par_fs 0 {fs}
Vpar4 par_vfs 0 {vfs}
Vpar5 par_fpsrr 0 {fpsrr}
Vpar6 par_vcm 0 {vcm}
Vpar7 par_vdd 0 {vdd}
Vpar8 par_mismatch 0 {MC_MM_SWITCH}
Ibias vdd ibias 5u

* DIFFERENTIAL INPUT
Vd d 0 dc 0 ac 1 sin(0 {amp} {fsig})
Eip xp vcm d 0 0.5
Ein xn vcm d 0 -0.5
Vip xp inp 0
Vin xn inn 0

* INTEGRATOR
* The inductors close the loop at DC with unity offset gain and carry the static
* DAC current, and resonate with C_o below 0.1 Hz.
Xdut vdd 0 inp inn outp outn sump sumn vcm ibias up dn rz dacp dacn motlay_integrator
Lp outn sump 1e12
Ln outp sumn 1e12
Clp outp 0 {cload}
Cln outn 0 {cload}
Cbp dacp vdd 1u
Cbn dacn 0 1u

* FIRST-ORDER LOOP
* Samples outp - outn just before each period, then drives up or dn for half a
* period and rz for the other half. With dyn = 0 the DAC is held in the up state.
* The drive levels follow v(vdd), as a logic driver on the same supply would.
Vsmp smp 0 pulse(0 1 {ts-4n} 0.5n 0.5n 2n {ts})
Vph ph 0 pulse(0 1 0 1n 1n {ts/2-1n} {ts})
Bhold 0 held i = 1m*v(smp)*(v(outp) - v(outn) - v(held))
Chold held 0 1p
Rhold held 0 1g
Bup up 0 v = {dyn}*v(vdd)*v(ph)*(1 + tanh(v(held)/1m))/2 + (1 - {dyn})*v(vdd)
Bdn dn 0 v = {dyn}*v(vdd)*v(ph)*(1 - tanh(v(held)/1m))/2
Brz rz 0 v = {dyn}*v(vdd)*(1 - v(ph))

.nodeset v(sump)={vcm} v(sumn)={vcm} v(outp)={vcm} v(outn)={vcm}

* THERMAL REFERENCE
* A bare resistor gives 4kT at the simulator's own temperature for the R_t check.
Vkt kta 0 dc 0 ac 1
Rkt kta kt 10k
Rktload kt 0 1g noisy=0

.control
set num_threads=1

* OPERATING POINT
op
* Corner parameters are kept as variables, because every analysis starts a new
* plot and vectors of the old one go out of reach.
set flo = $&v(par_flo)
set fhi = $&v(par_fhi)
set fs = $&v(par_fs)
set vfs = $&v(par_vfs)
set fpsrr = $&v(par_fpsrr)
set vcm = $&v(par_vcm)
set vdd = $&v(par_vdd)
set mismatch = $&v(par_mismatch)
let outp_offset_mv = 1000*(v(outp) - $vcm)
let outn_offset_mv = 1000*(v(outn) - $vcm)
print outp_offset_mv outn_offset_mv

* DAC CURRENTS
* In the up state the sink draws I_fb from sump and the source pushes it into
* sumn. The inductors return it, less what R_in carries at the DC offset.
let isink = i(lp) + i(vip)
set isink = $&isink
let isource = -i(ln) - i(vin)
set isource = $&isource
let rsource = ($vdd - v(xdut.dps))/$isource
set rsource = $&rsource
let rsink = v(xdut.dns)/$isink
set rsink = $&rsink

* DEVICE CONDUCTANCES
* Extraction renumbers the devices, so gm and gmbs of every transistor go to a
* file, and benches/integrator_post.py picks those of the R_t formula by their
* terminal nets.
show m : gm gmbs > devices.txt

* NOISE
* ngspice's inoise_total runs one grid step past the last point of a dec sweep,
* so the input-referred density is integrated here by trapezoids from flo to fhi,
* the last piece up to a point of its own at fhi.
* A one-point sweep makes only the density plot (noise1); the dec sweep makes
* noise2 (density) and noise3 (totals).
noise v(outp,outn) vd lin 1 $fhi $fhi
let shi = inoise_spectrum^2
set shi = $&shi
noise v(outp,outn) vd dec 20 $flo $fhi
setplot noise2
let density = inoise_spectrum^2
let npoints = length(frequency)
let band = 0
let k = 0
while k < npoints - 1
  let band = band + (density[k] + density[k + 1])/2*(frequency[k + 1] - frequency[k])
  let k = k + 1
end
let band = band + (density[npoints - 1] + $shi)/2*($fhi - frequency[npoints - 1])
let noise_uvrms = 1e6*sqrt(band)
print noise_uvrms

* R_t AT fpsrr
noise v(outp,outn) vd lin 1 $fpsrr $fpsrr
let sdiff = inoise_spectrum^2
set sdiff = $&sdiff
noise v(kt) vkt lin 1 $fpsrr $fpsrr
let fourkt = inoise_spectrum^2/10k
set fourkt = $&fourkt

* TRANSFERS AT fpsrr
ac lin 1 $fpsrr $fpsrr
let adiff = mag(v(outp) - v(outn))
set adiff = $&adiff
let rinp = real((v(inp) - v(sump))/i(vip))
set rinp = $&rinp
let rinn = real((v(inn) - v(sumn))/i(vin))
set rinn = $&rinn
alter @vd[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 $fpsrr $fpsrr
let psrr_db = 20*log10($adiff/mag(v(outp) - v(outn)))
print psrr_db
alter @vdd[acmag] = 0
alter @vd[acmag] = 1

* TERMS OF R_t
* benches/integrator_post.py sets the noise against the formula.
echo "sdiff fourkt rinp rinn rsource rsink" > rt_terms.txt
echo "$sdiff $fourkt $rinp $rinn $rsource $rsink" >> rt_terms.txt

* FULL-SCALE CURRENT
let fs_error_pct = 100*max(abs($isink*$rinp/$vfs - 1), abs($isource*$rinn/$vfs - 1))
let ifb_ua = 1e6*($isink + $isource)/2
let rin_kohm = ($rinp + $rinn)/2k
print fs_error_pct ifb_ua rin_kohm

* TIME CONSTANT
* |v(out)/v(in)| falls through 1 at 1/(2 pi R_in C_o).
ac dec 200 10k 10meg
let gain = mag(v(outp) - v(outn))
meas ac funity when gain=1
let tau_error_pct = 100*abs(1/(2*pi*funity)*$fs - 1)
print tau_error_pct

* SUPPLY WITH THE DAC RUNNING
* Zero input, so the loop alternates up and dn. The average runs over 20 periods
* after 10 periods of settling.
alterparam dyn=1
reset
let tsettle = 10/$fs
let tstop = 30/$fs
set tsettle = $&tsettle
set tstop = $&tstop
tran 0.5n $tstop
meas tran ivdd avg i(vdd) from=$tsettle to=$tstop
let supply_ua = -1e6*ivdd
print supply_ua

* FULL-SCALE TRANSIENT
* A full-scale sine at fs/128 for one period. Each output takes 0.375 V steps
* near the peaks, where the common-mode sense must stay linear.
* No sample row reads it, so a mismatch sample leaves it out.
if $mismatch = 0
  alterparam amp=$vfs
  reset
  let tsettle = 8/$fs
  let tstop = 136/$fs
  set tsettle = $&tsettle
  set tstop = $&tstop
  tran 0.5n $tstop
  let cm = (v(outp) + v(outn))/2 - $vcm
  meas tran cmmax max cm from=$tsettle to=$tstop
  meas tran cmmin min cm from=$tsettle to=$tstop
  let cm_error_mv = 1000*max(abs(cmmax), abs(cmmin))
  meas tran spmax max v(sump) from=$tsettle to=$tstop
  meas tran spmin min v(sump) from=$tsettle to=$tstop
  meas tran snmax max v(sumn) from=$tsettle to=$tstop
  meas tran snmin min v(sumn) from=$tsettle to=$tstop
  meas tran swing max v(outp) from=$tsettle to=$tstop
  let sum_excursion_mv = 1000*max(max(abs(spmax - $vcm), abs(spmin - $vcm)), max(abs(snmax - $vcm), abs(snmin - $vcm)))
  let outp_peak_v = swing
  print cm_error_mv sum_excursion_mv outp_peak_v
end

.endc

.end
