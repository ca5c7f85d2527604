* Ratio error of the sky130 current mirrors

.param iref=10u

* SUPPLY
Vdd vdd 0 {vdd}

* NFET MIRRORS
* Ecopy holds the output drain at the reference drain voltage, which takes channel-length
* modulation out of the ratio.
Iref_n1to1 vdd feed_n1to1 {iref}
Vref_n1to1 feed_n1to1 ref_n1to1 0
xn1to1 ref_n1to1 out_n1to1 0 mirror_nfet_1to1
Ecopy_n1to1 copy_n1to1 0 ref_n1to1 0 1
Vout_n1to1 copy_n1to1 out_n1to1 0

Iref_n1to8 vdd feed_n1to8 {iref}
Vref_n1to8 feed_n1to8 ref_n1to8 0
xn1to8 ref_n1to8 out_n1to8 0 mirror_nfet_1to8
Ecopy_n1to8 copy_n1to8 0 ref_n1to8 0 1
Vout_n1to8 copy_n1to8 out_n1to8 0

* PFET MIRRORS
Vref_p1to4 ref_p1to4 feed_p1to4 0
Iref_p1to4 feed_p1to4 0 {iref}
xp1to4 ref_p1to4 out_p1to4 vdd mirror_pfet_1to4
Ecopy_p1to4 copy_p1to4 0 ref_p1to4 0 1
Vout_p1to4 out_p1to4 copy_p1to4 0

Vref_p1to8 ref_p1to8 feed_p1to8 0
Iref_p1to8 feed_p1to8 0 {iref}
xp1to8 ref_p1to8 out_p1to8 vdd mirror_pfet_1to8
Ecopy_p1to8 copy_p1to8 0 ref_p1to8 0 1
Vout_p1to8 out_p1to8 copy_p1to8 0

.control
set num_threads=1
op

* RATIO ERRORS
echo mirror_nfet_1to1
let ratio_error_pct = 100*abs(i(vout_n1to1)/(1*i(vref_n1to1)) - 1)
print ratio_error_pct

echo mirror_pfet_1to4
let ratio_error_pct = 100*abs(i(vout_p1to4)/(4*i(vref_p1to4)) - 1)
print ratio_error_pct

echo mirror_nfet_1to8
let ratio_error_pct = 100*abs(i(vout_n1to8)/(8*i(vref_n1to8)) - 1)
print ratio_error_pct

echo mirror_pfet_1to8
let ratio_error_pct = 100*abs(i(vout_p1to8)/(8*i(vref_p1to8)) - 1)
print ratio_error_pct
.endc

.end
