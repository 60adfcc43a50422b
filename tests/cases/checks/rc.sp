* rawcorner own-check case: a ramp into one resistor and one capacitor
* ----------------------------------------------------------------------
* rc.sp  RC low pass of 1 ns behind a 1 ps ramp
* ----------------------------------------------------------------------
vin in 0 pwl(0 0 0.1n 0 0.101n 1)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
.endc
.end
