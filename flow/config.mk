export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(CHORAL_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(CHORAL_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# At 1.60 V the cold slow library is slower than the hot one. The kit has no fast library at
# or above 1.98 V; the 1.95 V one is the closest, and the hold margin covers the 30 mV left over.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# Every cell gets one site of padding at each legalisation, so a conb_1 never abuts a cell
# that breaks npc.2 beside it.
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# REPEATABLE RUNS
export NUM_CORES = 2
export OR_SEED = 7

export USE_FILL = 1
