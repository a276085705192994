# Magic DRC of one GDS cell in one DRC style. Env: GDS, CELL, OUT, STYLE (the spec's signoff.magic_drc_style).
# Run through magic_run.tcl, which quits when it returns.
# JSON: cell, style (the style Magic reports after the check, read back: never the name asked for), scale_um (um per
# internal unit, read after the GDS is in), total (error tiles) and per rule its count and its boxes in internal
# units of CELL (heliq.fuzz charges them to the sets of an array).
package require json::write
gds read $::env(GDS)
load $::env(CELL)
select top cell
# Magic lists only the errors under the box: the cell's outline grown, so that error tiles just
# outside it (an n-well tap row's nwell.1) are listed too
box grow c 2um
drc style $::env(STYLE)
drc check
drc catchup
set per {}
set total 0
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    set bl {}
    foreach b $boxes {
        lappend bl [json::write array {*}$b]
    }
    lappend per [json::write object rule [json::write string $why] count $n boxes [json::write array {*}$bl]]
}
set f [open $::env(OUT) w]
puts $f [json::write object cell [json::write string $::env(CELL)] style [json::write string [drc list style]] \
    scale_um [cif scale out] total $total rules [json::write array {*}$per]]
close $f
