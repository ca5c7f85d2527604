#!/bin/sh
L='$PDK_ROOT/sky130A/libs.tech/ngspice'
cat > kick_$1.cir <<EOD
* kick_$1: trip level of the start-up sense device nfet 0.42/1 against a 1 uA pull-up ($2, $4 C, $5 V)
.param mc_mm_switch=0 mc_pr_switch=0
.include $L/corners/$2.spice
.include $L/r+c/$3.spice
.include $L/r+c/$3__lin.spice
.temp $4
Vdd vdd 0 $5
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
meas dc trip_half when v(kick)=$5/2 fall=1
let ipd = -i(vpd)
meas dc ipd_at_09 find ipd at=0.9
meas dc ipd_at_085 find ipd at=0.85
.endc
.end
EOD
