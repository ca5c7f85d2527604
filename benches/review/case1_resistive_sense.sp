* Resistive CMFB sense against output swing
* Corners: tt, slow_hot, fast_cold and slow_cold, with vcm=0.81 at 1.62 V

.param wpair=4
.param lpair=1
.param wtail=4
.param ltail=4
.param vcm=0.9

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* TAIL BIAS
Iref vdd bias 5u
Xbias bias bias 0 0 sky130_fd_pr__nfet_01v8 w={wtail} l={ltail}

* OUTPUTS AT THE MEAN PLUS AND MINUS THE SWING
Vmean mean 0 {vcm}
Vswingp outp mean 0
Vswingn mean outn 0

* SENSE RESISTORS
Xsensep outp sense 0 sky130_fd_pr__res_high_po w=0.69 l=211
Xsensen outn sense 0 sky130_fd_pr__res_high_po w=0.69 l=211

* PAIR, SENSE AGAINST VCM
Xtail tail bias 0 0 sky130_fd_pr__nfet_01v8 w={2*wtail} l={ltail}
Xa control sense tail 0 sky130_fd_pr__nfet_01v8 w={wpair} l={lpair}
Xb other vcm tail 0 sky130_fd_pr__nfet_01v8 w={wpair} l={lpair}

* DIODE LOADS
Vcontrol control_load control 0
Xload_control control_load control_load vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2
Xload_other other other vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2

.control
set num_threads=1

* OPERATING POINT AT REST
op
let vcm_v = v(vcm)
let irest = i(vcontrol)
let pair_overdrive_mv = (@m.xa.msky130_fd_pr__nfet_01v8[vgs] - @m.xa.msky130_fd_pr__nfet_01v8[vth])*1e3
let tail_margin_mv = (@m.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xtail.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let tail_ua = @m.xtail.msky130_fd_pr__nfet_01v8[id]*1e6
print vcm_v pair_overdrive_mv tail_margin_mv tail_ua
set vcm_v = "$&vcm_v"
set irest = "$&irest"

* SENSE RESISTANCE
alter vswingp dc = 0.1
alter vswingn dc = 0.1
op
let sense_kohm = -0.1/i(vswingp)/1e3
print sense_kohm

* SWEEP OF THE OUTPUT MEAN AT EACH SWING
foreach swing 0 0.1 0.25 0.375
  alter vswingp dc = $swing
  alter vswingn dc = $swing
  dc vmean 0.2 1.4 1m
  let swing_v = $swing
  print swing_v
  let gm = deriv(i(vcontrol))*1e6
  meas dc gm_us find gm at=$vcm_v
  meas dc cm_settle_v when i(vcontrol)=$irest
end
.endc

.end
