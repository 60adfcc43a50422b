# ----------------------------------------------------------------------
# wires.tcl  Magic extraction of the isolated wire pieces
# ----------------------------------------------------------------------

set layout $env(RAWCORNER_LAYOUT)
set top $env(RAWCORNER_TOP)
set rundir $env(RAWCORNER_RUNDIR)

# ---- layout ----------------------------------------------------------
gds read $layout
load $top

# ---- extraction ------------------------------------------------------
extract path $rundir
extract all

quit -noprompt
