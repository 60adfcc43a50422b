* rawcorner test deck: RC step for batch runs, failed alters and the cache
* ----------------------------------------------------------------------
* rc.sp  RC step, one transient a point
* ----------------------------------------------------------------------
.include "${include}"
vin in 0 pulse(0 1 0.1n 10p 10p 5n 20n)
r1 in out 1k
${alter_target} out 0 1p

.control
set num_threads=1
set filetype=binary
set appendwrite
${points}
quit
.endc
.end
