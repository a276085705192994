# The setup file heliq's LVS gives netgen (flow/netgen_lvs.tcl): the kit's setup (env HELIQ_SETUP) read as one
# script, so that its first error stops it and ::heliq_setup_read stays 0 (netgen's own reading would go on).
if {[catch {source $::env(HELIQ_SETUP)} msg]} {
    puts stderr "ERROR: $::env(HELIQ_SETUP) stopped: $msg"
} else {
    set ::heliq_setup_read 1
}
