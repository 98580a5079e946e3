# The logic pins face the macro's bottom edge, four microns apart, CLAMP faces the stages and
# BIAS_ON the bias block above.
set_io_pin_constraint -pin_names {clamp} -region bottom:8-12
set_io_pin_constraint -pin_names {rst_n} -region bottom:24-25
set_io_pin_constraint -pin_names {en} -region bottom:28-29
set_io_pin_constraint -pin_names {clk} -region bottom:36-37
set_io_pin_constraint -pin_names {ready} -region bottom:40-41
set_io_pin_constraint -pin_names {bias_on} -region top:*
