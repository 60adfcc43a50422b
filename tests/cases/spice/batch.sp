rawcorner test deck: rc step in batch mode for the raw reader
* ----------------------------------------------------------------------
* batch.sp  One transient written by ngspice -r
* ----------------------------------------------------------------------
vsrc in 0 pulse(0 1 ${delay} 1p 1p 20n 40n)
r1 in out ${resistance}
c1 out 0 ${capacitance_1}
.options filetype=binary
.tran 10p ${tstop}

.control
set num_threads=1
.endc
.end
