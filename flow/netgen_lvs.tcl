# netgen LVS of one cell: `netgen -batch source netgen_lvs.tcl`. Env: HELIQ_LAYOUT, HELIQ_SCHEMATIC (netlist files),
# HELIQ_CELL, HELIQ_SETUP (the kit's setup file), HELIQ_OUT (the comparison log; netgen writes its JSON beside it),
# HELIQ_DONE.
# netgen exits 0 whatever happens, and its lvs reads a setup file line by line, going on past a line that fails
# ("Error ... (ignoring)"): the comparison then runs without the rest of the setup (merges, tolerances) and may still
# "match". Here lvs reads netgen_setup.tcl, which reads the kit's setup as one script and sets ::heliq_setup_read
# only when it ran to its end without an error. DONE is written as the last act, only after that and lvs both
# finished; without it heliq.runs.run_tool fails the run whatever output it left.
set ::heliq_setup_read 0
lvs [list $::env(HELIQ_LAYOUT) $::env(HELIQ_CELL)] [list $::env(HELIQ_SCHEMATIC) $::env(HELIQ_CELL)] \
    [file join [file dirname [file normalize [info script]]] netgen_setup.tcl] $::env(HELIQ_OUT) -json
if {!$::heliq_setup_read} {
    error "the kit's netgen setup $::env(HELIQ_SETUP) did not run to its end"
}
set f [open $::env(HELIQ_DONE) w]
puts $f done
close $f
