* Ratio error of the sky130 resistor arrays

* SUPPLY
Vdd vdd 0 {vdd}

* ARRAYS
* Every resistor sits between vdd and ground, its n port at ground with the substrate, so the
* currents through the zero-volt sources are inversely proportional to the resistances.
Va_small vdd ap_small 0
Vb_small vdd bp_small 0
xsmall ap_small 0 bp_small 0 0 resistor_array_small

Va_typical vdd ap_typical 0
Vb_typical vdd bp_typical 0
xtypical ap_typical 0 bp_typical 0 0 resistor_array_typical

Va_large vdd ap_large 0
Vb_large vdd bp_large 0
Vc_large vdd cp_large 0
xlarge ap_large 0 bp_large 0 cp_large 0 0 resistor_array_large

Va_wide vdd ap_wide 0
Vb_wide vdd bp_wide 0
Vc_wide vdd cp_wide 0
xwide ap_wide 0 bp_wide 0 cp_wide 0 0 resistor_array_wide

Va_series vdd ap_series 0
Vb_series vdd bp_series 0
xseries ap_series 0 bp_series 0 0 resistor_array_series

.control
set num_threads=1
op

* RATIO ERRORS
* Each pair is taken in letter order as |R_A/R_B - 1| = |I_B/I_A - 1|. Of three resistors the
* largest of the three magnitudes is printed, with max(x, y) = (x + y + |x - y|)/2.
echo resistor_array_small
let ratio_error_pct = 100*abs(i(vb_small)/i(va_small) - 1)
print ratio_error_pct

echo resistor_array_typical
let ratio_error_pct = 100*abs(i(vb_typical)/i(va_typical) - 1)
print ratio_error_pct

echo resistor_array_large
let error_ab = abs(i(vb_large)/i(va_large) - 1)
let error_ac = abs(i(vc_large)/i(va_large) - 1)
let error_bc = abs(i(vc_large)/i(vb_large) - 1)
let worst = (error_ab + error_ac + abs(error_ab - error_ac))/2
let ratio_error_pct = 50*(worst + error_bc + abs(worst - error_bc))
print ratio_error_pct

echo resistor_array_wide
let error_ab = abs(i(vb_wide)/i(va_wide) - 1)
let error_ac = abs(i(vc_wide)/i(va_wide) - 1)
let error_bc = abs(i(vc_wide)/i(vb_wide) - 1)
let worst = (error_ab + error_ac + abs(error_ab - error_ac))/2
let ratio_error_pct = 50*(worst + error_bc + abs(worst - error_bc))
print ratio_error_pct

echo resistor_array_series
let ratio_error_pct = 100*abs(i(vb_series)/i(va_series) - 1)
print ratio_error_pct
.endc

.end
