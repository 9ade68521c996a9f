# ==============================================================================
# Makefile               environment, cells, views and tests of jigdelay
# ==============================================================================

SHELL          := /bin/bash
.SHELLFLAGS  := -eo pipefail -c
ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must hold ihp-sg13g2)
endif
export PDK_ROOT

PYTHON312      ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
UV_VERSION     := 0.13.15
BOOT           := build/uv
UV             := $(BOOT)/bin/uv
VENV           := .venv
PYTHON         := $(VENV)/bin/python
TIMED          := scripts/timed
KLAYOUT_PATH   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout:$(CURDIR)/klayout
CELLS          := $(basename $(notdir $(wildcard cells/*.cdl)))
KIT_CELLS      := sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd3_1
CORNERS        ?= typ_1p20V_25C slow_1p08V_125C
ALL_CORNERS    := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C sf_1p20V_25C fs_1p20V_25C
OTHER_CORNERS  := $(filter-out typ_1p20V_25C slow_1p08V_125C,$(ALL_CORNERS))
CORNER_BENCHES := pdly2b ph4gen ph4gen_range ph4gen_edges
TYPICAL_LIB    := build/lib/jigdelay_typ_1p20V_25C.lib
BLOCK_RESULT   := results/ihp-sg13g2/ph4bank/base
BLOCK_FINAL    := 6_final.odb 6_final.gds 6_final.v 6_final.spef 6_final.sdc
USER_RESULT    := results/ihp-sg13g2/userblock/base
USER_REPORTS   := reports/ihp-sg13g2/userblock/base
FLOW_CORES     ?= 2
TEST_WORKERS   ?= 2

.PHONY: all venv lock cells extract characterise corners verilog views install-views test unit test-klayout \
        signoff pending clean block block-bare block-fixed study picture userblock userblock-signoff latehook

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

all: views block

$(UV):
	@test -n "$(PYTHON312)" || { echo "make: no Python 3.12 found; set PYTHON312"; exit 1; }
	$(TIMED) uv -- bash -c '$(PYTHON312) -m venv $(BOOT) \
	  && $(BOOT)/bin/pip install --quiet --disable-pip-version-check uv==$(UV_VERSION)'

# Bytecode is compiled at install, because where PYTHONDONTWRITEBYTECODE is set
# every process that imports gdsfactory would compile it again.
$(VENV)/.done: requirements.txt $(UV)
	$(TIMED) venv -- bash -c '$(UV) venv --quiet --allow-existing --python $(PYTHON312) $(VENV) \
	  && VIRTUAL_ENV=$(VENV) $(UV) pip install --quiet --compile-bytecode -r requirements.txt \
	  && VIRTUAL_ENV=$(VENV) $(UV) pip install --quiet --compile-bytecode --no-deps ihp-gdsfactory==2.0.1'
	touch $@

venv: $(VENV)/.done

cells: $(VENV)/.done
	$(TIMED) cells -- $(PYTHON) -m jigdelay.build --gds build/gds --lef build/lef

# Netlists with parasitics, as signoff simulates them; the kit's delay gates are
# extracted too, for the spread and the delay comparisons.
extract: cells
	$(TIMED) extract -- signoff extract signoff/jigdelay.toml $(CELLS) $(KIT_CELLS)

characterise: extract
	$(TIMED) characterise -- $(PYTHON) -m jigdelay.characterise $(CELLS) --corners $(CORNERS)

verilog: characterise
	$(TIMED) verilog -- $(PYTHON) -m jigdelay.views.verilog --liberty $(TYPICAL_LIB) --out build/verilog

views: cells extract characterise verilog

# Every corner of the specification: the Liberty of each, the benches at the
# three corners that CI leaves out, the hold study of the routed block at the
# fast corner and the transistor-level hold path at sf and fs, into
# build/corners. Every corner runs, and a missed row or a failed run fails the
# target at the end.
corners:
	$(MAKE) --no-print-directory characterise CORNERS="$(ALL_CORNERS)"
	mkdir -p build/corners
	status=0; \
	for corner in $(OTHER_CORNERS); do \
	  for bench in $(CORNER_BENCHES); do \
	    signoff sim signoff/jigdelay-corners.toml $$bench --corner $$corner > build/corners/$$bench.$$corner.txt \
	      || { echo "make: $$bench at $$corner missed a row or failed; see build/corners/$$bench.$$corner.txt"; status=1; }; \
	    grep '^row ' build/corners/$$bench.$$corner.txt || true; \
	  done; \
	done; \
	python3 block/hold_study.py --liberty build/lib --corners fast_1p32V_m40C \
	  --out build/corners/hold_study.fast_1p32V_m40C.json > build/corners/hold_study.fast_1p32V_m40C.txt \
	  || { echo "make: the hold study at fast_1p32V_m40C failed; see build/corners/hold_study.fast_1p32V_m40C.txt"; status=1; }; \
	grep '^hold study' build/corners/hold_study.fast_1p32V_m40C.txt || true; \
	python3 benches/hold_path.py --corners tt sf fs --out build/corners/hold_path.json \
	  > build/corners/hold_path.txt \
	  || { echo "make: the hold path bench at sf and fs failed; see build/corners/hold_path.txt"; status=1; }; \
	cat build/corners/hold_path.txt; \
	exit $$status

# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------

# Each variant is built from scratch, because the flow does not track its
# configuration.
block: block-bare block-fixed

block-bare block-fixed: block-%: cells
	@test -n "$(FLOW_HOME)" || { echo "make: FLOW_HOME is not set; it must hold the flow of OpenROAD-flow-scripts"; exit 1; }
	rm -rf build/block/$*
	mkdir -p build/block/$*
	python3 block/digests.py write build/block/$*
	$(TIMED) block_$* -- $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block/$* \
	  BLOCK_VARIANT=$* NUM_CORES=$(FLOW_CORES) > build/block/$*/flow.log 2>&1 \
	  || { tail -n 30 build/block/$*/flow.log; exit 1; }
	for file in $(BLOCK_FINAL); do cp build/block/$*/$(BLOCK_RESULT)/$$file build/block/$*/; done
	python3 block/digests.py outputs build/block/$*

# A user's small design, built through flow/jigdelay.mk with the flow's defaults
# otherwise; tests/test_userblock.py reads its final database.
userblock: cells
	@test -n "$(FLOW_HOME)" || { echo "make: FLOW_HOME is not set; it must hold the flow of OpenROAD-flow-scripts"; exit 1; }
	rm -rf build/userblock
	mkdir -p build/userblock
	$(TIMED) userblock -- $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/tests/cases/userblock/config.mk WORK_HOME=$(CURDIR)/build/userblock \
	  JIGDELAY_HOME=$(CURDIR) NUM_CORES=$(FLOW_CORES) > build/userblock/flow.log 2>&1 \
	  || { tail -n 30 build/userblock/flow.log; exit 1; }
	cp build/userblock/$(USER_RESULT)/6_final.odb build/userblock/$(USER_RESULT)/6_final.gds build/userblock/
	cp build/userblock/$(USER_REPORTS)/jigdelay_phases.rpt build/userblock/

# A design whose own floorplan hook is set after the include line, so the jd
# cells are removed and the clock tree hook must stop the flow; the status and
# the log are read by tests/test_flow_include.py.
latehook: cells
	@test -n "$(FLOW_HOME)" || { echo "make: FLOW_HOME is not set; it must hold the flow of OpenROAD-flow-scripts"; exit 1; }
	rm -rf build/latehook
	mkdir -p build/latehook
	$(TIMED) latehook -- bash -c '$(MAKE) --no-print-directory -C $(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/tests/cases/latehook/config.mk WORK_HOME=$(CURDIR)/build/latehook \
	  JIGDELAY_HOME=$(CURDIR) NUM_CORES=$(FLOW_CORES) cts > build/latehook/flow.log 2>&1; \
	  echo $$? > build/latehook/status'

# DRC and LVS of the user's block, whose jd instances sit under the grid's stripes
userblock-signoff: userblock
	$(TIMED) userblock_routed -- signoff run signoff/userblock.toml --only routed

# Pinned set of every package, from requirements.in
lock: $(UV)
	$(UV) pip compile --quiet requirements.in --python-version 3.12 -o requirements.txt

# Committed views follow the build; run after a change to a cell.
install-views: views
	cp build/lef/*.lef lef/
	cp $(foreach corner,$(CORNERS),build/lib/jigdelay_$(corner).lib) lib/
	cp build/verilog/*.v verilog/

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: views study userblock-signoff latehook
	$(TIMED) unit -- $(PYTHON) -m pytest -q -p no:cacheprovider -n $(TEST_WORKERS) tests
	$(TIMED) signoff -- signoff run signoff/jigdelay.toml
	@scripts/timed --report

# Hold study of both routed variants at the CI corners
study: block
	$(TIMED) study -- python3 block/hold_study.py

# A picture of the placed fixed variant, committed in doc/
picture: $(VENV)/.done
	$(PYTHON) block/picture.py --database build/block/fixed/6_final.odb --output doc/ph4bank.png

unit: $(VENV)/.done
	$(PYTHON) -m pytest -q -p no:cacheprovider -n $(TEST_WORKERS) tests

test-klayout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r tests/klayout/place_primitives.py

signoff: views
	signoff run signoff/jigdelay.toml

pending:
	@echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

clean:
	rm -rf build
