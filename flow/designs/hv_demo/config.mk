# hv_demo on the hvSite platform. Sizes are whole sites (0.48 um) and whole tracks (0.42 um),
# so the core origin lies on every routing grid. A row holds 38.40 um of core: two 1.92 um
# end taps and 34.56 um between them, under the 37.92 um latch-up span of the slice template.
export PLATFORM = hvsite
export DESIGN_NAME = hv_demo
export DESIGN_NICKNAME = hv_demo
export SYNTH_NETLIST_FILES = $(HV_DESIGN_DIR)/hv_demo.v
export VERILOG_FILES = $(HV_DESIGN_DIR)/hv_demo.v
export SDC_FILE = $(HV_DESIGN_DIR)/hv_demo.sdc

# FLOORPLAN: ten rows of 5.88 um; margins of 10.08 um (21 sites) at the sides and 11.76 um
# (two rows, 28 tracks) at top and bottom, since rows start on whole rows from the die's origin
export DIE_AREA = 0 0 58.56 82.32
export CORE_AREA = 10.08 11.76 48.48 70.56
export PLACE_DENSITY = 0.70

# FIXED SEED
export OR_SEED = 1
