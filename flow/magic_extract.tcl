# Magic extraction of one GDS cell to SPICE. Run through magic_run.tcl, which quits when it returns.
# Env: GDS, CELL, OUT (spice file), MODE (lvs: devices and connectivity only;
#      rc: devices, parasitic R and C, coupling C), NAME (subcircuit name to write; default CELL),
#      STYLE (the spec's signoff.magic_extract_style), STYLE_OUT (JSON: the extract style Magic reports after
#      the extraction, read back: never the name asked for).
package require json::write
gds read $::env(GDS)
load $::env(CELL)
set name $::env(CELL)
if {[info exists ::env(NAME)] && $::env(NAME) ne $::env(CELL)} {
    cellname rename $::env(CELL) $::env(NAME)
    set name $::env(NAME)
    load $name
}
select top cell
extract style $::env(STYLE)
extract path .
if {$::env(MODE) eq "lvs"} {
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o $::env(OUT)
} else {
    extract do capacitance
    extract do coupling
    extract do resistance
    extract do adjust
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -o $::env(OUT)
}
set f [open $::env(STYLE_OUT) w]
puts $f [json::write object style [json::write string [extract list style]]]
close $f
