* Capacitance ratio of the sky130 MiM capacitor arrays

* DRIVE
* Each array is placed twice, once to measure A and once to measure B. The driven top plate
* returns through an ammeter on its own bottom plate, and every other port sits at ground, so
* the capacitance of either plate to the substrate or to the other group carries no current
* through the ammeter. The top plates sit at half the supply, near the integrator's common mode.
Vdrive drive 0 dc {vdd/2} ac 1

* SMALL
xa_small drive sense_a_small 0 0 0 capacitor_array_small
Va_small sense_a_small 0 0
xb_small 0 0 drive sense_b_small 0 capacitor_array_small
Vb_small sense_b_small 0 0

* TYPICAL
xa_typical drive sense_a_typical 0 0 0 capacitor_array_typical
Va_typical sense_a_typical 0 0
xb_typical 0 0 drive sense_b_typical 0 capacitor_array_typical
Vb_typical sense_b_typical 0 0

* LARGE
xa_large drive sense_a_large 0 0 0 capacitor_array_large
Va_large sense_a_large 0 0
xb_large 0 0 drive sense_b_large 0 capacitor_array_large
Vb_large sense_b_large 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg

* RATIO ERRORS
* The imaginary part of the ammeter current is 2*pi*f*C, and f cancels in the ratio.
foreach size small typical large
  let ratio = imag(i(va_$size))/imag(i(vb_$size))
  let ratio_error_pct = 100*abs(ratio - 1)
  echo capacitor_array_$size
  print ratio_error_pct
end
.endc

.end
