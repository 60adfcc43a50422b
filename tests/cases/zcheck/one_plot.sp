* rawcorner Z check case: two runs planned, one plot written
* ----------------------------------------------------------------------
* one_plot.sp  A deck that writes fewer plots than runs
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
quit
.endc
.end
