# Magic runs each flow script (env HELIQ_SCRIPT: magic_drc.tcl, magic_extract.tcl) through this driver, after
# magic_rc.tcl. Magic exits 0 whatever happens: a script that stops with a Tcl error leaves Magic reading its closed
# input, and it quits with 0. So the driver writes the file HELIQ_DONE as its last act, and only when the kit's
# magicrc and the whole script ran without an error; a script that errs or quits part-way leaves no DONE, and
# heliq.runs.run_tool fails the run whatever output it left.
if {![info exists ::heliq_rc_read]} {
    puts stderr "ERROR: the kit's magicrc did not run to its end: no flow script is run"
    exit 1
}
if {[catch {source $::env(HELIQ_SCRIPT)} msg]} {
    puts stderr "ERROR: $::env(HELIQ_SCRIPT) stopped: $msg"
    exit 1
}
set f [open $::env(HELIQ_DONE) w]
puts $f done
close $f
quit -noprompt
