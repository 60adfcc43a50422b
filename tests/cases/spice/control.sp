rawcorner test deck: rc step and ac sweep for the raw reader
* ----------------------------------------------------------------------
* control.sp  Two transients and one AC sweep by control commands
* ----------------------------------------------------------------------
vsrc in 0 dc 0 ac 1 pulse(0 1 ${delay} 1p 1p 20n 40n)
r1 in out ${resistance}
c1 out 0 ${capacitance_1}

.control
set num_threads=1
set filetype=binary
set appendwrite
tran 10p ${tstop}
write tran.raw v(in) v(out) i(vsrc)
alter c1 ${capacitance_2}
tran 10p ${tstop}
write tran.raw v(in) v(out) i(vsrc)
ac dec 10 1e6 1e11
write ac.raw v(in) v(out) i(vsrc)
.endc
.end
