* Differential-difference CMFB pair against output swing
* Corners: tt, slow_hot, fast_cold and slow_cold, with vcm=0.81 or 0.9 at 1.62 V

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

* PAIR 1, OUTP AGAINST VCM
Xtail1 tail1 bias 0 0 sky130_fd_pr__nfet_01v8 w={wtail} l={ltail}
X1a control outp tail1 0 sky130_fd_pr__nfet_01v8 w={wpair} l={lpair}
X1b other vcm tail1 0 sky130_fd_pr__nfet_01v8 w={wpair} l={lpair}

* PAIR 2, OUTN AGAINST VCM
Xtail2 tail2 bias 0 0 sky130_fd_pr__nfet_01v8 w={wtail} l={ltail}
X2a control outn tail2 0 sky130_fd_pr__nfet_01v8 w={wpair} l={lpair}
X2b other vcm tail2 0 sky130_fd_pr__nfet_01v8 w={wpair} l={lpair}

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
let pair_overdrive_mv = (@m.x1a.msky130_fd_pr__nfet_01v8[vgs] - @m.x1a.msky130_fd_pr__nfet_01v8[vth])*1e3
let tail_margin_mv = (@m.xtail1.msky130_fd_pr__nfet_01v8[vds] - @m.xtail1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let tail_ua = @m.xtail1.msky130_fd_pr__nfet_01v8[id]*1e6
print vcm_v pair_overdrive_mv tail_margin_mv tail_ua
set vcm_v = "$&vcm_v"
set irest = "$&irest"

* SWEEP OF THE OUTPUT MEAN AT EACH SWING
foreach swing 0 0.1 0.25 0.375
  alter vswingp dc = $swing
  alter vswingn dc = $swing
  dc vmean 0.2 1.4 1m
  let swing_v = $swing
  print swing_v
  let gm = deriv(i(vcontrol))*1e6
  let low = 0.98*$irest
  let high = 1.02*$irest
  meas dc gm_us find gm at=$vcm_v
  meas dc cm_settle_v when i(vcontrol)=$irest
  meas dc cm_low_v when i(vcontrol)=low
  meas dc cm_high_v when i(vcontrol)=high
  let shift_2pct_mv = max(abs(cm_low_v - cm_settle_v), abs(cm_high_v - cm_settle_v))*1e3
  print shift_2pct_mv
end
.endc

.end
