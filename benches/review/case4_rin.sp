* R_in and the DAC full scale with a fixed reference current
* Corners: tt, slow_hot, fast_cold

.param ifb=41.7u

* R_IN AT 1 V
Vtest top 0 1
Xrin top 0 0 sky130_fd_pr__res_high_po w=1.41 l=50.9

* FULL SCALE I_FB*R_IN
Ifb 0 fs {ifb}
Xfs fs 0 0 sky130_fd_pr__res_high_po w=1.41 l=50.9

.control
set num_threads=1
op
let rin_kohm = -1/i(vtest)/1e3
let fs_v = v(fs)
print rin_kohm fs_v
.endc

.end
