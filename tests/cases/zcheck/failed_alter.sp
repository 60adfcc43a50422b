* rawcorner Z check case: the second run alters a device that is not there
* ----------------------------------------------------------------------
* failed_alter.sp  A run whose alter ngspice refuses
* ----------------------------------------------------------------------
vedge a 0 pwl(0 0 0.1n 0 0.2n 1)
rwire a b 1k
cext b 0 1p

.control
set num_threads=1
set filetype=binary
set appendwrite
echo zcheck-run 0
tran 10p 3n
write out.raw v(a) v(b)
echo zcheck-run 1
alter cmissing = 2p
tran 10p 3n
write out.raw v(a) v(b)
quit
.endc
.end
