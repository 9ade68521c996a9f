# ==============================================================================
# config.mk              OpenROAD-flow-scripts configuration of ph4bank
# ==============================================================================
# Set BLOCK_VARIANT to bare or fixed on the command line.

BLOCK_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(BLOCK_DIR)/..)

ifeq ($(filter $(BLOCK_VARIANT),bare fixed),)
$(error BLOCK_VARIANT must be bare or fixed, not '$(BLOCK_VARIANT)')
endif

# ------------------------------------------------------------------------------
# Design and views
# ------------------------------------------------------------------------------

export DESIGN_NAME      = ph4bank
export DESIGN_NICKNAME  = ph4bank
export PLATFORM         = ihp-sg13g2

export VERILOG_FILES    = $(BLOCK_DIR)/ph4bank.v
export SDC_FILE         = $(BLOCK_DIR)/constraint.sdc
ifeq ($(BLOCK_VARIANT),fixed)
export VERILOG_DEFINES  = -DPH4BANK_FIXED
endif

# ------------------------------------------------------------------------------
# Kit Liberty
# ------------------------------------------------------------------------------

# The platform's copy of the kit Liberty is an older revision than PDK_ROOT's,
# which the hold study reads, so the flow takes PDK_ROOT's too.
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib $(ADDITIONAL_FAST_LIBS)

# ------------------------------------------------------------------------------
# The library, as a user's design takes it
# ------------------------------------------------------------------------------

JIGDELAY_HOME := $(PROJECT_ROOT)
include $(JIGDELAY_HOME)/flow/jigdelay.mk

# ------------------------------------------------------------------------------
# Resizer kept off the hold paths, for the study
# ------------------------------------------------------------------------------

export GPL_TIMING_DRIVEN       = 0
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1

# Port buffers would add kit cells that the master count does not expect.
export DONT_BUFFER_PORTS       = 1

# ------------------------------------------------------------------------------
# Floorplan and routing
# ------------------------------------------------------------------------------

# The platform's TopMetal2 straps need a core wider than about 54 um.
export CORE_UTILIZATION  = 20
export PLACE_DENSITY     = 0.60
export IO_CONSTRAINTS    = $(BLOCK_DIR)/io.tcl

export MAKE_TRACKS       = $(BLOCK_DIR)/make_tracks.tcl
export FASTROUTE_TCL     = $(BLOCK_DIR)/fastroute.tcl
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2
