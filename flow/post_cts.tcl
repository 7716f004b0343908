# Timing repair on the built tree

# The port delays follow the mean clock arrival at the registers, which exists
# only now. The flow has dropped SDC_FILE by this step, hence CAL_SAR_SDC.
set ::clock_tree_built 1
read_sdc $::env(CAL_SAR_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
