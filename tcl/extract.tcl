# ----------------------------------------------------------------------
# extract.tcl  Magic extraction of one kit cell
# ----------------------------------------------------------------------

set cell $env(RAWCORNER_CELL)
set rundir $env(RAWCORNER_RUNDIR)
set magdir $env(RAWCORNER_MAGDIR)

# ---- class variant ---------------------------------------------------
# A variant keeps the capacitance coefficients of one class only.
if {$env(RAWCORNER_TECH) ne ""} {
    tech load $env(RAWCORNER_TECH)
}

# ---- layout ----------------------------------------------------------
addpath $magdir
load $cell -dereference

# ---- extraction ------------------------------------------------------
# Set the extract path first, or Magic writes the .ext beside the kit's .mag.
extract path $rundir
extract all

# ---- netlist ---------------------------------------------------------
# Set cthresh after lvs, which resets it to infinite.
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $rundir -o $rundir/$cell.spice

quit -noprompt
