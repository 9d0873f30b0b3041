# ctl: the stock flow's configuration

# The flow's layout of ctl only shows that the logic places, routes and meets its delay budgets at
# the slow and fast corners; the hard macro's drawn core does not contain it.
export DESIGN_NAME = ctl
export DESIGN_NICKNAME = ctl
export PLATFORM = ihp-sg13g2

CTL_FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
CTL_NETLIST ?= $(CTL_FLOW_DIR)/../../build/rtl/ctl_netlist.v

# the netlist that the benches simulate, taken as Yosys wrote it: no second synthesis
export SYNTH_NETLIST_FILES = $(CTL_NETLIST)
export SDC_FILE = $(CTL_FLOW_DIR)/ctl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The ports face the comparators, delay cells and drivers directly, as in the SPICE netlist. The
# SDC's loop cuts are bound to gate pins and instances, which a pin swap or a cloned gate would
# leave behind.
export DONT_BUFFER_PORTS = 1
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1

# floorplan and placement
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.6

# fixed seed
export OR_SEED = 1
