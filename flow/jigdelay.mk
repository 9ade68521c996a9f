# ==============================================================================
# jigdelay.mk            the jigdelay cells in an OpenROAD-flow-scripts design
# ==============================================================================
# A design's config.mk takes the library with one line, after its own settings
# of the variables below:
#
#   include $(JIGDELAY_HOME)/flow/jigdelay.mk
#
# JIGDELAY_HOME is the checkout of jigdelay, in which `make cells` has run.

JIGDELAY_HOME  ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
JIGDELAY_CELLS := $(sort $(basename $(notdir $(wildcard $(JIGDELAY_HOME)/lef/jd_*.lef))))
JIGDELAY_TYP   := $(JIGDELAY_HOME)/lib/jigdelay_typ_1p20V_25C.lib
JIGDELAY_SLOW  := $(JIGDELAY_HOME)/lib/jigdelay_slow_1p08V_125C.lib
JIGDELAY_FAST  := $(JIGDELAY_HOME)/build/lib/jigdelay_fast_1p32V_m40C.lib
JIGDELAY_GDS   := $(foreach cell,$(JIGDELAY_CELLS),$(JIGDELAY_HOME)/build/gds/$(cell).gds)

ifeq ($(JIGDELAY_CELLS),)
$(error jigdelay.mk: no jd cell LEF in $(JIGDELAY_HOME)/lef; set JIGDELAY_HOME to the jigdelay checkout)
endif
ifneq ($(filter-out $(wildcard $(JIGDELAY_GDS)),$(JIGDELAY_GDS)),)
$(error jigdelay.mk: no layout $(firstword $(filter-out $(wildcard $(JIGDELAY_GDS)),$(JIGDELAY_GDS))); run make cells in $(JIGDELAY_HOME) first)
endif

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

export ADDITIONAL_LEFS      += $(foreach cell,$(JIGDELAY_CELLS),$(JIGDELAY_HOME)/lef/$(cell).lef)
export ADDITIONAL_GDS       += $(JIGDELAY_GDS)

# Synthesis reads ADDITIONAL_LIBS, and the platform builds LIB_FILES from the
# typical list alone, so the typical Liberty goes in both.
export ADDITIONAL_LIBS      += $(JIGDELAY_TYP)
export ADDITIONAL_TYP_LIBS  += $(JIGDELAY_TYP)
export ADDITIONAL_SLOW_LIBS += $(JIGDELAY_SLOW)
# The fast corner is written by `make corners` and is not committed.
export ADDITIONAL_FAST_LIBS += $(wildcard $(JIGDELAY_FAST))

# ------------------------------------------------------------------------------
# Resizer kept off the jd cells
# ------------------------------------------------------------------------------

# The resizer would take a jd cell for a buffer of its own.
export DONT_USE_CELLS += $(JIGDELAY_CELLS)

# Floorplan and global placement remove buffers, and a jd delay cell is one, so
# every jd instance is dont_touch from the start of floorplan. The hook connects
# the supplies first, because global_connect skips a dont_touch instance, and
# then runs the design's own PRE_FLOORPLAN_TCL, if it had one.
ifneq ($(PRE_FLOORPLAN_TCL),$(JIGDELAY_HOME)/flow/dont_touch.tcl)
export JIGDELAY_PRE_FLOORPLAN_TCL := $(PRE_FLOORPLAN_TCL)
endif
export PRE_FLOORPLAN_TCL := $(JIGDELAY_HOME)/flow/dont_touch.tcl
