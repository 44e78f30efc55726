# Platform for hvSite: heavyoxide's 3.3 V row cells on IHP SG13G2.
# flow/run.sh lays this folder, the built cell views and the kit's files into a run
# folder outside the repository and sets PLATFORM_DIR to it.
export PROCESS = ihp-sg13g2

# TECH AND LIBRARIES (copied into PLATFORM_DIR by flow/run.sh)
export TECH_LEF = $(PLATFORM_DIR)/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/heavyoxide.lef
export LIB_FILES = $(PLATFORM_DIR)/heavyoxide_tt.lib
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt

# CELLS
export PLACE_SITE = hvSite
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export FILL_CELLS = hv_fill
export DONT_USE_CELLS = hv_tap hv_fill
# no tie cells: a netlist for this platform holds no constants
export SKIP_REPAIR_TIE_FANOUT = 1

# NO REPAIRS: the resizer would buffer with hv_buf_x4 alone, and the routed block must be the
# netlist that its bench runs. They are left out, so the flow places and routes it as written.
# remove_buffers would take out hv_buf_x4 itself; the floorplan's timing repair finds no path to
# repair in a design without a clock, and leaves the netlist as it is
export REMOVE_ABC_BUFFERS = 0
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export PRE_RESIZE_TCL = $(PLATFORM_DIR)/no_buffer.tcl
export PRE_CTS_TCL = $(PLATFORM_DIR)/no_buffer.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
# no antenna diode cell: antenna repair is left out (the router's antenna check still runs)
export SKIP_ANTENNA_REPAIR = 1

# FLOORPLAN
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3

# ROUTING
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export ROUTING_LAYER_ADJUSTMENT = 0.05

# SUPPLIES
export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
