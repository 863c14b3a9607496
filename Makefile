# ==============================================================================
#  Makefile    Build, simulate and sign off the Posta channel
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/posta.toml
CORE    := signoff/posta_lna.toml
TABLES  := build/tables

.PHONY: all tables sizing layout ctrl channel test unit signoff oppoint records ctrl-mc crossings tone-limit datasheet clean

all: sizing

# ------------------------------------------------------------------------------
#  Device tables and LNA sizing
# ------------------------------------------------------------------------------

$(TABLES)/.done: posta/tables.py
	$(PYTHON) -m posta.tables --out $(TABLES)
	touch $@

tables: $(TABLES)/.done

sizing: tables
	$(PYTHON) -m posta.sizing --tables $(TABLES)

# ------------------------------------------------------------------------------
#  Drawn LNA core
# ------------------------------------------------------------------------------

layout:
	$(PYTHON) layout/posta_lna.py --out build/layout

# ------------------------------------------------------------------------------
#  Controller
# ------------------------------------------------------------------------------

FLOW_RESULTS := build/flow/results/sky130hd/posta_ctrl/base
CELL_MODELS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# routed standard cells as transistors for the controller records, and as
# an Icarus image that the channel benches co-simulate
ctrl:
	flow/run_flow.sh build/flow
	$(PYTHON) -m posta.ctrl_netlist --verilog $(FLOW_RESULTS)/6_final.v \
	    --spef $(FLOW_RESULTS)/6_final.spef --out build/ctrl/posta_ctrl.spice
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -s posta_ctrl_cosim -o build/ctrl/posta_ctrl.vvp \
	    $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v \
	    $(FLOW_RESULTS)/6_final.v benches/parts/posta_ctrl_cosim.v

# ------------------------------------------------------------------------------
#  Main job and tests
# ------------------------------------------------------------------------------

# whole channel at the typical corner
channel: layout ctrl
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout ctrl
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(CONFIG)

test: sizing unit layout ctrl signoff

# ------------------------------------------------------------------------------
#  Reports outside CI
# ------------------------------------------------------------------------------

oppoint:
	$(PYTHON) -m posta.oppoint --config $(CONFIG) --out build/oppoint

records:
	$(PYTHON) -m posta.records --out build/records

# power-up sequence of the routed cells over 30 mismatch samples at tt
ctrl-mc: ctrl
	$(SIGNOFF) sim reports/records_ctrl.toml ctrl_powerup --corner tt --out build/ctrl_mc

# every bench at every crossing of reports/crossings.toml, on 3 cores
crossings:
	$(PYTHON) -m posta.crossings --out build/crossings --jobs 3

# largest tone at 1% THD in each range at the five corners, on 3 cores
tone-limit: layout
	$(PYTHON) -m posta.tone_limit --out build/tone_limit --jobs 3

# datasheet tables, README results and plots from the last sign-off run
datasheet:
	$(PYTHON) -m posta.plots --spec build/signoff/posta/spec --out doc/plots
	$(PYTHON) layout/render.py --out doc/plots/lna_layout.png build/layout/posta_lna_ota.gds build/layout/posta_lna_fb.gds \
	    build/layout/posta_lna_sv.gds
	$(PYTHON) -m posta.datasheet --revision $$(git describe --always --dirty)

clean:
	rm -rf build
