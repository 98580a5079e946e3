set here [file dirname [info script]]
foreach script {paint array ota resistors bias stage1 stage2 macro} {
    source [file join $here $script.tcl]
}

# TOP CELL
# The GDS is written once a session: a second write drops the resistor and hvntm layers of
# the kit's device cells that the first one wrote.
set cell $env(CELL)
draw_$cell $cell
load $cell
select top cell
gds write $cell.gds
if {[info exists env(LEF)]} {
    lef write $cell.lef -hide
}
quit -noprompt
