# spodex_ctrl through the stock flow on ihp-sg13g2
export DESIGN_NAME = spodex_ctrl
export DESIGN_NICKNAME = spodex_ctrl
export PLATFORM = ihp-sg13g2

SPODEX_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SPODEX_RTL := $(abspath $(SPODEX_FLOW)/../rtl)

export VERILOG_FILES = $(sort $(wildcard $(SPODEX_RTL)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SPODEX_FLOW)/constraint.sdc

# SDC_FILE is unset after synthesis, so the hooks find it under this name
export SPODEX_SDC = $(SPODEX_FLOW)/constraint.sdc

# both corners repaired at every step, with margin against the derated sign-off corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# abc maps against the clk_word period
export ABC_CLOCK_PERIOD_IN_PS = 8000

# Cells are spread evenly over the core and kept a site apart, which eases pin access on Metal2.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The core rows reach the power ring on the left and right through via stacks on Metal2 to Metal5.
# The kit's margin leaves 1 um between the ring and the die's edge, too little for a wire from a
# side pin to step off its track before the stacks, so the margin is widened.
export CORE_MARGIN = 20

# The kit's tracks miss the cell grid, which slows the router threefold.
export MAKE_TRACKS = $(SPODEX_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SPODEX_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair waits until the tree is built, so that the port delays can count from it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SPODEX_FLOW)/post_cts.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Threads idle at a barrier spin by default, which the CPU budget counts, so they are told to sleep.
export NUM_CORES = 4
export OMP_WAIT_POLICY = PASSIVE

# The flow's own metrics and IR-drop reports are left out to keep within the CPU budget,
# and the figures come from report.tcl instead.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
