crashbackups stop
drc off
snap internal

# READ
# Read-only keeps the layers of the kit's cells as written, rather than regenerating them.
gds readonly true
gds read $env(GDS)
if {[lsearch -exact [cellname list allcells] $env(CELL)] < 0} {
    puts "antenna: no cell $env(CELL) in $env(GDS)"
    quit -noprompt
}
load $env(CELL) -dereference
select top cell
expand

# EXTRACT
extract do local
extract no all
extract all

# CHECK
# Debug mode is what makes antennacheck print each violation. Without it they only become
# feedback areas, whose count is printed after the run to cross-check the report.
feedback clear
antennacheck debug
antennacheck
puts "antenna scale: [cif scale out]"
puts "antenna feedback: [feedback count]"
quit -noprompt
