# rx_logic on asap7 through the stock flow (flow/run.sh passes WORK_HOME)
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
REPOSITORY := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM = asap7
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic

# The RTL uses SystemVerilog casts that only read_slang takes.
export VERILOG_FILES = $(sort $(wildcard $(REPOSITORY)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/rx_logic.sdc

# The Makefile reads the first -period it finds in the SDC for abc, so give it ck2's period here.
export ABC_CLOCK_PERIOD_IN_PS = 500

# The platform maps every adder onto its full-adder cell, whose sum output takes 80 to 130 ps at WC, and chains of
# them missed the word clock by up to 0.9 ns. Without the map, abc builds the adders from gates for delay.
export ADDER_MAP_FILE =

# corners
export CORNER = WC
export CORNERS = WC BC
export WC_LIB_FILES = $(WC_NLDM_LIB_FILES)
export BC_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# A buffer on the wclk output port makes the clock tree builder take the word clock's net as built (CTS-0105), and
# the word clock then reaches its 677 registers through the one BUFx4. So only inputs get port buffers.
export BUFFER_PORTS_ARGS = -inputs

# repair
export HOLD_SLACK_MARGIN = 20
# Repair aims 20 ps past zero at the slow corner, so that a change of placement or routing threads keeps setup met.
export SETUP_SLACK_MARGIN = 20

# The worst path is always repaired. Repairing every failing endpoint after the tree took over 15 minutes on one core
# without moving the worst slack, so we repair the worst 10 %.
export TNS_END_PERCENT = 10
export SKIP_LAST_GASP = 1

export OR_SEED = 1
