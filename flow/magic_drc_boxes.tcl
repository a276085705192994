# Magic full DRC of one GDS cell, every error box kept (heliq.fuzz attributes them to the sets of an array).
# Env: GDS, CELL, OUT. JSON: cell, style, scale_um (um per internal unit, read after the GDS is in),
# total (error tiles, as flow/magic_drc.tcl counts them) and per rule its boxes in internal units of CELL.
package require json::write
gds read $::env(GDS)
load $::env(CELL)
select top cell
# Magic lists only the errors under the box: the cell's outline grown, so that error tiles just
# outside it (an n-well tap row's nwell.1) are listed too
box grow c 2um
drc style drc(full)
drc check
drc catchup
set per {}
set total 0
foreach {why boxes} [drc listall why] {
    incr total [llength $boxes]
    set bl {}
    foreach b $boxes {
        lappend bl [json::write array {*}$b]
    }
    lappend per [json::write object rule [json::write string $why] boxes [json::write array {*}$bl]]
}
set f [open $::env(OUT) w]
puts $f [json::write object cell [json::write string $::env(CELL)] style [json::write string "drc(full)"] \
    scale_um [cif scale out] total $total rules [json::write array {*}$per]]
close $f
quit -noprompt
