# Lifts the mark that keep.tcl set for the floorplan's timing repair, so that the power grid's
# global_connect reaches every instance; dont_touch.tcl marks them again after the grid.
unset_dont_touch [get_cells *]
