# The rc file heliq gives Magic (-rcfile): the kit's magicrc (env HELIQ_MAGICRC), read as one script.
# Magic goes on past an rc file that stops with an error: stopped before its `tech load`, Magic runs the flow on its
# own default technology, and a DRC finds nothing. Here ::heliq_rc_read is set only when the kit's magicrc ran to
# its end without an error; flow/magic_run.tcl writes no DONE file without it, and the gate fails.
if {[catch {source $::env(HELIQ_MAGICRC)} msg]} {
    puts stderr "ERROR: $::env(HELIQ_MAGICRC) stopped: $msg"
} else {
    set ::heliq_rc_read 1
}
