set here [file dirname [info script]]
foreach script {paint array ota resistors bias stage1 stage2} {
    source [file join $here $script.tcl]
}

# TOP CELL
set cell $env(CELL)
draw_$cell $cell
load $cell
select top cell
gds write $cell.gds
quit -noprompt
