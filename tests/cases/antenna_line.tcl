snap internal
load line
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 gate_device w 1 l 0.15 guard 0

# GATE LINE
# The device's box starts at the origin, so its top gate pad is met1 from (0.22, 1.60)
# to (0.51, 1.83) um. The line starts inside the pad and runs right over nothing else.
set length [expr {round($env(LENGTH) * 200)}]
box values 73 329 [expr {73 + $length}] 357
paint metal1

select top cell
gds write line.gds
quit -noprompt
