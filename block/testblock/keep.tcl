# The floorplan step's timing repair removes buffers and may resize or swap cells. The netlist is
# the test, so every instance is dont_touch while it runs. release.tcl lifts the mark after the
# floorplan, because global_connect in the power grid skips an instance that is marked dont_touch,
# and dont_touch.tcl sets it again once the grid is in.
set_dont_touch [get_cells *]
