# Steps that would add buffers to the test block, whose netlist is the test
# repair_design and clock_tree_synthesis insert buffers, and the platform names no buffer cell until
# a filler exists (block/platform/config.mk), so without one they stop with RSZ-0022 and RSZ-0110.
# Every cell of the test block is locked and dont_touch, and its SDC times only a virtual clock, so
# both steps would leave the block as it is. We replace them with a warning.
proc repair_design_helper { } {
  utl::warn FLW 903 "repair_design left out: the platform names no buffer cell yet."
}

proc clock_tree_synthesis { args } {
  utl::warn FLW 904 "clock_tree_synthesis left out: the platform names no buffer cell yet."
}
