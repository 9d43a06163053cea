# Texor sequencer: timing repair after the clock tree (POST_CTS_TCL of
# flow/config.mk). The stock CTS step skips its own repair
# (SKIP_CTS_REPAIR_TIMING = 1), so that the SDC is read again with the tree
# built and repair sees propagated clocks.
set ::clock_tree_built 1
# SDC_FILE is unset at this stage: config.mk passes the path as SEQ_SDC.
read_sdc $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
