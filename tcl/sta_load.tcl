# ----------------------------------------------------------------------
# sta_load.tcl  Load OpenSTA looks up on every cell arc
# ----------------------------------------------------------------------

set liberty $env(RAWCORNER_LIBERTY)
set netlist $env(RAWCORNER_NETLIST)
set top     $env(RAWCORNER_TOP)
set load    $env(RAWCORNER_LOAD)

# ---- design ----------------------------------------------------------
read_liberty $liberty
read_verilog $netlist
link_design $top

# Command units in pF keep set_load and the report in pF whatever unit
# the library declares.
set_cmd_units -capacitance pF -time ns
set_load $load [all_outputs]

# ---- arcs ------------------------------------------------------------
# Seven digits resolve the looked-up load to 1e-7 pF.
foreach instance [get_cells *] {
    set inputs  {}
    set outputs {}
    foreach pin [get_pins -of_objects $instance] {
        switch [get_property $pin direction] {
            input             { lappend inputs  $pin }
            output - tristate { lappend outputs $pin }
        }
    }
    foreach from $inputs {
        foreach to $outputs {
            report_dcalc -digits 7 -from $from -to $to
        }
    }
}
