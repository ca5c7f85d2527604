* kick_slow_hot: trip level of the start-up sense device nfet 0.42/1 against a 1 uA pull-up (ss, 125 C, 1.62 V)
.param mc_mm_switch=0 mc_pr_switch=0
.include $PDK_ROOT/sky130A/libs.tech/ngspice/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_high__cap_high__lin.spice
.temp 125
Vdd vdd 0 1.62
Vc cms 0 0.9
Ik vdd kick 1u
XMK kick cms 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1
* a pull-down device of the first stage, W=1 L=0.5, drain at 0.6 V, gate at kick
XMP pd kick 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5
Vpd pd 0 0.6
.option num_threads=1
.control
set num_threads=1
dc vc 0.6 1.0 0.001
meas dc trip when v(kick)=0.3 fall=1
meas dc trip_half when v(kick)=1.62/2 fall=1
let ipd = -i(vpd)
meas dc ipd_at_09 find ipd at=0.9
meas dc ipd_at_085 find ipd at=0.85
.endc
.end
