* Noise of the DAC source and sink with their reference branches
* Corner: slow_hot

Vdd vdd 0 {vdd}

* IBIAS DIODE
Iref vdd gate_n dc 5u ac 1
Xdiode gate_n gate_n source_diode 0 sky130_fd_pr__nfet_01v8 w=5 l=4
Rdiode source_diode 0 40k

* 5 UA COPY INTO THE PMOS DIODE
Xcopy gate_p gate_n source_copy 0 sky130_fd_pr__nfet_01v8 w=5 l=4
Rcopy source_copy 0 40k
Xdiode_p gate_p gate_p source_diode_p vdd sky130_fd_pr__pfet_01v8 w=20 l=2
Rdiode_p vdd source_diode_p 40k

* SINK
Vsink drain_n 0 {vdd/2}
Xsink drain_n gate_n source_sink 0 sky130_fd_pr__nfet_01v8 w=41.7 l=4
Rsink source_sink 0 4.8k

* SOURCE
Vsource drain_p 0 {vdd/2}
Xsource drain_p gate_p source_source vdd sky130_fd_pr__pfet_01v8 w=166.8 l=2
Rsource vdd source_source 4.8k

* SOURCE PLUS SINK CURRENT, 1 V PER A
Hsource out mid Vsource 1
Hsink mid 0 Vsink -1

.control
set num_threads=1
op
let sink_ua = -i(vsink)*1e6
let source_ua = i(vsource)*1e6
let degeneration_sink_v = v(source_sink)
let degeneration_source_v = v(vdd) - v(source_source)
print sink_ua source_ua degeneration_sink_v degeneration_source_v

* IN-BAND NOISE CURRENT
noise v(out) iref lin 500 20 22k 1
setplot noise2
let sink = onoise_total.m.xsink.msky130_fd_pr__nfet_01v8
let sink_flicker = onoise_total.m.xsink.msky130_fd_pr__nfet_01v8.1overf
let source = onoise_total.m.xsource.msky130_fd_pr__pfet_01v8
let source_flicker = onoise_total.m.xsource.msky130_fd_pr__pfet_01v8.1overf
let diode = onoise_total.m.xdiode.msky130_fd_pr__nfet_01v8
let diode_flicker = onoise_total.m.xdiode.msky130_fd_pr__nfet_01v8.1overf
let copy = onoise_total.m.xcopy.msky130_fd_pr__nfet_01v8
let copy_flicker = onoise_total.m.xcopy.msky130_fd_pr__nfet_01v8.1overf
let diode_p = onoise_total.m.xdiode_p.msky130_fd_pr__pfet_01v8
let diode_p_flicker = onoise_total.m.xdiode_p.msky130_fd_pr__pfet_01v8.1overf
let own_white = sink^2 - sink_flicker^2 + source^2 - source_flicker^2 + onoise_total_rsink^2 + onoise_total_rsource^2
let own_flicker = sink_flicker^2 + source_flicker^2
let reference_white = diode^2 - diode_flicker^2 + copy^2 - copy_flicker^2 + diode_p^2 - diode_p_flicker^2
let reference_white = reference_white + onoise_total_rdiode^2 + onoise_total_rcopy^2 + onoise_total_rdiode_p^2
let reference_flicker = diode_flicker^2 + copy_flicker^2 + diode_p_flicker^2
let own_white_na = sqrt(own_white)*1e9
let reference_white_na = sqrt(reference_white)*1e9
let white_ratio = reference_white/own_white
let flicker_ratio = reference_flicker/own_flicker
let total_na = onoise_total*1e9
print own_white_na reference_white_na white_ratio flicker_ratio total_na
.endc

.end
