* Noise of the DAC sink and its reference branch
* Corner: slow_hot

Vdd vdd 0 {vdd}

* REFERENCE BRANCH
Iref vdd gate dc 5u ac 1
Xdiode gate gate source_ref 0 sky130_fd_pr__nfet_01v8 w=5 l=4
Rref source_ref 0 40k

* SINK
Vsink drain 0 {vdd/2}
Xsink drain gate source_sink 0 sky130_fd_pr__nfet_01v8 w=41.7 l=4
Rsink source_sink 0 4.8k

* OUTPUT CURRENT, 1 V PER A
Hout out 0 Vsink -1

.control
set num_threads=1
op
let sink_ua = -i(vsink)*1e6
let degeneration_ref_v = v(source_ref)
let degeneration_sink_v = v(source_sink)
print sink_ua degeneration_ref_v degeneration_sink_v

* GATE LINE IMPEDANCE AT 20 HZ
ac lin 1 20 20
let gate_kohm = mag(v(gate))/1e3
let bypass_20hz_nf = 1e9/(2*pi*20*gate_kohm*1e3)
print gate_kohm bypass_20hz_nf

* IN-BAND NOISE CURRENT
noise v(out) iref lin 500 20 22k 1
setplot noise2
let sink = onoise_total.m.xsink.msky130_fd_pr__nfet_01v8
let sink_flicker = onoise_total.m.xsink.msky130_fd_pr__nfet_01v8.1overf
let diode = onoise_total.m.xdiode.msky130_fd_pr__nfet_01v8
let diode_flicker = onoise_total.m.xdiode.msky130_fd_pr__nfet_01v8.1overf
let own_white_na = sqrt(sink^2 - sink_flicker^2 + onoise_total_rsink^2)*1e9
let reference_white_na = sqrt(diode^2 - diode_flicker^2 + onoise_total_rref^2)*1e9
let white_ratio = (reference_white_na/own_white_na)^2
let flicker_ratio = (diode_flicker/sink_flicker)^2
let total_na = onoise_total*1e9
print own_white_na reference_white_na white_ratio flicker_ratio total_na
.endc

.end
