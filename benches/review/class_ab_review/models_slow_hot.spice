* minimal model set: ss fets, res_high__cap_high passives
.option scale=1.0u
.param mc_mm_switch=0 mc_pr_switch=0
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/parameters/lod.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__ss.pm3.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__mismatch.corner.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8__ss.corner.spice"
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8__mismatch.corner.spice"
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_high__cap_high.spice"
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_high__cap_high__lin.spice"
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130_fd_pr__model__linear.model.spice"
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/capacitors/sky130_fd_pr__model__cap_mim.model.spice"
